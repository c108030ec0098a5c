whastrip noise testbench
* ============================================================================
* noise.sp              Equivalent noise charge at 5 pF
* ============================================================================
.include benches/channel.inc

vstep   ev      0       dc 0 ac 1

* The noise analysis runs first, because its operating point can fail after a
* transient. vthv stays at its default, far below the baseline, so the
* comparator is held away from its trip point. The default solver is kept
* because KLU breaks .noise.
.control
noise v(xdut.post_out) vstep dec 20 1k 1G
setplot noise2
let noise_uv = onoise_total * 1e6
set noise_v = "$&onoise_total"
echo "noise_uv = $&noise_uv"
.endc

* The peak response to one electron comes from the calibrated 4 fC pulse.
.include benches/calibrate.inc

.control
let volt_per_e = $cal_gain * 1.602177e-19
let enc_e      = $noise_v / volt_per_e
echo "enc_e = $&enc_e"
.endc
.end
