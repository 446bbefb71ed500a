OCOLA model bench, calibration of every offset draw
* ============================================================================
* model_cal.sp   Offset draws calibrated by the real logic
* ============================================================================

.include model.inc
.include draws.inc

* source at rest, 50 ohm a side
vref   ref  0  @VCM@
rsp    ref  inp 50
rsn    ref  inn 50

nmodel inp inn outp outn comp offset comp_offset dac short residual ocola
bcode  code 0  v = (v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5)) / @VDD@

* 25 MHz clock with 100 ps edges
vclk   clk  0  pulse(0 @VDD@ 20n 100p 100p 19.9n 40n)

* comparator: evaluates on the falling clock edge while comp_en is high
* The model has no LOS comparator, so its decision and code are held low and
* the LOS search runs its cycles to the top code.
vlos   lostie 0  0
abin   [clk rst_n comp lostie lostie lostie] [dclk drst dlevel dlos_comp dlevel1 dlevel0] bridge_in
.model bridge_in adc_bridge(in_low=@HALF@ in_high=@HALF@ rise_delay=10p fall_delay=10p)
aclkb  dclk dclkb inverter
.model inverter d_inverter(rise_delay=10p fall_delay=10p)
agate  [dclkb dcomp_en] dstrobe gate
.model gate d_and(rise_delay=10p fall_delay=10p)
alatch dlevel dstrobe null null dcomp null latch
.model latch d_dff(clk_delay=100p set_delay=10p reset_delay=10p)

* calibration logic, compiled into the run folder. The path is relative,
* because ngspice lowers the case of a model's string parameters.
acal   [dclk drst dcomp dlos_comp dlevel1 dlevel0]
+      [dshort dcomp_en dhalf ddone dlimit dt5 dt4 dt3 dt2 dt1 dt0
+       dlos dlos_en dlos_hold dls5 dls4 dls3 dls2 dls1 dls0 dlos_pos dlos_neg
+       dlz5 dlz4 dlz3 dlz2 dlz1 dlz0 dlzb5 dlzb4 dlzb3 dlzb2 dlzb1 dlzb0] ocola_cal
.model ocola_cal d_cosim simulation="ivlng" sim_args=["ocola_cal"]

about  [dshort dhalf ddone dlimit dt5 dt4 dt3 dt2 dt1 dt0]
+      [short half done limit d5 d4 d3 d2 d1 d0] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=@VDD@ out_undef=@HALF@ t_rise=100p t_fall=100p)

.control
pre_osdi ocola_model.osdi
set num_threads=1
save v(residual) v(done) v(limit) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
* the logic's A-devices would cut trtol from 7 to 1 for every node
set xtrtol=7
tran 5n @STOP@ 0 5n
write model_cal.raw v(residual) v(done) v(limit) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc

.end
