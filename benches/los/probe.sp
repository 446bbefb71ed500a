OCOLA LOS comparator transistor run
* ============================================================================
* probe.sp   Zero search, PRBS7 and threshold searches of ocola_los
* ============================================================================

.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/ocola.spice
.include @ROOT@/benches/fixture.inc
.include @ROOT@/benches/tied.inc
.include prbs.inc

* 25 MHz clock
vclk   clk   0  pulse(0 {vdd} 20n 100p 100p 19.9n 40n)

* sequencer, compiled into the run folder
abin   [clk los_comp] [dclk dcomp] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

aprobe [dclk dcomp]
+      [dlen dhold dls5 dls4 dls3 dls2 dls1 dls0 dpos dneg dlz5 dlz4 dlz3 dlz2 dlz1 dlz0
+       dlzb5 dlzb4 dlzb3 dlzb2 dlzb1 dlzb0 dsquare dprbs
+       da13 da12 da11 da10 da9 da8 da7 da6 da5 da4 da3 da2 da1 da0] probe
.model probe d_cosim simulation="ivlng" sim_args=["ocola_los_probe"]

about  [dlen dhold dls5 dls4 dls3 dls2 dls1 dls0 dpos dneg dlz5 dlz4 dlz3 dlz2 dlz1 dlz0
+       dlzb5 dlzb4 dlzb3 dlzb2 dlzb1 dlzb0 dsquare dprbs
+       da13 da12 da11 da10 da9 da8 da7 da6 da5 da4 da3 da2 da1 da0]
+      [los_en los_hold_n los_selz_n los_sel4_n los_sel3_n los_sel2_n los_sel1_n los_sel0_n
+       los_pos_n los_neg_n los_z5 los_z4 los_z3 los_z2 los_z1 los_z0
+       los_zb5 los_zb4 los_zb3 los_zb2 los_zb1 los_zb0 square prbs_on
+       a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* Plateau amplitude in 2 uV steps, V peak to peak at the pins. The source is
* open circuit, so twice that across the matched termination.
bamp   amp   0  v = 2e-6*(v(a0) + 2*v(a1) + 4*v(a2) + 8*v(a3) + 16*v(a4) + 32*v(a5)
+                  + 64*v(a6) + 128*v(a7) + 256*v(a8) + 512*v(a9) + 1024*v(a10)
+                  + 2048*v(a11) + 4096*v(a12) + 8192*v(a13))/{vdd}
bsrc   src   0  v = v(amp)*(v(square)/{vdd} - 0.5)*(1 - v(prbs_on)/{vdd})
+                  + @PRBS_VPP@*v(prbs)*v(prbs_on)/{vdd}
bsp    sp    0  v = v(src)
bsn    sn    0  v = -v(src)

.control
save v(clk) v(los_comp) v(inp) v(inn) v(xdut.mid2p) v(xdut.mid2n) @SAVE@
* the sequencer's A-devices would cut trtol from 7 to 1 for every node
set xtrtol=7
tran 400p @STOP@ 0 2n
write probe.raw v(clk) v(los_comp) v(inp) v(inn) v(xdut.mid2p) v(xdut.mid2n) @SAVE@
.endc

.end
