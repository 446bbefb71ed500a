* cell, extracted by Magic
.subckt cell a b g tail vdd vss
Cw0 a b 2.5e-15
Cw1 a vss 1.1e-15
X0 a g tail vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.5
X1 tail g a vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.5
X2 a g tail vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=0.5
X3 b g tail vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X4 b g tail vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=5 l=0.5
X5 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0 ps=0 w=0.5 l=4
X6 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0 ps=0 w=0.5 l=4
X7 a b vdd vdd sky130_fd_pr__pfet_01v8 ad=1.0054k pd=2 as=1 ps=2 w=1 l=0.15
X8 vdd a vss sky130_fd_pr__res_high_po_0p69 l=16
.ends
