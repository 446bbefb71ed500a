OCOLA load impedance testbench
* ============================================================================
* load.sp   Active-inductor load impedance, fitted L and Q
* ============================================================================
* The chain is biased as in use. Each stage's load is copied beside it and
* biased by the same current, then driven with 1 A of AC current, so the node
* voltage of the copy is the load impedance. The copies repeat the load sizes
* of the chain cell and must be kept in step with it.

.param code=2
.include ../cells/ocola_chain.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

vdd   vdd   0     {vdd}
vpk1  peak1 0     {vdd*floor(code/2)}
vpk0  peak0 0     {vdd*(code-2*floor(code/2))}

inb   vdd   nb    20u
xnb   nb    nb    0     0     sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
ipb   pb    0     10u
xpb   pb    pb    vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Chain at its operating point
* ----------------------------------------------------------------------------
* The stage 1 gates sit at the stage 1 output common mode, as vcm does.

rcmp  injp  cm    100k
rcmn  injn  cm    100k
ccm   cm    0     1u
idacp injp  0     79u
idacn injn  0     79u
xdut  cm    cm    outp  outn  injp  injn  nb  pb  peak0 peak1 vdd 0 ocola_chain
clp   outp  0     50f
cln   outn  0     50f

* ----------------------------------------------------------------------------
* Load copies
* ----------------------------------------------------------------------------

xz1   z1    peak0 peak1 vdd 0 ocola_load nf=24 l=0.5 rw=2.85 rl=0.5  rm=3 sw=4
xz2   z2    peak0 peak1 vdd 0 ocola_load nf=6  l=0.5 rw=0.69 rl=0.95 rm=1 sw=0.5
xz3   z3    peak0 peak1 vdd 0 ocola_load nf=6  l=0.5 rw=0.69 rl=0.95 rm=1 sw=0.5
xz4   z4    peak0 peak1 vdd 0 ocola_load nf=10 l=0.5 rw=2.85 rl=0.8  rm=1 sw=2
iz1   z1    0     500u
iz2   z2    0     150u
iz3   z3    0     150u
iz4   z4    0     250u
iac1  0     z1    dc 0 ac 1
iac2  0     z2    dc 0 ac 1
iac3  0     z3    dc 0 ac 1
iac4  0     z4    dc 0 ac 1

* Rf at temperature
vr1   r1    0     0.1
vr2   r2    0     0.1
vr3   r3    0     0.1
vr4   r4    0     0.1
xr1   r1    0     0     sky130_fd_pr__res_high_po w=2.85 l=0.5  m=3
xr2   r2    0     0     sky130_fd_pr__res_high_po w=0.69 l=0.95 m=1
xr3   r3    0     0     sky130_fd_pr__res_high_po w=0.69 l=0.95 m=1
xr4   r4    0     0     sky130_fd_pr__res_high_po w=2.85 l=0.8  m=1

.control
set num_threads=1
op

* operating point of the loads in the chain
let gm1_1 = @m.xdut.xs1.xlp.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xs1.xlp.xm1.msky130_fd_pr__nfet_01v8_lvt[gmbs]
let gm1_2 = @m.xdut.xs2.xlp.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xs2.xlp.xm1.msky130_fd_pr__nfet_01v8_lvt[gmbs]
let gm1_3 = @m.xdut.xs3.xlp.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xs3.xlp.xm1.msky130_fd_pr__nfet_01v8_lvt[gmbs]
let gm1_4 = @m.xdut.xs4.xlp.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xs4.xlp.xm1.msky130_fd_pr__nfet_01v8_lvt[gmbs]
let cgs_1 = abs(@m.xdut.xs1.xlp.xm1.msky130_fd_pr__nfet_01v8_lvt[cgs])
let cgs_2 = abs(@m.xdut.xs2.xlp.xm1.msky130_fd_pr__nfet_01v8_lvt[cgs])
let cgs_3 = abs(@m.xdut.xs3.xlp.xm1.msky130_fd_pr__nfet_01v8_lvt[cgs])
let cgs_4 = abs(@m.xdut.xs4.xlp.xm1.msky130_fd_pr__nfet_01v8_lvt[cgs])
let id_1 = @m.xdut.xs1.xlp.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let id_2 = @m.xdut.xs2.xlp.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let id_3 = @m.xdut.xs3.xlp.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let id_4 = @m.xdut.xs4.xlp.xm1.msky130_fd_pr__nfet_01v8_lvt[id]

* gm2 is 1/Rf plus the conductance of the shunts that the code turns on
let gm2_1 = abs(i(vr1))/0.1 + @m.xdut.xs1.xlp.xp0.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xs1.xlp.xp1.msky130_fd_pr__pfet_01v8[gds]
let gm2_2 = abs(i(vr2))/0.1 + @m.xdut.xs2.xlp.xp0.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xs2.xlp.xp1.msky130_fd_pr__pfet_01v8[gds]
let gm2_3 = abs(i(vr3))/0.1 + @m.xdut.xs3.xlp.xp0.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xs3.xlp.xp1.msky130_fd_pr__pfet_01v8[gds]
let gm2_4 = abs(i(vr4))/0.1 + @m.xdut.xs4.xlp.xp0.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xs4.xlp.xp1.msky130_fd_pr__pfet_01v8[gds]

* L from the operating point
let lcalc1 = 1e9*cgs_1/(gm1_1*gm2_1)
let lmodel1 = 1e9*cgs_1*(1/gm2_1 - 1/gm1_1)/gm1_1
set lcalc1 = "$&lcalc1"
set lmodel1 = "$&lmodel1"
let lcalc2 = 1e9*cgs_2/(gm1_2*gm2_2)
let lmodel2 = 1e9*cgs_2*(1/gm2_2 - 1/gm1_2)/gm1_2
set lcalc2 = "$&lcalc2"
set lmodel2 = "$&lmodel2"
let lcalc3 = 1e9*cgs_3/(gm1_3*gm2_3)
let lmodel3 = 1e9*cgs_3*(1/gm2_3 - 1/gm1_3)/gm1_3
set lcalc3 = "$&lcalc3"
set lmodel3 = "$&lmodel3"
let lcalc4 = 1e9*cgs_4/(gm1_4*gm2_4)
let lmodel4 = 1e9*cgs_4*(1/gm2_4 - 1/gm1_4)/gm1_4
set lcalc4 = "$&lcalc4"
set lmodel4 = "$&lmodel4"

* copies take the chain's load currents
alter iz1 dc = id_1
alter iz2 dc = id_2
alter iz3 dc = id_3
alter iz4 dc = id_4

ac dec 50 1e6 20e9

* slope of Im(Z) at 10 and 20 MHz, peak Q over the sweep
let zim1 = imag(v(z1))
let qz1 = imag(v(z1))/real(v(z1))
meas ac ima1 find zim1 at=10e6
meas ac imb1 find zim1 at=20e6
meas ac qpk1 max qz1
let lnh1 = 1e9*(imb1 - ima1)/(2*pi*10e6)
let lerr1 = 100*(lnh1 - $lcalc1)/$lcalc1
echo "load1_l_nh = $&lnh1"
echo "load1_l_calc_nh = $lcalc1"
echo "load1_l_model_nh = $lmodel1"
echo "load1_q = $&qpk1"
echo "load1_l_error_pct = $&lerr1"

let zim2 = imag(v(z2))
let qz2 = imag(v(z2))/real(v(z2))
meas ac ima2 find zim2 at=10e6
meas ac imb2 find zim2 at=20e6
meas ac qpk2 max qz2
let lnh2 = 1e9*(imb2 - ima2)/(2*pi*10e6)
let lerr2 = 100*(lnh2 - $lcalc2)/$lcalc2
echo "load2_l_nh = $&lnh2"
echo "load2_l_calc_nh = $lcalc2"
echo "load2_l_model_nh = $lmodel2"
echo "load2_q = $&qpk2"
echo "load2_l_error_pct = $&lerr2"

let zim3 = imag(v(z3))
let qz3 = imag(v(z3))/real(v(z3))
meas ac ima3 find zim3 at=10e6
meas ac imb3 find zim3 at=20e6
meas ac qpk3 max qz3
let lnh3 = 1e9*(imb3 - ima3)/(2*pi*10e6)
let lerr3 = 100*(lnh3 - $lcalc3)/$lcalc3
echo "load3_l_nh = $&lnh3"
echo "load3_l_calc_nh = $lcalc3"
echo "load3_l_model_nh = $lmodel3"
echo "load3_q = $&qpk3"
echo "load3_l_error_pct = $&lerr3"

let zim4 = imag(v(z4))
let qz4 = imag(v(z4))/real(v(z4))
meas ac ima4 find zim4 at=10e6
meas ac imb4 find zim4 at=20e6
meas ac qpk4 max qz4
let lnh4 = 1e9*(imb4 - ima4)/(2*pi*10e6)
let lerr4 = 100*(lnh4 - $lcalc4)/$lcalc4
echo "load4_l_nh = $&lnh4"
echo "load4_l_calc_nh = $lcalc4"
echo "load4_l_model_nh = $lmodel4"
echo "load4_q = $&qpk4"
echo "load4_l_error_pct = $&lerr4"
.endc
.end
