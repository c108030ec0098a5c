# whastrip

whastrip is a SKY130 hard macro holding one binary readout channel of a silicon-strip tracker chip. A charge from an n-on-p strip enters a preamp with continuous 200 kOhm || 100 fF feedback. An AC-coupled postamp follows, then a comparator with hysteresis gives a rail-to-rail hit bit. A 5-bit current DAC trims each channel's threshold.

    in -> preamp -> Cc -> postamp (T feedback, trim DAC at tap) -> comparator -> hit
                                       ^ vref, bias currents from the bias block

## 1 Results

The table below gives every row of the specification as printed by `signoff run signoff/whastrip.toml` on this revision (schematic, 4 corners, 30 fixed-seed mismatch samples for the trim rows). Every figure is from the transistor-level schematic. No block is drawn yet, so no figure is from an extracted layout, and the model row has no bench yet.

| Row | Limit | tt | Worst corner | Met | Source |
|-----|-------|----|--------------|-----|--------|
| Peaking time, 4 fC | 15 to 25 ns | 21.2 ns | 24.7 ns (ss_hot), 18.2 ns (ff_cold) | yes | schematic, pulse |
| Noise at 5 pF | below 1000 e | 834 e | 897 e (ss_hot) | yes | schematic, noise |
| Time walk, 1.25 to 10 fC | below 16 ns | 11.5 ns | 13.3 ns (ss_hot) | yes | schematic, walk |
| Threshold spread after trim | below 0.06 fC rms | 0.0092 fC | 0.0110 fC (ss_hot) | yes | schematic, trim, 30 samples |
| Threshold spread before trim | printed | 0.229 fC | 0.276 fC (ss_hot) | printed | schematic, trim, 30 samples |
| Baseline shift at 1 uA leakage | below 10 mV | 0.0002 mV | 0.0003 mV (ff_cold) | yes | schematic, leakage |
| 4 fC gain loss at 1 uA leakage | below 10% | 0.25% | 0.84% (ss_hot) | yes | schematic, leakage |
| Recovery after 4 pC | below 2.5 us | 1.5 us | 2.0 us (ss_cold, ss_hot) | yes | schematic, overload |
| Channel power | below 1.0 mW (tt) | 0.722 mW | tt only | yes | schematic, power |
| Supply rejection (stretch) | above 20 dB | -1.4 dB | -2.2 dB (ff_cold) | no | schematic, psrr |
| Function, typical | 0 errors | 0 | tt only | yes | schematic, function |
| Function, every corner | 0 errors | 0 | 0 | yes | schematic, function |
| Preamp phase margin, 1 and 5 pF | above 45 deg | 76.7 deg | 74.1 deg (ff_cold, 5 pF) | yes | schematic, preamp_loop |
| Postamp phase margin | above 45 deg | 85.6 deg | 79.8 deg (ss_cold) | yes | schematic, postamp_loop |
| Start-up | 0 errors | 0 | 0 | yes | schematic, startup |
| Model noise against transistors | below 10% | none | none | not built | model bench not written |

The project adds two rows of its own on the overload, both from the overload bench: the 4 pC charge must give exactly one hit (1 at every corner), and the postamp may swing no more than 10 mV below its baseline from 1.5 to 2.5 us after it (0 mV at every corner). The recovery is found on a grid of 0.5, 1, 1.5, 2 and 2.5 us. The peaking time has only 0.3 ns of margin at ss_hot on the schematic.

The supply rejection is a stretch row and gates nothing. It is 59 dB at 1 kHz but falls to about 0 dB between 10 and 30 MHz, inside the pulse band, where supply ripple on the preamp output passes the coupling capacitor and takes the postamp's gain. The spread before trim (about 10 mV at post_out) is twice the plan's budget of 0.12 fC, mostly from the comparator (4.1 mV rms) and the postamp offset, which the T network multiplies by 3. The trim still covers it in every sample of the run.

Items not built yet stand in `signoff/pending`, which `make test` prints: the model bench, the layouts of the preamp, postamp and comparator, and the planted faults. While any item is pending, the last line of `signoff run` is SIGNOFF OPEN, not SIGNOFF PASS.

The design notes (`doc/design_notes.rst`) hold the hand calculations, `doc/design_review.rst` the review findings and the run that covers each, and `doc/design_failures.rst` each failure met on the way.

## 2 Set-up and tests

The project needs the sign-off command `signoff`, with ngspice 45 and the SKY130 PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` means that a configuration is signed off.

    make setup     # installs the Python packages (numpy, scipy, matplotlib, pytest)
    make test      # pytest, signoff/pending, then signoff run on each configuration

`make test` is the test command that CI (`.ci/run`) calls. `make crossings` runs the block benches and the pulse and function benches at corners that cross the transistor, passive and supply corners, outside CI, and records its output in `doc/runs/crossings.log`. While designing, `make bench BENCH=pulse CORNER=tt` runs one channel bench at one corner, and `make block BENCH=bias_dc CORNER=tt` one block bench (bias_dc, trimdac_dc, comparator, postamp_loop).
