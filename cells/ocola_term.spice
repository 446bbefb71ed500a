* ============================================================================
* ocola_term.spice   Input termination with series and shorting switches
* ============================================================================

.subckt ocola_term inp inn gp gn vcm short vdd vss

* ----------------------------------------------------------------------------
* Termination
* ----------------------------------------------------------------------------
* two 100 ohm legs per side, 50.0 ohm at tt
xrp1    inp  vcm vss sky130_fd_pr__res_high_po w=5.73 l=0.48
xrp2    inp  vcm vss sky130_fd_pr__res_high_po w=5.73 l=0.48
xrn1    inn  vcm vss sky130_fd_pr__res_high_po w=5.73 l=0.48
xrn2    inn  vcm vss sky130_fd_pr__res_high_po w=5.73 l=0.48

* ----------------------------------------------------------------------------
* Switch drive
* ----------------------------------------------------------------------------
* complement of short, 1 pF of series gates, 350 ps fall
xinvn   open   short vss vss sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xinvp   open   short vdd vdd sky130_fd_pr__pfet_01v8 w=10  l=0.15 ad=2.9   as=2.9   pd=20.58 ps=20.58

* short again, for the shorting nfets
xbufn   close  open  vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xbufp   close  open  vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58

* ----------------------------------------------------------------------------
* Series switches
* ----------------------------------------------------------------------------
* 24 fingers of 11 um, 28 ohm at ss_hot, 19 ohm at ss_cold
xserp   inp  open  gp  vss sky130_fd_pr__nfet_01v8_lvt w=264 l=0.15 nf=24 ad=38.28 as=41.47 pd=270.96 ps=293.54
xsern   inn  open  gn  vss sky130_fd_pr__nfet_01v8_lvt w=264 l=0.15 nf=24 ad=38.28 as=41.47 pd=270.96 ps=293.54

* ----------------------------------------------------------------------------
* Shorting switches
* ----------------------------------------------------------------------------
* 240 to 340 ohm. The pfet hardly conducts with its channel near 1 V, so the
* nfet sets the on-resistance.
xshpn   gp   close vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xshpp   gp   open  vcm vdd sky130_fd_pr__pfet_01v8     w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xshnn   gn   close vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xshnp   gn   open  vcm vdd sky130_fd_pr__pfet_01v8     w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
cwinp   inp  vss 20f
cwinn   inn  vss 20f
cwgp    gp   vss 10f
cwgn    gn   vss 10f
cwopen  open vss 30f

.ends ocola_term
