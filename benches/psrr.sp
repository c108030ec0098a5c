whastrip psrr testbench
* ============================================================================
* psrr.sp               Supply rejection at the postamp output
* ============================================================================
.include benches/channel.inc

vstep   ev      0       0

.control
save v(xdut.post_out)
alter vdd ac = 1
ac dec 20 1k 100meg
let rejection   = -db(v(xdut.post_out))
let psrr_min_db = vecmin(rejection)
meas ac psrr_1k_db   find rejection at=1k
meas ac psrr_100m_db find rejection at=99meg
echo "psrr_min_db = $&psrr_min_db"
.endc
.end
