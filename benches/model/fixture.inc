* ============================================================================
* fixture.inc   Supplies and DC-coupled source of the block runs
* ============================================================================

.param code=2

vdd    vdd  0  {vdd}
vss    vss  0  0
iref   vdd  ibias  50u

* The source is DC coupled, so that the sweep reaches the gates. Its common
* mode follows the pins, so the termination carries no common-mode current.
* A deck that sets null_gain drives the source against the output, so that
* one operating point finds the input offset.
.param null_gain=0
bcm    cm   0   v = (v(inp) + v(inn)) / 2
enull  null cm  outn outp {null_gain}
vsp    sp   null dc 0 ac 0.5
esn    sn   cm  sp cm -1
rsp    sp   inp 50
rsn    sn   inn 50

xdut   inp inn outp outn ibias clk peak0 peak1 short comp_en
+      d0 d1 d2 d3 d4 d5 half comp
+      los_en los_hold_n los_selz_n los_sel0_n los_sel1_n los_sel2_n los_sel3_n los_sel4_n
+      los_pos_n los_neg_n los_z0 los_z1 los_z2 los_z3 los_z4 los_z5
+      los_zb0 los_zb1 los_zb2 los_zb3 los_zb4 los_zb5 los_comp vdd vss ocola

vpeak0 peak0 0 {vdd*(code-2*floor(code/2))}
vpeak1 peak1 0 {vdd*floor(code/2)}
