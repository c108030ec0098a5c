* ============================================================================
* channel.inc           Channel testbench: sensor, injection, bias, load
* ============================================================================

* ----------------------------------------------------------------------------
* Bench settings
* ----------------------------------------------------------------------------
* vpc is the step in volts per coulomb of injected charge. The calibration
* run (calibrate.inc) sets it from the integral of the injection current, so
* the MIM corner drops out, and sets vthv 1 fC below the baseline.
.param ileak = 0
.param cdet  = 5p
.param vthv  = 0.5
.param vpc   = 1.8e13
.param code4 = 1
.param code3 = 0
.param code2 = 0
.param code1 = 0
.param code0 = 0
.param ramp  = 0
.param tramp = 1u
.param calon = 0
.param vthramp = 0

* ----------------------------------------------------------------------------
* Supply and reference current
* ----------------------------------------------------------------------------
* ramp = 1 starts both from zero and reaches them after tramp.
vdd     vdd     0       pwl(0 {vdd*(1-ramp)} {tramp} {vdd})
iib     vdd     ibias   pwl(0 {10u*(1-ramp)} {tramp} 10u)

* ----------------------------------------------------------------------------
* Sensor
* ----------------------------------------------------------------------------
cdet    in      0       {cdet}
ileak   in      0       {ileak}

* ----------------------------------------------------------------------------
* Test charge
* ----------------------------------------------------------------------------
* 5 x 5 um of MIM is about 55 fF, so 10 fC needs about 0.18 V of step.
* Bench events drive ev from 1 us on. vcal adds the 4 fC calibration step at
* 0.3 us, only in the calibration run.
vcal    drv     ev      pwl(0 0 0.3u 0 0.301u {-calon*4f*1.8e13})
rinj    drv     drvr    50
vinj    drvr    inj     0
xcinj   inj     in      sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ----------------------------------------------------------------------------
* Threshold and trim pins
* ----------------------------------------------------------------------------
* vthramp (V/s) turns vth into a slow ramp for the comparator trip scan.
vvth    vthsrc  0       pwl(0 {vthv} 1 {vthv+vthramp})
rvth    vthsrc  vth     1k
cvth    vth     0       10p
vt4     trim4   0       {code4*vdd}
vt3     trim3   0       {code3*vdd}
vt2     trim2   0       {code2*vdd}
vt1     trim1   0       {code1*vdd}
vt0     trim0   0       {code0*vdd}

* ----------------------------------------------------------------------------
* Channel and hit load
* ----------------------------------------------------------------------------
.include circuits/whastrip.spice
xdut    in vth ibias trim4 trim3 trim2 trim1 trim0 hit vdd 0 whastrip
xload   hit 0 0 vdd vdd hitb sky130_fd_sc_hd__inv_1
