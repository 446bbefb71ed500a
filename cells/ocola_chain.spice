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
xrf   vdd   gate  vss   sky130_fd_pr__res_high_po w={rw} l={rl} m={rm}

* peaking shunts
xp0   gate  peak0 vdd   vdd   sky130_fd_pr__pfet_01v8 w={sw} l=0.15 nf=1
+     ad={0.29*sw} as={0.29*sw} pd={2*sw+0.58} ps={2*sw+0.58}
xp1   gate  peak1 vdd   vdd   sky130_fd_pr__pfet_01v8 w={2*sw} l=0.15 nf=2
+     ad={0.29*sw} as={0.58*sw} pd={2*sw+0.58} ps={4*sw+1.16}
.ends ocola_load

* ----------------------------------------------------------------------------
* CML stage
* ----------------------------------------------------------------------------
* Each side's bleed is split over twelve instances, so that mismatch is drawn
* twelve times. Units inside one instance share a draw, which makes the bleed
* offset somewhat pessimistic.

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
xt    tail  nb    vss   vss   sky130_fd_pr__nfet_01v8 w=5 l=0.5 m={tail}
+     ad=1.45 as=1.45 pd=10.58 ps=10.58

* loads
xlp   outp  peak0 peak1 vdd vss ocola_load nf={lnf} l={ll} rw={rw} rl={rl} rm={rm} sw={sw}
xln   outn  peak0 peak1 vdd vss ocola_load nf={lnf} l={ll} rw={rw} rl={rl} rm={rm} sw={sw}

* bleeds
xbp1  outp  pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m={floor((bleed+0)/12)}  ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp2  outp  pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m={floor((bleed+1)/12)}  ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp3  outp  pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m={floor((bleed+2)/12)}  ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp4  outp  pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m={floor((bleed+3)/12)}  ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp5  outp  pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m={floor((bleed+4)/12)}  ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp6  outp  pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m={floor((bleed+5)/12)}  ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp7  outp  pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m={floor((bleed+6)/12)}  ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp8  outp  pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m={floor((bleed+7)/12)}  ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp9  outp  pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m={floor((bleed+8)/12)}  ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp10 outp  pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m={floor((bleed+9)/12)}  ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp11 outp  pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m={floor((bleed+10)/12)} ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp12 outp  pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m={floor((bleed+11)/12)} ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn1  outn  pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m={floor((bleed+0)/12)}  ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn2  outn  pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m={floor((bleed+1)/12)}  ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn3  outn  pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m={floor((bleed+2)/12)}  ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn4  outn  pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m={floor((bleed+3)/12)}  ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn5  outn  pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m={floor((bleed+4)/12)}  ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn6  outn  pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m={floor((bleed+5)/12)}  ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn7  outn  pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m={floor((bleed+6)/12)}  ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn8  outn  pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m={floor((bleed+7)/12)}  ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn9  outn  pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m={floor((bleed+8)/12)}  ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn10 outn  pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m={floor((bleed+9)/12)}  ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn11 outn  pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m={floor((bleed+10)/12)} ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn12 outn  pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m={floor((bleed+11)/12)} ad=0.29 as=0.29 pd=2.58 ps=2.58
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
* pair gm/ID 13.4, gm 10.8 mS at tt, 9.1 mS at ss_hot
+     pnf=16  pl=0.25
* 1.61 mA at tt
+     tail=86
* 0.36 mA a side, the load keeps 0.54 mA of 0.88 mA with the DAC's 79 uA
+     bleed=36
* 4.5 uA/um, Vgs 0.80 V at ss_cold
+     lnf=24  ll=0.5
* 67 ohm below 1/gm of the load keeps m at 2.1 at ss_cold, pole near 4 GHz
+     rw=2.85 rl=0.5 rm=3  sw=4

* stage 2
xs2   injp  injn  mid2p mid2n nb pb peak0 peak1 vdd vss ocola_stage
* pair gm/ID 14.3, gm 8.5 mS at tt
+     pnf=14  pl=0.25
* 1.20 mA at tt
+     tail=64
* 0.44 mA a side, the load keeps 0.15 mA
+     bleed=46
* 5.2 uA/um, gm 2.1 mS
+     lnf=6   ll=0.5
* 0.97 kohm gives m of 2.1 at code 3 at ss_cold and ss_hot
+     rw=0.69 rl=0.95 rm=1 sw=0.5

* stage 3
xs3   mid2p mid2n mid3p mid3n nb pb peak0 peak1 vdd vss ocola_stage
+     pnf=14  pl=0.25
+     tail=64
+     bleed=46
+     lnf=6   ll=0.5
+     rw=0.69 rl=0.95 rm=1 sw=0.5

* stage 4
xs4   mid3p mid3n outp  outn  nb pb peak0 peak1 vdd vss ocola_stage
* short pair, 9.9 uA/um, gm 15.7 mS at tt
+     pnf=20  pl=0.18
* 1.98 mA at tt
+     tail=106
* 0.73 mA a side, the load keeps 0.27 mA
+     bleed=75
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
