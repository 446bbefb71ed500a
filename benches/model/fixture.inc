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
+      d0 d1 d2 d3 d4 d5 half comp vdd vss ocola

vpeak0 peak0 0 {vdd*(code-2*floor(code/2))}
vpeak1 peak1 0 {vdd*floor(code/2)}
