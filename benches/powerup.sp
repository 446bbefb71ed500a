OCOLA power-up testbench
* ============================================================================
* powerup.sp   Calibration after power-up, coupling empty
* ============================================================================

.include ../cells/ocola.spice
.include fixture.inc
.include powerup_plan.inc
.include logic.inc

* The coupling capacitors start empty, with the driver's common mode at 0 V.
.ic v(inp)=0 v(inn)=0

* A reset pulse at 1 ns clears the logic. The clock stops outside the
* calibration to keep the run short, which the logic allows in reset and
* once cal_done is high.
vrst   rst_n 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 {t_rst} 0 {t_rst+100p} {vdd})

* LOS threshold code 0
vlev1  los_level1 0 0
vlev0  los_level0 0 0
vclkr  clkr  0 pulse(0 {vdd} {t_clk_on} 100p 100p {t_clk/2-100p} {t_clk})
vclkw  clkw  0 pwl(0 0 {t_clk_on-10n} 0 {t_clk_on-9n} 1 {t_clk_off} 1 {t_clk_off+1n} 0)
bclk   clk   0 v = v(clkr)*v(clkw)

* quiet calibration, then a ramp up and down
vramp  ramp 0 pwl(0 0 {t_post} 0 {t_post_up} {-ramp_post} {t_post_down} {ramp_post} {t_post_end} {-ramp_post} {t_stop} 0)

bsp    sp  0  v = 0.5*v(ramp)
bsn    sn  0  v = -0.5*v(ramp)

.csparam t_stop={t_stop}

.control
save v(outp) v(outn) v(inp) v(inn) v(clk) v(adone) v(alimit) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.vcm)
* the logic's A-devices would cut trtol from 7 to 1 for every node
set xtrtol=7
tran 1n $&t_stop 0 2u
write powerup.raw v(outp) v(outn) v(inp) v(inn) v(clk) v(adone) v(alimit) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.vcm)
.endc

.end
