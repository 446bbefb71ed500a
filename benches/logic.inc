* ============================================================================
* logic.inc   Calibration logic in Icarus, joined by bridges
* ============================================================================

* The deck drives clk and rst_n.

abin   [clk rst_n comp los_comp los_level1 los_level0]
+      [dclk drst dcomp dlos_comp dlevel1 dlevel0] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

acal   [dclk drst dcomp dlos_comp dlevel1 dlevel0]
+      [dshort dcomp_en dhalf ddone dlimit dt5 dt4 dt3 dt2 dt1 dt0
+       dlos dlos_en dlos_hold dls5 dls4 dls3 dls2 dls1 dls0 dlos_pos dlos_neg
+       dlz5 dlz4 dlz3 dlz2 dlz1 dlz0 dlzb5 dlzb4 dlzb3 dlzb2 dlzb1 dlzb0] ocola_cal
.model ocola_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/ocola_cal"]

about  [dshort dcomp_en dhalf ddone dlimit dt5 dt4 dt3 dt2 dt1 dt0
+       dlos dlos_en dlos_hold dls5 dls4 dls3 dls2 dls1 dls0 dlos_pos dlos_neg
+       dlz5 dlz4 dlz3 dlz2 dlz1 dlz0 dlzb5 dlzb4 dlzb3 dlzb2 dlzb1 dlzb0]
+      [short comp_en half adone alimit d5 d4 d3 d2 d1 d0
+       alos los_en los_hold_n los_selz_n los_sel4_n los_sel3_n los_sel2_n los_sel1_n los_sel0_n
+       los_pos_n los_neg_n los_z5 los_z4 los_z3 los_z2 los_z1 los_z0
+       los_zb5 los_zb4 los_zb3 los_zb2 los_zb1 los_zb0] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
