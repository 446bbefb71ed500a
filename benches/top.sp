OCOLA whole-circuit testbench
* ============================================================================
* top.sp   Ramps, calibration with data, PRBS7 data
* ============================================================================

.include ../cells/ocola.spice
.include fixture.inc
.include top_plan.inc
.include logic.inc
.include prbs7.inc

* 25 MHz clock, first rising edge resets the logic
vclk   clk  0  pulse(0 {vdd} 10n 100p 100p {t_clk/2-100p} {t_clk})
vrst   rst_n 0 pwl(0 0 {t_rst} 0 {t_rst+100p} {vdd})

* ramp and data enable
vramp  ramp 0 pwl(0 0 {t_pre} 0 {t_pre_up} {-ramp_pre} {t_pre_down} {ramp_pre} {t_pre_end} {-ramp_pre} {t_rst} 0
+                 {t_post} 0 {t_post_up} {-ramp_post} {t_post_down} {ramp_post} {t_post_end} {-ramp_post} {t_data} 0)
vden   den  0 pwl(0 0 {t_rst} 0 {t_rst+100p} 1 {t_post} 1 {t_post+100p} 0 {t_data} 0 {t_data+100p} 1)

bsp    sp  0  v = 0.5*(v(ramp) + data_amp*v(den)*v(prbs))
bsn    sn  0  v = -0.5*(v(ramp) + data_amp*v(den)*v(prbs))

.csparam t_stop={t_stop}
.csparam t_quiet={t_data+data_settle}

.control
save v(outp) v(outn) v(inp) v(inn) v(clk) v(adone) v(alimit) v(short) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(comp) i(vdd)
tran 400p $&t_stop
meas tran idd_avg avg i(vdd) from=$&t_quiet to=$&t_stop
let idd_ma = -idd_avg*1000
print idd_ma
write top.raw v(outp) v(outn) v(inp) v(inn) v(clk) v(adone) v(alimit) v(short) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(comp)
.endc

.end
