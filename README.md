# whastrip

whastrip is a SKY130 hard macro holding one binary readout channel of a silicon-strip tracker chip. A charge from an n-on-p strip enters a preamp with continuous 200 kOhm || 100 fF feedback. An AC-coupled postamp follows, then a comparator with hysteresis gives a rail-to-rail hit bit. A 5-bit current DAC trims each channel's threshold.

    in -> preamp -> Cc -> postamp (T feedback, trim DAC at tap) -> comparator -> hit
                                       ^ vref, bias currents from the bias block

The datasheet (`doc/datasheet.rst`) gives the pins, operating conditions, every row at every corner on the extracted core and on the schematics, and the main curves.

## 1 Results

The table below gives every row of the specification as printed by `signoff run signoff/whastrip.toml` on this revision (4 corners, 30 fixed-seed mismatch samples for the trim rows). The preamp, postamp and comparator are drawn, and every channel bench simulates their netlists as Magic extracted them from the layout. The bias block and the trim DAC are not drawn yet and are simulated as schematics, so signoff's own table calls these rows "met on the schematic". The last column names the bench, and "extracted core" means the three drawn blocks were extracted in that run.

| Row | Limit | tt | Worst corner | Met | Source |
|-----|-------|----|--------------|-----|--------|
| Peaking time, 4 fC | 15 to 25 ns | 21.2 ns | 24.4 ns (ss_hot), 18.2 ns (ff_cold) | yes | extracted core, pulse |
| Noise at 5 pF | below 1000 e | 834 e | 898 e (ss_hot) | yes | extracted core, noise |
| Time walk, 1.25 to 10 fC | below 16 ns | 12.7 ns | 14.6 ns (ss_hot) | yes | extracted core, walk |
| Threshold spread after trim | below 0.06 fC rms | 0.0096 fC | 0.0134 fC (ss_hot) | yes | extracted core, trim, 30 samples |
| Threshold spread before trim | printed | 0.228 fC | 0.274 fC (ss_hot) | printed | extracted core, trim, 30 samples |
| Baseline shift at 1 uA leakage | below 10 mV | 0.0002 mV | 0.0003 mV (ss_cold, ff_cold) | yes | extracted core, leakage |
| 4 fC gain loss at 1 uA leakage | below 10% | 0.13% | 0.91% (ss_cold) | yes | extracted core, leakage |
| Recovery after 4 pC | below 2.5 us | 1.5 us | 2.5 us (ss_cold, ss_hot) | yes, on the last grid point | extracted core, overload |
| Channel power | below 1.0 mW (tt) | 0.731 mW | tt only | yes | extracted core, power |
| Supply rejection (stretch) | above 20 dB | -1.0 dB | -2.0 dB (ff_cold) | no | extracted core, psrr |
| Function, typical | 0 errors | 0 | tt only | yes | extracted core, function |
| Function, every corner | 0 errors | 0 | 0 | yes | extracted core, function |
| Preamp phase margin, 1 and 5 pF | above 45 deg | 79.9 deg (5 pF) | 77.3 deg (ff_cold, 5 pF) | yes | extracted preamp, preamp_loop |
| Postamp phase margin | above 45 deg | 82.1 deg | 75.3 deg (ss_cold) | yes | extracted postamp and comparator, postamp_loop |
| Start-up | 0 errors | 0 | 0 | yes | extracted core, startup |
| Model noise against transistors | below 10% | 1.0% | 3.4% (ss_hot) | yes | model from block runs against the extracted core, model |

The project adds two rows of its own on the overload, both from the overload bench: the 4 pC charge must give exactly one hit (1 at every corner), and the postamp may swing no more than 10 mV below its baseline from 1.5 to 2.5 us after it (0 mV at every corner). The recovery is found on a grid of 0.5, 1, 1.5, 2 and 2.5 us, so at ss_cold and ss_hot it lies between 2.0 and 2.5 us. On the schematic it was 2.0 us there.

Each drawn block also has its own configuration, whose last line is SIGNOFF PASS in the same run: KLayout's and Magic's DRC, Magic's extraction and netgen's LVS, and the block's row on its extracted netlist at the four corners.

| Block | Area | Extracted wiring | Row, worst corner | Source |
|-------|------|------------------|-------------------|--------|
| preamp | 9240 um2 | 618 fF | phase margin 77.3 deg (ff_cold, 5 pF) | signoff run signoff/preamp.toml |
| postamp | 15658 um2 | 375 fF | phase margin 75.3 deg (ss_cold) | signoff run signoff/postamp.toml |
| comparator | 3723 um2 | 111 fF | 0 wrong hit decisions at every corner | signoff run signoff/comparator.toml |

The comparator's configuration also plants a layout fault, its post_out and vth labels swapped (`tests/faults/comparator_pins_swapped.patch`), which LVS catches.

![preamp layout](doc/img/layout_preamp.png)
![postamp layout](doc/img/layout_postamp.png)
![comparator layout](doc/img/layout_comparator.png)

The supply rejection is a stretch row and gates nothing. It is 59 dB at 1 kHz on the schematic but falls to about 0 dB between 10 and 30 MHz, inside the pulse band, where supply ripple on the preamp output passes the coupling capacitor and takes the postamp's gain. The spread before trim (about 10 mV at post_out) is twice the plan's budget of 0.12 fC, mostly from the comparator (4.1 mV rms) and the postamp offset, which the T network multiplies by 3. The trim still covers it in every sample of the run.

The channel configuration also plants two circuit faults, each caught by its row: the comparator's inputs swapped at the top level (function_typical) and the preamp feedback resistor drawn and netlisted ten times short (noise). `signoff/pending`, which `make test` prints, holds only the unmet supply rejection stretch row, and the last line of `signoff run signoff/whastrip.toml` is SIGNOFF PASS. The bias block, the trim DAC and the top level are still schematics, and signoff's table marks the channel rows "on the schematic" for that reason.

The design notes (`doc/design_notes.rst`) hold the hand calculations and the floorplans, `doc/design_review.rst` the review findings and the run that covers each, and `doc/design_failures.rst` each failure met on the way.

## 2 Set-up and tests

The project needs the sign-off command `signoff`, with ngspice 45 and the SKY130 PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` means that a configuration is signed off.

    make setup     # installs the Python packages (numpy, scipy, matplotlib, pytest, and klayout where $PYTHON_EXE lacks it)
    make test      # pytest, signoff/pending, the layouts, then signoff run on each configuration

`make test` is the test command that CI (`.ci/run`) calls. `make layout` draws the three blocks into `build/gds/` with the klayout Python module ($PYTHON_EXE where it has the module), and `make images` writes the layout plots in `doc/img/`. `make sweeps` (ENC against sensor capacitance, pulse shapes, time walk against charge, the trim run at tt) and `make schematic` (every row on the schematics) record their runs in `doc/runs/`, and `make plots` draws the datasheet's curves and results table from those records and the last `signoff run signoff/whastrip.toml`. `make crossings` runs the block benches and the pulse and function benches at corners that cross the transistor, passive and supply corners, outside CI, and records its output in `doc/runs/crossings.log`. While designing, `make bench BENCH=pulse CORNER=tt` runs one channel bench at one corner, and `make block BENCH=bias_dc CORNER=tt` one block bench (bias_dc, trimdac_dc, comparator, postamp_loop).
