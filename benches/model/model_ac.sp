OCOLA model bench, small-signal response of the model
* ============================================================================
* model_ac.sp   Gain against frequency of the fitted model
* ============================================================================

.include model.inc

vref   ref  0  @VCM@
vsp    sp   ref dc 0 ac 0.5
vsn    sn   ref dc 0 ac -0.5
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
ac dec 40 1e6 2e10
let h = (v(outp) - v(outn)) / (v(sp) - v(sn))
write model_ac.raw h
.endc

.end
