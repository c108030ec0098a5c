whastrip power testbench
* ============================================================================
* power.sp              Idle channel power, supply and bias input
* ============================================================================
.include benches/channel.inc

vstep   ev      0       0

.control
save vdd#branch v(vdd)
tran 1n 2u
meas tran idd    avg vdd#branch from=1u to=2u
meas tran supply avg v(vdd)     from=1u to=2u
* The bench reference current is drawn from vdd, so idd holds it too.
let power_mw = abs(idd) * supply * 1e3
let idd_ua = abs(idd) * 1e6
echo "idd_ua = $&idd_ua"
echo "power_mw = $&power_mw"
.endc
.end
