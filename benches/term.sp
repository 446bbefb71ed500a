OCOLA input termination return loss testbench
* ============================================================================
* term.sp   Return loss at the pins and series switch resistance
* ============================================================================
* Only the termination is a listed cell here, so the other blocks come from
* their schematics.

.include ../cells/ocola_chain.spice
.include ../cells/ocola_dac.spice
.include ../cells/ocola_comp.spice
.include ../cells/ocola_bias.spice
.include ../cells/ocola_los.spice
.include ../cells/ocola.spice
.include fixture.inc
.include tied.inc
.include los_tied.inc
.include stopped.inc

vsp    sp  0  dc 0 ac 0.5
vsn    sn  0  dc 0 ac -0.5

* ----------------------------------------------------------------------------
* Series switch probe
* ----------------------------------------------------------------------------
* A second termination in data mode, both inputs held at the amplifier's vcm,
* with 100 uA drawn from gp through the p side's series switch.

evcm   tcm   0    xdut.vcm 0  1
xprobe tcm tcm tgp tgn tcm vss vdd vss ocola_term
iprobe tgp   0    100u

.control
op
let series_ohm = (v(tcm) - v(tgp)) / 100u
print series_ohm

ac dec 100 1e6 3e9
let id = ((v(sp) - v(spr)) - (v(sn) - v(snr))) / 100
let zin = (v(inp) - v(inn)) / id
let rl = -db((zin - 100) / (zin + 100))
* the sweep has no point at 1.25 GHz, so the band's edge is read as well
meas ac rl_band min rl from=10e6 to=1.25e9
meas ac rl_edge find rl at=1.25e9
let return_loss_db = rl_band
if rl_edge < rl_band
  let return_loss_db = rl_edge
end
print return_loss_db
.endc

.end
