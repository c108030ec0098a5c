# whastrip

whastrip is a SKY130 hard macro holding one binary readout channel of a silicon-strip tracker chip. A charge from an n-on-p strip enters a preamp with continuous 200 kOhm || 100 fF feedback. An AC-coupled postamp follows, then a comparator with hysteresis gives a rail-to-rail hit bit. A 5-bit current DAC trims each channel's threshold.

    in -> preamp -> Cc -> postamp (T feedback, trim DAC at tap) -> comparator -> hit
                                       ^ vref, bias currents from the bias block

The datasheet (`doc/datasheet.rst`) gives the pins, operating conditions, every row at every corner on the extracted core and on the schematics, and the main curves.

## 1 Results

The table below gives every row of the specification as printed by `signoff run signoff/whastrip.toml` on this revision (4 corners, 30 fixed-seed mismatch samples for the trim rows). The preamp, postamp, comparator and trim DAC (the steered DAC of datasheet section 4.3) are drawn, and every channel bench simulates their netlists as Magic extracted them from the layout. The bias block is not drawn yet and is simulated as its schematic, so signoff's own table calls these rows "met on the schematic". The last column names the bench, and "extracted core" means the four drawn blocks were extracted in that run.

| Row | Limit | tt | Worst corner | Met | Source |
|-----|-------|----|--------------|-----|--------|
| Peaking time, 4 fC | 15 to 25 ns | 20.1 ns | 23.2 ns (ss_hot), 17.2 ns (ff_cold) | yes | extracted core, pulse |
| Noise at 5 pF | below 1000 e | 854 e | 921 e (ss_hot) | yes | extracted core, noise |
| Time walk, 1.25 to 10 fC | below 16 ns | 11.9 ns | 13.7 ns (ss_hot) | yes | extracted core, walk |
| Threshold spread after trim | below 0.06 fC rms | 0.033 fC | 0.045 fC (ss_hot) | yes | extracted core, trim, 30 samples |
| Threshold spread before trim | printed | 0.180 fC | 0.207 fC (ss_hot) | printed | extracted core, trim, 30 samples |
| Baseline shift at 1 uA leakage | below 10 mV | 0.0002 mV | 0.0005 mV (ff_cold) | yes | extracted core, leakage |
| 4 fC gain loss at 1 uA leakage | below 10% | 0.13% | 0.93% (ss_cold) | yes | extracted core, leakage |
| Recovery after 4 pC | below 2.5 us | 1.00 us | 1.80 us (ss_cold) | yes | extracted core, overload |
| Channel power | below 1.0 mW (tt) | 0.761 mW | tt only | yes | extracted core, power |
| Supply rejection (stretch) | above 20 dB | -1.4 dB | -2.4 dB (ff_cold) | no | extracted core, psrr |
| Function, typical | 0 errors | 0 | tt only | yes | extracted core, function |
| Function, every corner | 0 errors | 0 | 0 | yes | extracted core, function |
| Preamp phase margin, 1 and 5 pF | above 45 deg | 79.9 deg (5 pF) | 77.3 deg (ff_cold, 5 pF) | yes | extracted preamp, preamp_loop |
| Postamp phase margin | above 45 deg | 81.9 deg | 75.1 deg (ss_cold) | yes | extracted postamp and comparator, postamp_loop |
| Start-up | 0 errors | 0 | 0 | yes | extracted core, startup, hit judged from 50 us after supply ramps of 1 and 100 us |
| Model noise against transistors | below 10% | 0.2% | 2.3% (ss_hot) | yes | model from block runs against the extracted core, model |
| Code step: MSB step settled within half an LSB (project) | below 2.0 us | 0.81 us | 1.09 us (ss_hot) | yes | extracted core and trim DAC, code_step |
| Code step: hits over the step sequence (project) | 0 | 0 | 0 | yes | extracted core and trim DAC, code_step |

The project adds two rows of its own on trim code steps, which the on-chip search makes while the channel runs (the code_step bench: the MSB on, a step down from 10000 to 01111 and the LSB alone, with the threshold 1 fC below the lowest baseline), and three on the overload, all from the overload bench. The 4 pC charge must give exactly one hit (1 at every corner). The recovery with 1 uA of sensor leakage must also stay below 2.5 us (1.10 us at tt, 1.95 us at ss_cold). The postamp may swing no more than 10 mV below its baseline from 1.5 to 2.5 us after the charge (0 mV at every corner). The overload bench finds each recovery by bisection to 50 ns, with the strip and the overload's injection capacitor holding 5 pF together.

Each drawn block also has its own configuration, whose last line is SIGNOFF PASS: KLayout's and Magic's DRC, Magic's extraction and netgen's LVS, and the block's row on its extracted netlist at the four corners.

| Block | Area | Extracted wiring | Row, worst corner | Source |
|-------|------|------------------|-------------------|--------|
| preamp | 9240 um2 | 618 fF | phase margin 77.3 deg (ff_cold, 5 pF) | signoff run signoff/preamp.toml |
| postamp | 17303 um2 | 432 fF | phase margin 75.1 deg (ss_cold) | signoff run signoff/postamp.toml |
| comparator | 3723 um2 | 111 fF | 0 wrong hit decisions at every corner | signoff run signoff/comparator.toml |
| trimdac | 9835 um2 | 803 fF | 0 codes below the one before at every corner; code 0 leakage 0.0010 LSB (ff_cold), limit 0.01 | signoff run signoff/trimdac.toml |

The comparator's configuration also plants a layout fault, its post_out and vth labels swapped (`tests/faults/comparator_pins_swapped.patch`), which LVS catches.

![preamp layout](doc/img/layout_preamp.png)
![postamp layout](doc/img/layout_postamp.png)
![comparator layout](doc/img/layout_comparator.png)
![trim DAC layout](doc/img/layout_trimdac.png)

The trim range reaches 7.9 to 10.2 sigma of the untrimmed spread on each side of its mean at every corner, and the 30-sample run picks codes 12 to 19, never 0 or 31 (datasheet, section 4.1). The supply rejection is a stretch row and gates nothing. It is about 40 dB at 1 kHz but falls to about 0 dB from 10 to 30 MHz, where the preamp's own supply reaches pre_out at -17 to -20 dB and the postamp's gain carries it to post_out. Two recorded attempts each gained about 4 dB and were not kept.

The channel configuration also plants two circuit faults, each caught by its row: the comparator's inputs swapped at the top level (function_typical) and the preamp feedback resistor drawn and netlisted ten times short (noise). `signoff/pending`, which `make test` prints, holds the unmet supply rejection stretch row, under keys that signoff does not judge the rows of the bias block and the channel column that are not built yet, and the two array rows of `signoff/array.toml`. The last line of `signoff run signoff/whastrip.toml` is SIGNOFF PASS.

The 32-channel array's trim search has its own configuration, `signoff/array.toml`. Its logic (`rtl/`) is checked by a self-checking Icarus bench around a model of 32 channels and by a reset test, and goes through the kit's stock OpenROAD flow (`flow/run.sh`, sky130hd at 40 MHz). The search itself is simulated on the channel model for each of the 30 mismatch samples of the trim bench, with that sample's thresholds and noise from its own transistor runs. The following figures come from `signoff run signoff/array.toml` (datasheet, section 8).

| Row | Limit | Figure | Met | Source |
|-----|-------|--------|-----|--------|
| Logic bench | 0 failures | 0 of 10086 checks | yes | RTL in Icarus, logic |
| Reset test | 0 unknowns | 0 of 16060 checks | yes | RTL in Icarus, logic_reset |
| Route violations | 0 | 0 | yes | stock flow, flow |
| Setup slack, slow / fast | at least 0 ns | 2.99 / 4.22 ns | yes | routed logic in OpenSTA, 5% derate, flow |
| Hold slack, slow / fast | at least 0 ns | 0.29 / 0.11 ns | yes | routed logic in OpenSTA, 5% derate, flow |
| Trimmed spread of the search | below 0.06 fC rms | 0.034 fC (tt), 0.042 fC (ss_hot) | yes | model with the extracted core's thresholds and noise, trimsearch, 30 samples |
| Array function, typical and every corner | 0 errors | | not built | pending |

The logic has 3807 cells in 51134 um2, more than twice the plan's estimate (design notes, section 11.4). The configuration plants a logic fault, a majority of at least N/2 where more than N/2 is meant (`tests/faults/logic_majority.patch`), which the logic bench catches. The array rows stand in `signoff/pending`, so the last line of `signoff run signoff/array.toml` is SIGNOFF OPEN until the array is built at transistor level.

The datasheet (`doc/datasheet.rst`) also states the limits of operation: the charge of the other sign, the leakage and the rate up to which hits are still right. The design notes (`doc/design_notes.rst`) hold the hand calculations and the floorplans, `doc/design_review.rst` the review findings and the run that covers each, and `doc/design_failures.rst` each failure met on the way.

## 2 Set-up and tests

The project needs the sign-off command `signoff`, with ngspice 45 and the SKY130 PDK under `$PDK_ROOT`, and for the array's logic Icarus Verilog (`iverilog`, `vvp`), Yosys with its slang front end, and OpenROAD with the stock OpenROAD-flow-scripts at `$FLOW_HOME`. Only a last line of SIGNOFF PASS from `signoff run` means that a configuration is signed off.

    make setup     # makes .venv in the checkout and installs the Python packages there (numpy, scipy, matplotlib, pytest, and klayout where $PYTHON_EXE lacks it)
    make test      # pytest, signoff/pending, the layouts, then signoff run on each configuration

`make setup` needs only a `python3` with its venv module, because a distribution's Python may refuse pip outside a virtual environment. Every make target puts `.venv/bin` first on PATH, so the command benches run the environment's `python3`. To run `signoff` by hand after set-up, do the same, for example `PATH=$PWD/.venv/bin:$PATH signoff run signoff/whastrip.toml` (or `. .venv/bin/activate` first). `make test` is the test command that CI (`.ci/run`) calls. Each `signoff run` ends in SIGNOFF PASS but that of `signoff/array.toml`, which ends in SIGNOFF OPEN while the array rows are pending. `make layout` draws the four blocks into `build/gds/` with the klayout Python module ($PYTHON_EXE where it has the module), and `make images` writes the layout plots in `doc/img/`. The following make targets run outside CI and record their runs, failures included, in `doc/runs/`:

| Target | What it records |
|--------|-----------------|
| `make sweeps` | ENC against sensor capacitance, pulse shapes at 0.5 ns, time walk against charge, the 30-sample trim run at every corner, the supply transfer node by node |
| `make code-ends` | the function bench at trim code 0 and code 31, every corner |
| `make limits` | charges of the other sign, leakage up to 5 uA and rates up to 10 MHz, at tt, ss_hot and ff_cold |
| `make schematic` | every row on the schematics |
| `make crossings` | the block benches and the pulse and function benches at corners that cross the transistor, passive and supply corners |

`make plots` draws the datasheet's curves and tables from those records and the last `signoff run signoff/whastrip.toml`. While designing, `make bench BENCH=pulse CORNER=tt` runs one channel bench at one corner, and `make block BENCH=bias_dc CORNER=tt` one block bench (bias_dc, trimdac_dc, comparator, postamp_loop).
