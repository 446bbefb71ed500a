OCOLA load impedance testbench
* ============================================================================
* load.sp   Active-inductor loads against their expression
* ============================================================================
* Each stage's load is copied beside the amplifier and held at the DC voltage
* of its stage output through a large inductor, so the copy carries the same
* current as the drawn load. Copy z drives 1 A of AC current into the output,
* and copy g drives it into the gate, which gives the conductance that feeds
* the gate at this code.

.include ../cells/ocola_chain.spice
.include ../cells/ocola.spice
.include fixture.inc
.include tied.inc
.include los_tied.inc
.include stopped.inc

vsp    sp  0  dc 0
vsn    sn  0  dc 0

* ----------------------------------------------------------------------------
* Load copies
* ----------------------------------------------------------------------------

bh1    h1  0  v = v(xdut.injp)
bh2    h2  0  v = v(xdut.mid2p)
bh3    h3  0  v = v(xdut.xchain.mid3p)
bh4    h4  0  v = v(outp)

lz1    h1  z1  1k
lz2    h2  z2  1k
lz3    h3  z3  1k
lz4    h4  z4  1k
lg1    h1  g1  1k
lg2    h2  g2  1k
lg3    h3  g3  1k
lg4    h4  g4  1k

xz1    z1  peak0 peak1 vdd vss ocola_load1
xz2    z2  peak0 peak1 vdd vss ocola_load2
xz3    z3  peak0 peak1 vdd vss ocola_load3
xz4    z4  peak0 peak1 vdd vss ocola_load4
xg1    g1  peak0 peak1 vdd vss ocola_load1
xg2    g2  peak0 peak1 vdd vss ocola_load2
xg3    g3  peak0 peak1 vdd vss ocola_load3
xg4    g4  peak0 peak1 vdd vss ocola_load4

iz1    0   z1  dc 0 ac 1
iz2    0   z2  dc 0 ac 1
iz3    0   z3  dc 0 ac 1
iz4    0   z4  dc 0 ac 1
ig1    0   xg1.xl.gate  dc 0 ac 1
ig2    0   xg2.xl.gate  dc 0 ac 1
ig3    0   xg3.xl.gate  dc 0 ac 1
ig4    0   xg4.xl.gate  dc 0 ac 1

.control

ac dec 50 1e6 20e9

* operating point of each copy, with the overlap and junction capacitances
* that the charge model's own terms leave out
foreach k 1 2 3 4
  let gm{$k}  = @m.xz{$k}.xl.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gmb{$k} = @m.xz{$k}.xl.xm1.msky130_fd_pr__nfet_01v8_lvt[gmbs]
  let ovs{$k} = @m.xz{$k}.xl.xm1.msky130_fd_pr__nfet_01v8_lvt[cgso]
  let ovd{$k} = @m.xz{$k}.xl.xm1.msky130_fd_pr__nfet_01v8_lvt[cgdo]
  let cgs{$k} = ovs{$k} - @m.xz{$k}.xl.xm1.msky130_fd_pr__nfet_01v8_lvt[cgs]
  let csg{$k} = ovs{$k} - @m.xz{$k}.xl.xm1.msky130_fd_pr__nfet_01v8_lvt[csg]
  let css{$k} = ovs{$k} + @m.xz{$k}.xl.xm1.msky130_fd_pr__nfet_01v8_lvt[css] + @m.xz{$k}.xl.xm1.msky130_fd_pr__nfet_01v8_lvt[capbs]
  let cgg{$k} = ovs{$k} + ovd{$k} + @m.xz{$k}.xl.xm1.msky130_fd_pr__nfet_01v8_lvt[cgg]
end

let w = 2*pi*frequency
let s = j(w)
let inductive = 0

* L from the slope of Im(Z) between 10 and 20 MHz, Q at its peak over the sweep
foreach k 1 2 3 4
  let gate = 1/v(xg{$k}.xl.gate)
  let g = real(gate[0])
  let y = gm{$k} + gmb{$k} + s*css{$k} - (gm{$k} + s*csg{$k})*s*cgs{$k}/(g + s*cgg{$k})
  let zexp = 1/y
  let zim = imag(v(z{$k}))
  let zimexp = imag(zexp)
  meas ac ima find zim at=10e6
  meas ac imb find zim at=20e6
  meas ac ima_exp find zimexp at=10e6
  meas ac imb_exp find zimexp at=20e6
  let l_nh = 1e9*(imb - ima)/(2*pi*10e6)
  let l_exp_nh = 1e9*(imb_exp - ima_exp)/(2*pi*10e6)
  let gmr = gm{$k}/g
  echo "load{$k}_gm_rf = $&gmr"
  echo "load{$k}_l_nh = $&l_nh"
  echo "load{$k}_l_exp_nh = $&l_exp_nh"
  if l_exp_nh > 0
    let inductive = inductive + 1
    let q = zim/real(v(z{$k}))
    let qexp = zimexp/real(zexp)
    meas ac qpk max q
    meas ac qpk_exp max qexp
    let lerr = 100*(l_nh - l_exp_nh)/l_exp_nh
    let qerr = 100*(qpk - qpk_exp)/qpk_exp
    echo "load{$k}_q = $&qpk"
    echo "load{$k}_q_exp = $&qpk_exp"
    echo "load{$k}_l_error_pct = $&lerr"
    echo "load{$k}_q_error_pct = $&qerr"
    echo "l_error_pct = $&lerr"
    echo "q_error_pct = $&qerr"
  end
end
echo "inductive = $&inductive"
.endc

.end
