* ============================================================================
* ocola_chain.spice   Four-stage CML gain chain, active-inductor loads
* ============================================================================

* ----------------------------------------------------------------------------
* Active-inductor load
* ----------------------------------------------------------------------------
* Fingers are 10 um wide. The output is placed on the inner diffusions, so the
* source carries the smaller junction. Code 0 turns both shunts on (least
* peaking), code 3 turns both off.

.subckt ocola_load out peak0 peak1 vdd vss nf=4 l=0.5 rw=0.69 rl=0.95 rm=1 sw=0.5

* load device
xm1   vdd   gate  out   vss   sky130_fd_pr__nfet_01v8_lvt w={10*nf} l={l} nf={nf}
+     ad={2.9*floor((nf+2)/2)} pd={20.58*floor((nf+2)/2)}
+     as={2.9*floor((nf+1)/2)} ps={20.58*floor((nf+1)/2)}

* feedback resistor
xrf   vdd   gate  vss   sky130_fd_pr__res_high_po w={rw} l={rl} m={rm} mult={rm}

* peaking shunts
xp0   gate  peak0 vdd   vdd   sky130_fd_pr__pfet_01v8 w={sw} l=0.15 nf=1
+     ad={0.29*sw} as={0.29*sw} pd={2*sw+0.58} ps={2*sw+0.58}
xp1   gate  peak1 vdd   vdd   sky130_fd_pr__pfet_01v8 w={2*sw} l=0.15 nf=2
+     ad={0.29*sw} as={0.58*sw} pd={2*sw+0.58} ps={4*sw+1.16}
.ends ocola_load

* ----------------------------------------------------------------------------
* Pair, tail and bleeds of a stage
* ----------------------------------------------------------------------------
* Multiplied kit devices also get mult, because the kit scales the mismatch
* draw by 1/sqrt(mult) and ngspice's m alone leaves it at one unit's sigma.
* Fingers are drawn exactly as here: pairs of 10 um, tail units of two 20 um
* fingers (160 uA) and bleed units of one 4 um finger (80 uA), the same as
* the replicas in ocola_bias. The model bins by finger width, and wider
* fingers moved the tail current by +7 % and the bleed current by -21 %.

.subckt ocola_stage inp inn outp outn nb pb vdd vss pnf=8 pl=0.25 tail=8 bleed=6

* input pair
xm1   outn  inp   tail  vss   sky130_fd_pr__nfet_01v8_lvt w={10*pnf} l={pl} nf={pnf}
+     ad={2.9*floor((pnf+1)/2)} pd={20.58*floor((pnf+1)/2)}
+     as={2.9*floor((pnf+2)/2)} ps={20.58*floor((pnf+2)/2)}
xm2   outp  inn   tail  vss   sky130_fd_pr__nfet_01v8_lvt w={10*pnf} l={pl} nf={pnf}
+     ad={2.9*floor((pnf+1)/2)} pd={20.58*floor((pnf+1)/2)}
+     as={2.9*floor((pnf+2)/2)} ps={20.58*floor((pnf+2)/2)}

* tail mirror
xt    tail  nb    vss   vss   sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=2 m={tail} mult={tail}
+     ad=5.8 as=11.6 pd=40.58 ps=81.16

* bleeds
xbp   outp  pb    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=0.5 m={bleed} mult={bleed}
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xbn   outn  pb    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=0.5 m={bleed} mult={bleed}
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ocola_stage

* ----------------------------------------------------------------------------
* Loads of each stage
* ----------------------------------------------------------------------------
* One cell a stage, so that the load bench can copy a load by name. Rf is
* given as parallel legs, because the head resistance of res_high_po (about
* 120 ohm at w = 2.85 um, 400 ohm at 0.69 um) sets a floor under one leg.

.subckt ocola_load1 out peak0 peak1 vdd vss
* five wide legs, 47 ohm at tt
* gm Rf stays near 0.4, so Rf adds little noise at the input. The load runs
* at 2.8 uA/um, which keeps its Vgs at 0.77 V at ss_cold.
xl    out   peak0 peak1 vdd vss ocola_load nf=20 l=0.5 rw=2.85 rl=1.0  rm=5 sw=6
.ends ocola_load1

.subckt ocola_load2 out peak0 peak1 vdd vss
* three legs of 1.0 kohm at tt
xl    out   peak0 peak1 vdd vss ocola_load nf=6  l=0.5 rw=0.69 rl=1.0  rm=3 sw=0.75
.ends ocola_load2

.subckt ocola_load3 out peak0 peak1 vdd vss
* three legs of 0.81 kohm at tt
xl    out   peak0 peak1 vdd vss ocola_load nf=8  l=0.5 rw=0.69 rl=0.61 rm=3 sw=0.5
.ends ocola_load3

.subckt ocola_load4 out peak0 peak1 vdd vss
* one wide leg, because the head resistance of narrow legs sets a floor
xl    out   peak0 peak1 vdd vss ocola_load nf=6  l=0.5 rw=2.85 rl=0.61 rm=1 sw=2
.ends ocola_load4

* ----------------------------------------------------------------------------
* Gain chain
* ----------------------------------------------------------------------------
* Every stage keeps Vgs(load) + Vgs(next pair) below vdd - 150 mV at ss_cold.
* Tail units carry 160 uA and bleed units 80 uA at their own drain
* voltages, because the bias makes nb and pb under replicas of stage 1.
* Wire loads come from the extracted layout.

.subckt ocola_chain gp gn outp outn injp injn mid2p mid2n nb pb peak0 peak1 vdd vss

* stage 1
* The pair is wide for noise, with gm 22 mS at gm/ID 15 at tt. Its load keeps
* 38 % of the side current, which gives a gain of 2 against stage 2's noise.
xs1   gp    gn    injp  injn  nb pb vdd vss ocola_stage
+     pnf=20  pl=0.25
* 2.9 mA at tt
+     tail=18
* bleeds of 0.96 mA a side, so the load keeps 0.59 mA of 1.55 mA
+     bleed=12
xl1p  injp  peak0 peak1 vdd vss ocola_load1
xl1n  injn  peak0 peak1 vdd vss ocola_load1

* stage 2
* pair gm 18 mS at tt, sized for its share of the input noise
xs2   injp  injn  mid2p mid2n nb pb vdd vss ocola_stage
+     pnf=12  pl=0.18
* 2.2 mA at tt
+     tail=14
* bleeds of 0.80 mA a side, load 0.31 mA
+     bleed=10
xl2p  mid2p peak0 peak1 vdd vss ocola_load2
xl2n  mid2n peak0 peak1 vdd vss ocola_load2

* stage 3
* shortest pair, for the bandwidth of stage 2's node
xs3   mid2p mid2n mid3p mid3n nb pb vdd vss ocola_stage
+     pnf=12  pl=0.15
* 2.1 mA at tt
+     tail=13
* bleeds of 0.80 mA a side, load 0.23 mA
+     bleed=10
xl3p  mid3p peak0 peak1 vdd vss ocola_load3
xl3n  mid3n peak0 peak1 vdd vss ocola_load3

* stage 4
* small short pair, because its Miller load on stage 3 set the bandwidth
xs4   mid3p mid3n outp  outn  nb pb vdd vss ocola_stage
+     pnf=8   pl=0.15
* 2.4 mA at tt
+     tail=15
* bleeds of 0.80 mA a side, load 0.37 mA
+     bleed=10
xl4p  outp  peak0 peak1 vdd vss ocola_load4
xl4n  outn  peak0 peak1 vdd vss ocola_load4
.ends ocola_chain
