* ============================================================================
* ocola_bias.spice   Bias mirrors and input common-mode replica
* ============================================================================

.subckt ocola_bias ibias nb pb nbd vcm vdd vss

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------
* five 10 uA units, 2 uA/um, gm/ID 13.8 and gm/gds 148 at tt
xref1   ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xref2   ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xref3   ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xref4   ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xref5   ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PMOS mirror feed, 20 uA
xsink1  pmir  ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsink2  pmir  ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ----------------------------------------------------------------------------
* PMOS mirror
* ----------------------------------------------------------------------------
* 10 uA units at 0.5 uA/um. Length 1 um keeps the copies within 4 % at
* ss_cold, where the outputs see 0.5 V less Vsd than the diode.
xpdio1  pmir  pmir vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpdio2  pmir  pmir vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpnb    nb    pmir vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 m=16 mult=16
+       ad=5.8 as=5.8 pd=40.58 ps=40.58
xpnbd1  nbd   pmir vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpnbd2  nbd   pmir vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ----------------------------------------------------------------------------
* Tail and DAC diodes
* ----------------------------------------------------------------------------
* one tail unit, 160 uA, 4 uA/um, gm/ID 13.6 at tt, fingers as in the chain
xnb     nb    nb   vss vss sky130_fd_pr__nfet_01v8 w=40  l=0.5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* four DAC units, 3.75 uA each, so the step follows stage 1's gm
xnbd1   nbd   nbd  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4   ad=0.145 as=0.145 pd=1.58  ps=1.58
xnbd2   nbd   nbd  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4   ad=0.145 as=0.145 pd=1.58  ps=1.58
xnbd3   nbd   nbd  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4   ad=0.145 as=0.145 pd=1.58  ps=1.58
xnbd4   nbd   nbd  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4   ad=0.145 as=0.145 pd=1.58  ps=1.58

* ----------------------------------------------------------------------------
* Stage 1 replicas
* ----------------------------------------------------------------------------
* These sizes copy stage 1's input device and load, and must follow them,
* finger widths included, because the model bins by finger width. The input
* replica is two 10 um fingers at L 0.25 as in the pair, so it runs at 8 uA/um
* against the pair's 7.6 uA/um. The load replica carries 320 uA at the stage 1
* load's 3 uA/um in 10 um fingers, so vcm sits at that load's Vgs below vdd.

* half stage for pb: bleed diode over the input replica over one tail unit
* Two 4 um bleed fingers carry a tail unit's 160 uA, 20 uA/um, which halves
* the bleeds' drain capacitance in the chain against 10 uA/um.
xbleed1 pb    pb    vdd   vdd sky130_fd_pr__pfet_01v8     w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
xbleed2 pb    pb    vdd   vdd sky130_fd_pr__pfet_01v8     w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
* input replica drawn as two single fingers, mirrored about their drains
xinput  pb    vcm   tail  vss sky130_fd_pr__nfet_01v8_lvt w=20   l=0.25 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xtail   tail  nb    vss   vss sky130_fd_pr__nfet_01v8     w=40   l=0.5  nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* load replica for vcm, 320 uA, ten fingers of 10 um
* The replica also charges the off-chip coupling capacitors at power-up, and
* its 1/gm into 200 nF sets how long rst_n must stay low.
xload   vdd   gate  vcm   vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10
+       ad=17.4 as=14.5 pd=123.48 ps=102.9

* gate fed through poly as in the load, it carries no current at DC
xrf     vdd   gate  vss       sky130_fd_pr__res_high_po   w=0.69 l=16

* two tail units, 320 uA
xsinkv  vcm   nb    vss   vss sky130_fd_pr__nfet_01v8     w=40   l=0.5  nf=2 m=2 mult=2
+       ad=5.8 as=11.6 pd=40.58 ps=81.16

* ----------------------------------------------------------------------------
* vcm decoupling
* ----------------------------------------------------------------------------
* 3.6 pF. vcm sinks no more than the replica's 320 uA, so a positive
* common-mode step at the pins recovers slowly.
xcvcm1  vcm   vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm2  vcm   vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends ocola_bias
