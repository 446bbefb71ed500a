OCOLA model bench, PRBS15 eye of the model
* ============================================================================
* model_eye.sp   Eye for 20 mVpp PRBS15 through 50 ohm a side
* ============================================================================

.include model.inc
.include prbs15.inc

vref   ref  0  @VCM@
bsp    sp   ref v = 0.01*v(prbs)
bsn    sn   ref v = -0.01*v(prbs)
rsp    sp   inp 50
rsn    sn   inn 50

* data mode, trim 32
vlow   low  0  0
vcode  code 0  32
vhalf  half 0  0
nmodel inp inn outp outn comp low low dac low residual ocola

.control
pre_osdi ocola_model.osdi
set num_threads=1
save v(outp) v(outn)
tran 40p @STOP@ 0 40p
write model_eye.raw v(outp) v(outn)
.endc

.end
