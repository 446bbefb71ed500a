OCOLA trim DAC testbench
* ============================================================================
* dac.sp   Half step and mid-scale step of the DAC
* ============================================================================

.include ../cells/ocola_bias.spice
.include ../cells/ocola_dac.spice

.param code=0
.param halfbit=0

vdd    vdd  0  {vdd}
iref   vdd  ibias  50u
xbias  ibias nb pb nbd vcm vdd 0 ocola_bias
xdac   d0 d1 d2 d3 d4 d5 half outp outn nbd vdd 0 ocola_dac

* outputs held at stage 1's output level, currents measured
vop    outp 0  1.0
von    outn 0  1.0

* code bits
vd0    d0   0  {vdd*(floor(code/1)  - 2*floor(code/2))}
vd1    d1   0  {vdd*(floor(code/2)  - 2*floor(code/4))}
vd2    d2   0  {vdd*(floor(code/4)  - 2*floor(code/8))}
vd3    d3   0  {vdd*(floor(code/8)  - 2*floor(code/16))}
vd4    d4   0  {vdd*(floor(code/16) - 2*floor(code/32))}
vd5    d5   0  {vdd*(floor(code/32) - 2*floor(code/64))}
vhalf  half 0  {vdd*halfbit}

* Differential current is taken as the current sunk from outp less that
* from outn, which rises with the code. Each op opens a plot, op1 to op5.
.control
op
let low = i(von) - i(vop)
alterparam code=63
reset
op
let high = i(von) - i(vop)
alterparam code=31
reset
op
let below = i(von) - i(vop)
alterparam code=32
reset
op
let above = i(von) - i(vop)
alterparam halfbit=1
reset
op
let halved = i(von) - i(vop)
let step = (op2.high - op1.low) / 63
let half_step_codes = (halved - op4.above) / step
let mid_dnl_lsb = (op4.above - op3.below) / step - 1
let step_ua = step * 1e6
print half_step_codes mid_dnl_lsb step_ua
.endc

.end
