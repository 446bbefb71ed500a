OCOLA eye testbench
* ============================================================================
* eye.sp   Eye for 20 mVpp PRBS7 through 50 ohm a side
* ============================================================================

.include ../cells/ocola.spice
.include fixture.inc
.include tied.inc
.include prbs7.inc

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
