* eye.sp   OCOLA eye, 20 mVpp PRBS7 through 50 ohm per side

.include ../cells/ocola.spice
.include fixture.inc
.include tied.inc
.include prbs7.inc

bsp    sp  0  v = 0.01*v(prbs)
bsn    sn  0  v = -0.01*v(prbs)

.control
save v(outp) v(outn)
tran 2p 230n
write eye.raw v(outp) v(outn)
.endc

.end
