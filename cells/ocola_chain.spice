* ============================================================================
* ocola_chain.spice   Four-stage CML gain chain, active-inductor loads
* ============================================================================

* ----------------------------------------------------------------------------
* Active-inductor load
* ----------------------------------------------------------------------------
* Fingers are 5 um wide. The output is placed on the inner diffusions, so the
* source carries the smaller junction. Code 0 turns both shunts on (least
* peaking), code 3 turns both off.

.subckt ocola_load out peak0 peak1 vdd vss nf=6 l=0.5 rw=0.69 rl=0.95 rm=1 sw=0.5

* load device
xm1   vdd   gate  out   vss   sky130_fd_pr__nfet_01v8_lvt w={5*nf} l={l} nf={nf}
+     ad={1.45*floor((nf+2)/2)} pd={10.58*floor((nf+2)/2)}
+     as={1.45*floor((nf+1)/2)} ps={10.58*floor((nf+1)/2)}

* feedback resistor
xrf   vdd   gate  vss   sky130_fd_pr__res_high_po w={rw} l={rl} m={rm} mult={rm}

* peaking shunts
xp0   gate  peak0 vdd   vdd   sky130_fd_pr__pfet_01v8 w={sw} l=0.15 nf=1
+     ad={0.29*sw} as={0.29*sw} pd={2*sw+0.58} ps={2*sw+0.58}
xp1   gate  peak1 vdd   vdd   sky130_fd_pr__pfet_01v8 w={2*sw} l=0.15 nf=2
+     ad={0.29*sw} as={0.58*sw} pd={2*sw+0.58} ps={4*sw+1.16}
.ends ocola_load

* ----------------------------------------------------------------------------
* CML stage
* ----------------------------------------------------------------------------
* Multiplied kit devices also get mult, because the kit scales the mismatch
* draw by 1/sqrt(mult) and ngspice's m alone leaves it at one unit's sigma.

.subckt ocola_stage inp inn outp outn nb pb peak0 peak1 vdd vss
+ pnf=14 pl=0.25 tail=64 bleed=46 lnf=6 ll=0.5 rw=0.69 rl=0.95 rm=1 sw=0.5

* input pair
xm1   outn  inp   tail  vss   sky130_fd_pr__nfet_01v8_lvt w={5*pnf} l={pl} nf={pnf}
+     ad={1.45*floor((pnf+1)/2)} pd={10.58*floor((pnf+1)/2)}
+     as={1.45*floor((pnf+2)/2)} ps={10.58*floor((pnf+2)/2)}
xm2   outp  inn   tail  vss   sky130_fd_pr__nfet_01v8_lvt w={5*pnf} l={pl} nf={pnf}
+     ad={1.45*floor((pnf+1)/2)} pd={10.58*floor((pnf+1)/2)}
+     as={1.45*floor((pnf+2)/2)} ps={10.58*floor((pnf+2)/2)}

* tail mirror
xt    tail  nb    vss   vss   sky130_fd_pr__nfet_01v8 w=5 l=0.5 m={tail} mult={tail}
+     ad=1.45 as=1.45 pd=10.58 ps=10.58

* loads
xlp   outp  peak0 peak1 vdd vss ocola_load nf={lnf} l={ll} rw={rw} rl={rl} rm={rm} sw={sw}
xln   outn  peak0 peak1 vdd vss ocola_load nf={lnf} l={ll} rw={rw} rl={rl} rm={rm} sw={sw}

* bleeds
xbp   outp  pb    vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=0.5 m={bleed} mult={bleed}
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn   outn  pb    vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=0.5 m={bleed} mult={bleed}
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ocola_stage

* ----------------------------------------------------------------------------
* Gain chain
* ----------------------------------------------------------------------------
* Every stage keeps Vgs(load) + Vgs(next pair) below vdd - 150 mV at ss_cold,
* so pairs run near 8 to 10 uA/um and loads near 4 to 5 uA/um. Tails are
* counted in units of 20 uA and include the loss from the tail's own low Vds.

.subckt ocola_chain gp gn outp outn injp injn nb pb peak0 peak1 vdd vss

* stage 1
xs1   gp    gn    injp  injn  nb pb peak0 peak1 vdd vss ocola_stage
* pair gm/ID 13.4, gm 16 mS at tt, 14 mS at ss_hot, for noise
+     pnf=24  pl=0.25
* 2.4 mA at tt
+     tail=129
* 0.51 mA a side at 9 uA a unit, the load keeps 0.81 mA of 1.32 mA with the DAC's 118 uA
+     bleed=57
* 4.5 uA/um, Vgs 0.80 V at ss_cold
+     lnf=36  ll=0.5
* 50 ohm below 1/gm of the load keeps m above 2 at ss_cold
+     rw=2.85 rl=0.5 rm=4  sw=6

* stage 2
xs2   injp  injn  mid2p mid2n nb pb peak0 peak1 vdd vss ocola_stage
* pair gm/ID 14.3, gm 12.7 mS at tt, wide because stage 1 gains only 1.2
+     pnf=21  pl=0.25
* 1.80 mA at tt
+     tail=96
* 0.67 mA a side at 9 uA a unit, the load keeps 0.23 mA
+     bleed=75
* 5.2 uA/um, gm 3.2 mS
+     lnf=9   ll=0.5
* two 1.29 kohm legs, 0.65 kohm keeps Rf Cgs of stage 3's load
+     rw=0.69 rl=1.63 rm=2 sw=0.75

* stage 3
xs3   mid2p mid2n mid3p mid3n nb pb peak0 peak1 vdd vss ocola_stage
+     pnf=14  pl=0.25
+     tail=64
+     bleed=50
+     lnf=6   ll=0.5
+     rw=0.69 rl=0.95 rm=1 sw=0.5

* stage 4
xs4   mid3p mid3n outp  outn  nb pb peak0 peak1 vdd vss ocola_stage
* short pair, 9.9 uA/um, gm 15.7 mS at tt
+     pnf=20  pl=0.18
* 1.98 mA at tt
+     tail=106
* 0.72 mA a side at 9 uA a unit, the load keeps 0.27 mA
+     bleed=80
* 5.3 uA/um, gm 3.5 mS
+     lnf=10  ll=0.5
* 0.23 kohm gives m of 2.2 at code 3 at ss_cold
+     rw=2.85 rl=0.8  rm=1 sw=2

* wire estimates
cw1p  injp  vss 15f
cw1n  injn  vss 15f
cw2p  mid2p vss 10f
cw2n  mid2n vss 10f
cw3p  mid3p vss 10f
cw3n  mid3n vss 10f
cw4p  outp  vss 15f
cw4n  outn  vss 15f
.ends ocola_chain
