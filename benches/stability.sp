OCOLA step-response testbench
* ============================================================================
* stability.sp   Response to a 1 mV step at the pins
* ============================================================================

.include ../cells/ocola.spice
.include fixture.inc
.include tied.inc
.include los_tied.inc
.include stopped.inc
.include stability_plan.inc

* 2 mV open circuit gives 1 mV across the pins
vsp    sp  0  pwl(0 0 {t_step} 0 {t_step+20p} 1m)
vsn    sn  0  pwl(0 0 {t_step} 0 {t_step+20p} -1m)

.csparam t_stop={t_stop}

.control
save v(outp) v(outn)
tran 5p $&t_stop
write stability.raw v(outp) v(outn)
.endc

.end
