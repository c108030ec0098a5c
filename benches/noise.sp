whastrip noise testbench
* ============================================================================
* noise.sp              Equivalent noise charge at 5 pF
* ============================================================================
.include benches/channel.inc

vstep   drv     0       dc 0 ac 1 pwl(0 0 200n 0 201n {-4f*vpc})

.control
save v(xdut.post_out) vinj#branch
tran 0.1n 400n
meas tran charge   integ vinj#branch from=150n to=300n
meas tran baseline avg   v(xdut.post_out) from=150n to=200n
meas tran extreme  min   v(xdut.post_out) from=200n to=400n
let volt_per_e = (baseline - extreme) / abs(charge) * 1.602177e-19
set volt_per_e = "$&volt_per_e"

* The default solver is kept because KLU breaks .noise.
noise v(xdut.post_out) vstep dec 20 1k 1G
setplot noise2
let enc_e = onoise_total / $volt_per_e
let noise_uv = onoise_total * 1e6
echo "enc_e = $&enc_e"
echo "noise_uv = $&noise_uv"
.endc
.end
