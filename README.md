# whastrip

whastrip is a SKY130 hard macro holding one binary readout channel of a silicon-strip tracker chip. A charge from an n-on-p strip enters a preamp with continuous 200 kOhm || 100 fF feedback. An AC-coupled postamp follows, then a comparator with hysteresis gives a rail-to-rail hit bit. A 5-bit current DAC trims each channel's threshold.

    in -> preamp -> Cc -> postamp (T feedback, trim DAC at tap) -> comparator -> hit

## 1 Results

No figure is signed off yet. The only channel run so far is the pulse bench at tt on the schematic. It printed a peaking time of 20.4 ns, a gain of 35.7 mV/fC and 75% undershoot. The undershoot is far too large and the postamp baseline sits at 0.43 V instead of vref. Every other row is open and listed in signoff/pending.

## 2 Set-up and tests

The sign-off tool `signoff` must be installed (with ngspice and the SKY130 PDK under $PDK_ROOT). Only a last line of SIGNOFF PASS means the design is signed off.

    make setup     # installs the Python packages
    make test      # pytest, signoff/pending, then signoff run on each configuration
