* ============================================================================
* ocola_comp.spice   StrongARM comparator with clock gate
* ============================================================================

.subckt ocola_comp inp inn clk en dout vdd vss

* ----------------------------------------------------------------------------
* Clock gate
* ----------------------------------------------------------------------------

* enb
xe1p  enb    en     vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xe1n  enb    en     vss    vss    sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42

* eval = not (clk or enb)
xv1p  v1     clk    vdd    vdd    sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487 as=0.487 pd=3.94  ps=3.94
xv2p  eval   enb    v1     vdd    sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487 as=0.487 pd=3.94  ps=3.94
xv1n  eval   clk    vss    vss    sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xv2n  eval   enb    vss    vss    sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------

* tail, 1.5 ns to decide 1 mV at tt
xtail tail   eval   vss    vss    sky130_fd_pr__nfet_01v8     w=1     l=0.5   ad=0.29  as=0.29  pd=2.58  ps=2.58

* input pair, WL of 10 um2 for 1.7 mV sigma(Vth) each
* The pair loads each input with about 24 fF, also while en is low. Series
* switches that isolated it turned the tail's kick into offset through their
* Ron mismatch, and as a track and hold they stalled the decision at ss_cold.
* Drawn as one row D A A B B B B A A D, so each side owns half of the five
* inner source columns and the dummies take the two at the ends.
xin1  p      inp    tail   vss    sky130_fd_pr__nfet_01v8_lvt w=20    l=0.5   nf=4
+     ad=2.9   as=3.625 pd=21.16 ps=26.45
xin2  q      inn    tail   vss    sky130_fd_pr__nfet_01v8_lvt w=20    l=0.5   nf=4
+     ad=2.9   as=3.625 pd=21.16 ps=26.45

* cross-coupled pair, long to cut its share of the offset
xln1  x      y      p      vss    sky130_fd_pr__nfet_01v8     w=4     l=0.5   ad=1.16  as=1.16  pd=8.58  ps=8.58
xln2  y      x      q      vss    sky130_fd_pr__nfet_01v8     w=4     l=0.5   ad=1.16  as=1.16  pd=8.58  ps=8.58
xlp1  x      y      vdd    vdd    sky130_fd_pr__pfet_01v8     w=2     l=0.3   ad=0.58  as=0.58  pd=4.58  ps=4.58
xlp2  y      x      vdd    vdd    sky130_fd_pr__pfet_01v8     w=2     l=0.3   ad=0.58  as=0.58  pd=4.58  ps=4.58

* precharge
xpc1  x      eval   vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xpc2  y      eval   vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xpc3  p      eval   vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xpc4  q      eval   vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26

* ----------------------------------------------------------------------------
* SR latch and output buffer
* ----------------------------------------------------------------------------
* x and y drive matched inverters, so their load does not depend on the state
* that the latch holds.

* set rises when x falls, which is when inp is above inn
xa1p  set    x      vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xa1n  set    x      vss    vss    sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xa2p  reset  y      vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xa2n  reset  y      vss    vss    sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42

* state = not (reset or stateb)
xs1p  s1     reset  vdd    vdd    sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487 as=0.487 pd=3.94  ps=3.94
xs2p  state  stateb s1     vdd    sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487 as=0.487 pd=3.94  ps=3.94
xs1n  state  reset  vss    vss    sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xs2n  state  stateb vss    vss    sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42

* stateb = not (set or state)
xr1p  r1     set    vdd    vdd    sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487 as=0.487 pd=3.94  ps=3.94
xr2p  stateb state  r1     vdd    sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487 as=0.487 pd=3.94  ps=3.94
xr1n  stateb set    vss    vss    sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xr2n  stateb state  vss    vss    sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42

* dout = state
xo1p  dout   stateb vdd    vdd    sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487 as=0.487 pd=3.94  ps=3.94
xo1n  dout   stateb vss    vss    sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26

.ends ocola_comp
