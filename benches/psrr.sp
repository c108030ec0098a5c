whastrip psrr testbench
* ============================================================================
* psrr.sp               Supply rejection at the postamp output
* ============================================================================
.include benches/channel.inc

vstep   drv     0       0

.control
save v(xdut.post_out)
alter vdd ac = 1
ac dec 20 1k 100meg
let rejection = -db(v(xdut.post_out))
let psrr_min_db = vecmin(rejection)
echo "psrr_min_db = $&psrr_min_db"
.endc
.end
