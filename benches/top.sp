OCOLA whole-circuit testbench
* ============================================================================
* top.sp   Ramps, calibration, PRBS7 data
* ============================================================================

.include ../cells/ocola.spice
.include fixture.inc
.include top_plan.inc
.include logic.inc
.include prbs7.inc

* Data on the source during calibration, open-circuit peak to peak. The
* mismatch samples calibrate quiet, and nominal runs at 2.0 Vpp show the
* isolation of the series switches.
.param cal_amp = 0

* The PRBS starts whole periods before t_data when data runs through the
* calibration, so the data window sees the same bits either way. A quiet
* PWL source before its delay puts no breakpoints in the run.
.param t_prbs     = {127*800p}
.param prbs_delay = {cal_amp > 0 ? t_data - t_prbs*(floor((t_data - t_rst)/t_prbs) + 1) : t_data}

* Alignment of the clock against the data, in unit intervals. The clock is
* locked to the data at 50 bits a cycle, so each shift puts other bits of
* the PRBS7 under the comparator's votes.
.param cal_shift = 0

* 25 MHz clock, stopped before the logic leaves reset
vclk   clk   0 pulse(0 {vdd} {t_clk_on + cal_shift*800p} 100p 100p {t_clk/2-100p} {t_clk})
vrst   rst_n 0 pwl(0 0 {t_rst} 0 {t_rst+100p} {vdd})

* LOS threshold code 0
vlev1  los_level1 0 0
vlev0  los_level0 0 0

* ramps and data windows
vramp  ramp  0 pwl(0 0 {t_pre} 0 {t_pre_up} {-ramp_pre} {t_pre_down} {ramp_pre} {t_pre_end} {-ramp_pre} {t_rst} 0
+                  {t_post} 0 {t_post_up} {-ramp_post} {t_post_down} {ramp_post} {t_post_end} {-ramp_post} {t_data} 0)
vcalw  calw  0 pwl(0 0 {t_rst} 0 {t_rst+100p} 1 {t_post} 1 {t_post+100p} 0)
vdataw dataw 0 pwl(0 0 {t_data} 0 {t_data+100p} 1)

bsp    sp  0  v = 0.5*(v(ramp) + (cal_amp*v(calw) + data_amp*v(dataw))*v(prbs))
bsn    sn  0  v = -0.5*(v(ramp) + (cal_amp*v(calw) + data_amp*v(dataw))*v(prbs))

.csparam t_stop={t_stop}
.csparam t_quiet={t_data+data_settle}

* The clock's and the data's edges set every step that matters, so the step
* limit is 2 ns. At tt it gave the offsets, trim and eye of a 400 ps limit.

.control
save v(outp) v(outn) v(inp) v(inn) v(clk) v(adone) v(alimit) v(short) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(comp) i(vdd)
* the logic's A-devices would cut trtol from 7 to 1 for every node
set xtrtol=7
tran 400p $&t_stop 0 2n
meas tran idd_avg avg i(vdd) from=$&t_quiet to=$&t_stop
let idd_ma = -idd_avg*1000
print idd_ma
write top.raw v(outp) v(outn) v(inp) v(inn) v(clk) v(adone) v(alimit) v(short) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(comp)
.endc

.end
