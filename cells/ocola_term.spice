* ============================================================================
* ocola_term.spice   Input termination with series and shorting switches
* ============================================================================

.subckt ocola_term inp inn gp gn vcm short vdd vss

* ----------------------------------------------------------------------------
* Termination
* ----------------------------------------------------------------------------
* two 101.6 ohm legs per side, 50.8 ohm at tt. Magic's rules want 0.35 um of
* bare resistor body, which is l = 0.51 um.
xrp1    inp  vcm vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrp2    inp  vcm vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrn1    inn  vcm vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrn2    inn  vcm vss sky130_fd_pr__res_high_po w=5.73 l=0.51

* ----------------------------------------------------------------------------
* Switch drive
* ----------------------------------------------------------------------------
* complement of short
xinvn   open   short vss vss sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xinvp   open   short vdd vdd sky130_fd_pr__pfet_01v8 w=10  l=0.15 ad=2.9   as=2.9   pd=20.58 ps=20.58

* short again, for the shorting nfets and the well clamps
xbufn   close  open  vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xbufp   close  open  vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58

* ----------------------------------------------------------------------------
* Series switches
* ----------------------------------------------------------------------------
* 28 fingers of 11 um, 17.6 ohm at ss_cold and 25.6 ohm at ss_hot at the
* operating point. Each side has a p-well of its own in a deep n-well, held
* at vcm in data mode, so the switches see no body effect.
xserp   inp  gatep gp  wellp sky130_fd_pr__nfet_01v8_lvt w=308 l=0.15 nf=28 ad=50.82 as=54.01 pd=317.24 ps=339.82
xsern   inn  gaten gn  welln sky130_fd_pr__nfet_01v8_lvt w=308 l=0.15 nf=28 ad=50.82 as=54.01 pd=317.24 ps=339.82

* Each gate and each p-well is fed through 10 kohm, so that above about
* 30 MHz it follows the channel and its capacitance leaves the pins. Fed
* directly, they held the return loss at 13.4 dB at 1.25 GHz at tt. They
* settle within 20 ns of a change of short.
xrgp    open   gatep vss sky130_fd_pr__res_high_po w=0.35 l=10
xrgn    open   gaten vss sky130_fd_pr__res_high_po w=0.35 l=10
xrwp    vcm    wellp vss sky130_fd_pr__res_high_po w=0.35 l=10
xrwn    vcm    welln vss sky130_fd_pr__res_high_po w=0.35 l=10

* ----------------------------------------------------------------------------
* Calibration clamps and cross capacitors
* ----------------------------------------------------------------------------
* While short is high, data on the pins reaches gp through the open switch's
* gate, its p-well and its wiring. The clamps hold gate and well on vss, in
* the substrate outside the deep n-well, where the full supply drives them.
* The well on vcm with an lvt clamp still moved 170 mVpp with 2.0 Vpp at the
* source. Each cross capacitor carries the opposite pin's data onto the same
* gate as the wiring, so the two cancel. Its 3.5 um plates and their wiring
* give 26.3 fF against the 26.6 fF of metal across the switch (extracted).
xgcp    gatep  close vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=6.6 as=9.5 pd=41.32 ps=61.9
xgcn    gaten  close vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=6.6 as=9.5 pd=41.32 ps=61.9
xwcp    wellp  close vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=12.9 as=16.2 pd=81.9 ps=102.5
xwcn    welln  close vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=12.9 as=16.2 pd=81.9 ps=102.5
xcxp    inn    gp    sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcxn    inp    gn    sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* ----------------------------------------------------------------------------
* Shorting switches
* ----------------------------------------------------------------------------
* The nfets sit in p-wells of their own tied to vcm, because the series
* switches' wells go to vss during calibration, where the body effect turned
* the shorting nfets off at ss_cold. The pfet hardly conducts with its channel
* near 1 V.
xshpn   gp   close vcm vcm   sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6 ad=9.9 as=12.8 pd=61.98 ps=82.56
xshpp   gp   open  vcm vdd   sky130_fd_pr__pfet_01v8     w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
xshnn   gn   close vcm vcm   sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6 ad=9.9 as=12.8 pd=61.98 ps=82.56
xshnp   gn   open  vcm vdd   sky130_fd_pr__pfet_01v8     w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9

.ends ocola_term
