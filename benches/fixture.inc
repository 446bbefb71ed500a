* ============================================================================
* fixture.inc   Supplies, 50 ohm source, coupling and output loads
* ============================================================================
* The deck drives the open-circuit source voltages sp and sn.

.param code=2

vdd    vdd  0  {vdd}
vss    vss  0  0
iref   vdd  ibias  50u

* source, 50 ohm per side, coupled off chip
rsp    sp   spr  50
rsn    sn   snr  50
ccp    spr  inp  100n
ccn    snr  inn  100n

xdut   inp inn outp outn ibias clk peak0 peak1 short comp_en
+      d0 d1 d2 d3 d4 d5 half comp
+      los_en los_hold_n los_selz_n los_sel0_n los_sel1_n los_sel2_n los_sel3_n los_sel4_n
+      los_pos_n los_neg_n los_z0 los_z1 los_z2 los_z3 los_z4 los_z5
+      los_zb0 los_zb1 los_zb2 los_zb3 los_zb4 los_zb5 los_comp vdd vss ocola

* next stage, 50 fF each side
clp    outp 0  50f
cln    outn 0  50f

* peaking code
vpeak0 peak0 0 {vdd*(code-2*floor(code/2))}
vpeak1 peak1 0 {vdd*floor(code/2)}

* The comparator's SR latch holds no state while its clock is gated, and an
* operating point of the symmetric latch lands on its metastable balance.
* Its decay then stalls the transient, so each comparator's latch starts low.
.nodeset v(xdut.xcomp.state)=0 v(xdut.xcomp.stateb)={vdd}
.nodeset v(xdut.xlos.state)=0 v(xdut.xlos.stateb)={vdd}
