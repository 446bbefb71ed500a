* ============================================================================
* ocola_bias.spice   Bias mirrors and input common-mode replica
* ============================================================================

.subckt ocola_bias ibias nb pb nbd vcm vdd vss

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------
* five 10 uA units, 2 uA/um, gm/ID 7.6 and gm/gds 240 at tt
* Length 4 um keeps the reference's share of the mismatch small. The feed's
* Vds, 0.4 V under the diode's at ss_cold, costs it 1.4 %.
xref1   ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xref2   ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xref3   ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xref4   ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xref5   ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PMOS mirror feed, 20 uA
xsink1  pmir  ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsink2  pmir  ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ----------------------------------------------------------------------------
* PMOS mirror
* ----------------------------------------------------------------------------
* 10 uA units at 0.5 uA/um, gm/ID 10.6 at tt. Length 2 um lowers the
* units' mismatch against 1 um, and the outputs' Vsd, 0.4 to 0.7 V under the
* diode's at ss_cold, costs them under 1 %.
xpdio1  pmir  pmir vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpdio2  pmir  pmir vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpnb    nb    pmir vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 m=16 mult=16
+       ad=5.8 as=5.8 pd=40.58 ps=40.58
xpnbd1  nbd   pmir vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpnbd2  nbd   pmir vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ----------------------------------------------------------------------------
* Tail and DAC diodes
* ----------------------------------------------------------------------------
* one tail unit, 160 uA, under an input replica at vcm
* nb is taken from the replica's drain, so that the diode's tail runs at the
* chain's tail Vds (0.18 V at ss_cold) and not at its own Vgs. A plain diode
* gave the chain's tails 6 to 15 % less than its own current.
xnbin   nb    vcm  nbs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xnb     nbs   nb   vss vss sky130_fd_pr__nfet_01v8 w=40  l=0.5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* four DAC units, 3.75 uA each, so the step follows stage 1's gm
xnbd1   nbd   nbd  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4   ad=0.145 as=0.145 pd=1.58  ps=1.58
xnbd2   nbd   nbd  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4   ad=0.145 as=0.145 pd=1.58  ps=1.58
xnbd3   nbd   nbd  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4   ad=0.145 as=0.145 pd=1.58  ps=1.58
xnbd4   nbd   nbd  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4   ad=0.145 as=0.145 pd=1.58  ps=1.58

* ----------------------------------------------------------------------------
* Stage 1 replicas
* ----------------------------------------------------------------------------
* These sizes copy stage 1's input device and load, and must follow them,
* finger widths included, because the model bins by finger width. Every
* input replica runs 10 um fingers at L 0.25 and 8 uA/um, against the pair's
* 7.6 uA/um. The load replica carries 320 uA at the stage 1 load's 3 uA/um
* in 10 um fingers, so vcm sits at that load's Vgs below vdd.

* half stage for pb: bleed replica over an input replica over one tail unit
* Two 4 um bleed fingers carry a tail unit's 160 uA, 20 uA/um, which halves
* the bleeds' drain capacitance in the chain against 10 uA/um.
xbleed1 bo    pb    vdd   vdd sky130_fd_pr__pfet_01v8     w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
xbleed2 bo    pb    vdd   vdd sky130_fd_pr__pfet_01v8     w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
xinput  bo    vcm   tail  vss sky130_fd_pr__nfet_01v8_lvt w=20   l=0.25 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xtail   tail  nb    vss   vss sky130_fd_pr__nfet_01v8     w=40   l=0.5  nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* pb follows the bleed drain one Vgs lower
* pb sits 0.1 V above vss at ss_cold, so an input replica hung from a diode
* at pb ran in triode. The follower holds the replica's drain near vcm,
* where the chain's bleed drains sit. pb carries every bleed gate of the
* chain, so its pole comes first and the loop settles without ringing.
xshift  vdd   bo    pb    vss sky130_fd_pr__nfet_01v8     w=1.5  l=1    ad=0.435 as=0.435 pd=3.58 ps=3.58
xdrop1  pb    nbd   vss   vss sky130_fd_pr__nfet_01v8     w=0.5  l=4    ad=0.145 as=0.145 pd=1.58 ps=1.58
xdrop2  pb    nbd   vss   vss sky130_fd_pr__nfet_01v8     w=0.5  l=4    ad=0.145 as=0.145 pd=1.58 ps=1.58

* load replica for vcm, 320 uA, ten fingers of 10 um
* The replica also charges the off-chip coupling capacitors at power-up, and
* its 1/gm into 200 nF sets how long rst_n must stay low.
xload   vdd   gate  vcm   vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10
+       ad=17.4 as=14.5 pd=123.48 ps=102.9

* gate fed through poly as in the load, it carries no current at DC
xrf     vdd   gate  vss       sky130_fd_pr__res_high_po   w=0.69 l=16

* two tail units, 320 uA, under two input replicas with gate and drain at vcm
* The replicas set the units' Vds to the chain's tail Vds. They also limit
* what the sink can draw while vcm is low, so a high nb at power-up cannot
* hold vcm down, as a sink hung straight from vcm did.
xsinkc  vcm   vcm   sinks vss sky130_fd_pr__nfet_01v8_lvt w=40   l=0.25 nf=4
+       ad=11.6 as=11.6 pd=82.32 ps=82.32
xsinkv  sinks nb    vss   vss sky130_fd_pr__nfet_01v8     w=40   l=0.5  nf=2 m=2 mult=2
+       ad=5.8 as=11.6 pd=40.58 ps=81.16

* ----------------------------------------------------------------------------
* vcm decoupling
* ----------------------------------------------------------------------------
* 3.6 pF. vcm sinks no more than the replica's 320 uA, so a positive
* common-mode step at the pins recovers slowly.
xcvcm1  vcm   vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm2  vcm   vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends ocola_bias
