OCOLA LOS comparator coupling and zero step
* ============================================================================
* coupling.sp   High-pass corner, load and zero DAC of ocola_los
* ============================================================================

.include @HEADER@
.include @NETLIST@

.param zcode = 32
.param vcm2  = @VCM@

vdd    vdd  0  {vdd}
vss    vss  0  0
iref   vdd  ibias  50u
xbias  ibias nb pb nbd vcm vdd vss ocola_bias

* stage 2's outputs at their operating point
vinp   inp  0  dc {vcm2} ac 0.5
vinn   inn  0  dc {vcm2} ac -0.5

* data mode, clock stopped, tap 0
vclk   clk       0  0
vlen   los_en    0  0
vlhold los_hold_n 0 {vdd}
vlselz los_selz_n 0 {vdd}
vlsel0 los_sel0_n 0 0
vlsel1 los_sel1_n 0 {vdd}
vlsel2 los_sel2_n 0 {vdd}
vlsel3 los_sel3_n 0 {vdd}
vlsel4 los_sel4_n 0 {vdd}
vlpos  los_pos_n 0  0
vlneg  los_neg_n 0  {vdd}

* zero code from zcode
.func zbit(k) {floor(zcode/pwr(2,k)) - 2*floor(zcode/pwr(2,k+1))}
vlz0   los_z0  0  {vdd*zbit(0)}
vlz1   los_z1  0  {vdd*zbit(1)}
vlz2   los_z2  0  {vdd*zbit(2)}
vlz3   los_z3  0  {vdd*zbit(3)}
vlz4   los_z4  0  {vdd*zbit(4)}
vlz5   los_z5  0  {vdd*zbit(5)}
vlzb0  los_zb0 0  {vdd*(1-zbit(0))}
vlzb1  los_zb1 0  {vdd*(1-zbit(1))}
vlzb2  los_zb2 0  {vdd*(1-zbit(2))}
vlzb3  los_zb3 0  {vdd*(1-zbit(3))}
vlzb4  los_zb4 0  {vdd*(1-zbit(4))}
vlzb5  los_zb5 0  {vdd*(1-zbit(5))}

xlos   inp inn clk los_en los_hold_n
+      los_selz_n los_sel0_n los_sel1_n los_sel2_n los_sel3_n los_sel4_n los_pos_n los_neg_n
+      los_z0 los_z1 los_z2 los_z3 los_z4 los_z5 los_zb0 los_zb1 los_zb2 los_zb3 los_zb4 los_zb5
+      nbd dout vdd vss ocola_los

.control
op
let zero = @ZP@ - @ZN@
echo "zero32 = $&zero"
alterparam zcode = 33
reset
op
let zero = @ZP@ - @ZN@
echo "zero33 = $&zero"
alterparam zcode = 0
reset
op
let zero = @ZP@ - @ZN@
echo "zero0 = $&zero"
alterparam zcode = 63
reset
op
let zero = @ZP@ - @ZN@
echo "zero63 = $&zero"
alterparam zcode = 32
reset
ac dec 20 1e-3 3e9
let u = (@UP@ - @UN@) / (v(inp) - v(inn))
let y = -i(vinp) / v(inp)
write coupling.raw u y
.endc

.end
