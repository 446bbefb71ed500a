OCOLA bias mirror testbench
* ============================================================================
* bias.sp   Output currents of the bias and its start-up
* ============================================================================
.include ../cells/ocola_bias.spice
.include ../cells/ocola_chain.spice

* ----------------------------------------------------------------------------
* Design values
* ----------------------------------------------------------------------------
* ibias feeds five 10 uA reference units, two of which are copied into the
* pfet diode of two 20 um units (0.5 uA/um). Each output is a number of
* those units into its diode, then copied at the ratio named.
*   tail unit      160 uA   = 50 uA x 2/5 x 16/2 x 40/40 (tail diode)
*   bleed unit      80 uA   = 50 uA x 2/5 x 16/2 x 1/2 (replica tail unit
*                             into two bleed fingers)
*   DAC unit      3.75 uA   = 50 uA x 2/5 x 1.5/2 x 1/4 (four DAC diodes)
*   stage 1 load   640 uA   = 50 uA x 2/5 x 16/2 x 2 x 200/100 (two tail
*                             units into the 100 um vcm replica)
.param ibias = 50u
.csparam itail  = {ibias * 2/5 * 16/2}
.csparam ibleed = {ibias * 2/5 * 16/2 / 2}
.csparam idac   = {ibias * 2/5 * 1.5/2 / 4}
.csparam iload  = {ibias * 2/5 * 16/2 * 2 * 200/100}

* dc for the operating point, a 1 us ramp from zero for the start-up run
vdd   vdd   0     dc {vdd} pwl(0 0 1u {vdd})
iref  vdd   ibias {ibias}
xdut  ibias nb pb nbd vcm vdd 0 ocola_bias

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* Each output drives the devices that use it in the amplifier, with their
* drains where the chain and the DAC hold them. The stage outputs sit at
* vcm, because the replica sets vcm at the stage 1 load's Vgs. Loads of
* many units take mult, so that one unit's mismatch does not stand in for
* the bias's error.

bout  out   0     v = v(vcm)

* tail unit under its share of the stage 1 pair (400 um on 19 units, drawn
* as two 10 um fingers), so that it sees the chain's tail Vds
vtail out   dpair 0
xpair dpair vcm   dtail 0     sky130_fd_pr__nfet_01v8_lvt w=20  l=0.25 nf=2
+     ad=2.9   as=5.8   pd=20.58 ps=41.16
xtail dtail nb    0     0     sky130_fd_pr__nfet_01v8     w=40  l=0.5  nf=2
+     ad=5.8   as=11.6  pd=40.58 ps=81.16

* the 14 bleed units of a stage 1 side
vbleed dbleed out 0
xbleed dbleed pb  vdd   vdd   sky130_fd_pr__pfet_01v8     w=4   l=0.5  m=14 mult=14
+     ad=1.16  as=1.16  pd=8.58  ps=8.58

* the 32 units of the DAC's bit 5, behind its switch at 0.8 V
vdac  ddac  0     0.8
xdac  ddac  nbd   0     0     sky130_fd_pr__nfet_01v8     w=0.5 l=4    m=32 mult=32
+     ad=0.145 as=0.145 pd=1.58  ps=1.58

* a stage 1 load at the level that vcm gives its output, code 2
bcm   scm   0     v = v(vcm)
vload vdd   dload 0
xload scm   0     vdd   dload 0     ocola_load1

.control
set num_threads=1
op
let tail_pct  = 100 * (i(vtail) / itail - 1)
let bleed_pct = 100 * (i(vbleed) / (14 * ibleed) - 1)
let dac_pct   = 100 * (-i(vdac) / (32 * idac) - 1)
let load_pct  = 100 * (i(vload) / iload - 1)
let mirror_error_pct = tail_pct
foreach error bleed_pct dac_pct load_pct
  if abs($error) > abs(mirror_error_pct)
    let mirror_error_pct = $error
  end
end
print tail_pct bleed_pct dac_pct load_pct mirror_error_pct

* start-up
* largest distance of nb, pb, nbd and vcm from their operating points, 3 us
* after a 1 us supply ramp from zero
save nb pb nbd vcm
tran 5n 4u
let startup_mv = 0
foreach node nb pb nbd vcm
  let distance = 1000 * abs(v($node)[length(v($node)) - 1] - op1.v($node))
  if distance > startup_mv
    let startup_mv = distance
  end
end
print startup_mv
.endc

.end
