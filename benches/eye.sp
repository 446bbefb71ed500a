OCOLA eye testbench
* ============================================================================
* eye.sp   Eye for 20 mVpp PRBS7 through 50 ohm a side
* ============================================================================

.include ../cells/ocola.spice
.include fixture.inc
.include tied.inc
.include los_tied.inc
.include prbs7.inc

* 25 MHz clock, the LOS comparator deciding with its sign alternating as in
* data mode
vclk   clk       0  pulse(0 {vdd} 5n 100p 100p 19.9n 40n)
vlen   los_en    0  {vdd}
vlpos  los_pos_n 0  pulse(0 {vdd} 5.3n 100p 100p 39.9n 80n)
vlneg  los_neg_n 0  pulse({vdd} 0 5.3n 100p 100p 39.9n 80n)

* data starts after the operating point, so the coupling holds the mean level
vden   den 0  pwl(0 0 10p 1)
bsp    sp  0  v = 0.01*v(prbs)*v(den)
bsn    sn  0  v = -0.01*v(prbs)*v(den)

.control
save v(outp) v(outn)
tran 400p 230n
write eye.raw v(outp) v(outn)
.endc

.end
