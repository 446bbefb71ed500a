* ============================================================================
* ocola_los.spice   Loss-of-signal comparator with its reference
* ============================================================================

.subckt ocola_los inp inn clk en hold_n selz_n sel0_n sel1_n sel2_n sel3_n sel4_n pos_n neg_n
+ z0 z1 z2 z3 z4 z5 zb0 zb1 zb2 zb3 zb4 zb5 nbd dout vdd vss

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
* Input coupling
* ----------------------------------------------------------------------------

* 100 fF, top plate to the input
xcp   inp    gp     sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcn   inn    gn     sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* bottom plate to substrate, estimate
cbp   gp     vss    2f
cbn   gn     vss    2f

* hold switches
xhep  gp     eval   hp     vbs    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xhen  gn     eval   hn     vbs    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xhp   hp     hold_n vbp    vbs    sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xhn   hn     hold_n vbn    vbs    sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42

* pseudo-resistors
xpp1  gp     prg    prp    vdd    sky130_fd_pr__pfet_01v8     w=0.42  l=1     ad=0.122 as=0.122 pd=1.42  ps=1.42
xpp2  vbp    prg    prp    vdd    sky130_fd_pr__pfet_01v8     w=0.42  l=1     ad=0.122 as=0.122 pd=1.42  ps=1.42
xpn1  gn     prg    prn    vdd    sky130_fd_pr__pfet_01v8     w=0.42  l=1     ad=0.122 as=0.122 pd=1.42  ps=1.42
xpn2  vbn    prg    prn    vdd    sky130_fd_pr__pfet_01v8     w=0.42  l=1     ad=0.122 as=0.122 pd=1.42  ps=1.42

* replica bias
xprf  prg    nbd    vss    vss    sky130_fd_pr__nfet_01v8     w=0.5   l=16    ad=0.145 as=0.145 pd=1.58  ps=1.58
xprd  prg    prg    vbs    vdd    sky130_fd_pr__pfet_01v8     w=0.42  l=1     m=64 mult=64
+     ad=0.122 as=0.122 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Zero network
* ----------------------------------------------------------------------------

* shared resistor
xrs   vdd    vbs    vss    sky130_fd_pr__res_high_po   w=0.69  l=12

* side resistors, 3 units each
xrp1  vbs    zp1    vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xrp2  zp1    zp2    vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xrp3  zp2    vbp    vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xrn1  vbs    zn1    vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xrn2  zn1    zn2    vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xrn3  zn2    vbn    vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5

* binary current DAC
xd0   n0     nbd    vss    vss    sky130_fd_pr__nfet_01v8     w=0.5   l=16    ad=0.145 as=0.145 pd=1.58  ps=1.58
xd1   n1     nbd    vss    vss    sky130_fd_pr__nfet_01v8     w=0.5   l=16    m=2  mult=2
+     ad=0.145 as=0.145 pd=1.58  ps=1.58
xd2   n2     nbd    vss    vss    sky130_fd_pr__nfet_01v8     w=0.5   l=16    m=4  mult=4
+     ad=0.145 as=0.145 pd=1.58  ps=1.58
xd3   n3     nbd    vss    vss    sky130_fd_pr__nfet_01v8     w=0.5   l=16    m=8  mult=8
+     ad=0.145 as=0.145 pd=1.58  ps=1.58
xd4   n4     nbd    vss    vss    sky130_fd_pr__nfet_01v8     w=0.5   l=16    m=16 mult=16
+     ad=0.145 as=0.145 pd=1.58  ps=1.58
xd5   n5     nbd    vss    vss    sky130_fd_pr__nfet_01v8     w=0.5   l=16    m=32 mult=32
+     ad=0.145 as=0.145 pd=1.58  ps=1.58

* steering switches
xz0p  vbp    z0     n0     vbp    sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xz0n  vbn    zb0    n0     vbn    sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xz1p  vbp    z1     n1     vbp    sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xz1n  vbn    zb1    n1     vbn    sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xz2p  vbp    z2     n2     vbp    sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xz2n  vbn    zb2    n2     vbn    sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xz3p  vbp    z3     n3     vbp    sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xz3n  vbn    zb3    n3     vbn    sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xz4p  vbp    z4     n4     vbp    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xz4n  vbn    zb4    n4     vbn    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xz5p  vbp    z5     n5     vbp    sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487 as=0.487 pd=3.94  ps=3.94
xz5n  vbn    zb5    n5     vbn    sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487 as=0.487 pd=3.94  ps=3.94

* ----------------------------------------------------------------------------
* Level ladder
* ----------------------------------------------------------------------------

* head, 4 units
xh1   vbs    h1     vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xh2   h1     h2     vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xh3   h2     h3     vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xh4   h3     a4     vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5

* upper half
xu20  a4     u19    vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xu19  u19    u18    vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xu18  u18    u17    vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xu17  u17    u16    vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xu16  u16    u15    vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xu15  u15    a3     vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xu14  a3     u13    vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xu13  u13    u12    vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xu12  u12    u11    vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xu11  u11    a2     vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xu10  a2     u9     vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xu9   u9     u8     vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xu8   u8     a1     vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xu7   a1     u6     vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xu6   u6     a0     vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xu5   a0     u4     vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xu4   u4     u3     vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xu3   u3     u2     vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xu2   u2     u1     vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xu1   u1     m      vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5

* lower half
xl1   m      l1     vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xl2   l1     l2     vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xl3   l2     l3     vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xl4   l3     l4     vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xl5   l4     b0     vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xl6   b0     l6     vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xl7   l6     b1     vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xl8   b1     l8     vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xl9   l8     l9     vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xl10  l9     b2     vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xl11  b2     l11    vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xl12  l11    l12    vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xl13  l12    l13    vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xl14  l13    b3     vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xl15  b3     l15    vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xl16  l15    l16    vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xl17  l16    l17    vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xl18  l17    l18    vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xl19  l18    l19    vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5
xl20  l19    b4     vss    sky130_fd_pr__res_high_po   w=2.85  l=1.5

* sink, one DAC unit
xls   b4     nbd    vss    vss    sky130_fd_pr__nfet_01v8     w=0.5   l=4     ad=0.145 as=0.145 pd=1.58  ps=1.58

* ----------------------------------------------------------------------------
* Tap multiplexers and sign crossbar
* ----------------------------------------------------------------------------

* upper taps onto ra
xma5  ra     selz_n m      vbs    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xma0  ra     sel0_n a0     vbs    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xma1  ra     sel1_n a1     vbs    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xma2  ra     sel2_n a2     vbs    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xma3  ra     sel3_n a3     vbs    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xma4  ra     sel4_n a4     vbs    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26

* lower taps onto rb
xmb5  rb     selz_n m      vbs    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xmb0  rb     sel0_n b0     vbs    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xmb1  rb     sel1_n b1     vbs    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xmb2  rb     sel2_n b2     vbs    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xmb3  rb     sel3_n b3     vbs    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xmb4  rb     sel4_n b4     vbs    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26

* crossbar
xxp1  sp     pos_n  ra     vbs    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xxn1  sn     pos_n  rb     vbs    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xxp2  sp     neg_n  rb     vbs    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xxn2  sn     neg_n  ra     vbs    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26

* reference sampled onto matched capacitors
xsap  refp   eval   sp     vbs    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xsan  refn   eval   sn     vbs    sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xcrp  vss    refp   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcrn  vss    refn   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
cbrp  refp   vss    2f
cbrn  refn   vss    2f

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------

* tails, one a pair
xtls  tails  eval   vss    vss    sky130_fd_pr__nfet_01v8     w=1     l=0.5   ad=0.29  as=0.29  pd=2.58  ps=2.58
xtlr  tailr  eval   vss    vss    sky130_fd_pr__nfet_01v8     w=1     l=0.5   ad=0.29  as=0.29  pd=2.58  ps=2.58

* signal pair
xsp   p      gp     tails  vss    sky130_fd_pr__nfet_01v8     w=1.3   l=0.45  ad=0.377 as=0.377 pd=3.18  ps=3.18
xsn   q      gn     tails  vss    sky130_fd_pr__nfet_01v8     w=1.3   l=0.45  ad=0.377 as=0.377 pd=3.18  ps=3.18

* reference pair
xrfp  p      refp   tailr  vss    sky130_fd_pr__nfet_01v8     w=1.3   l=0.45  ad=0.377 as=0.377 pd=3.18  ps=3.18
xrfn  q      refn   tailr  vss    sky130_fd_pr__nfet_01v8     w=1.3   l=0.45  ad=0.377 as=0.377 pd=3.18  ps=3.18

* cross-coupled pair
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

* set rises when x falls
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

.ends ocola_los
