* ============================================================================
* logic.inc   Calibration logic in Icarus, joined by bridges
* ============================================================================

* The deck drives clk and rst_n.

abin   [clk rst_n comp] [dclk drst dcomp] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

acal   [dclk drst dcomp] [dshort dcomp_en dhalf ddone dlimit dt5 dt4 dt3 dt2 dt1 dt0] ocola_cal
.model ocola_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/ocola_cal"]

about  [dshort dcomp_en dhalf ddone dlimit dt5 dt4 dt3 dt2 dt1 dt0]
+      [short comp_en half adone alimit d5 d4 d3 d2 d1 d0] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
