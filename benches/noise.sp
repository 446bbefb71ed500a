OCOLA noise testbench
* ============================================================================
* noise.sp   Input noise with the clock stopped
* ============================================================================

.include ../cells/ocola.spice
.include fixture.inc
.include tied.inc
.include los_tied.inc
.include stopped.inc

* KLU gives wrong noise, so the sparse solver is selected
.options sparse

vsp    sp  0  dc 0 ac 1
vsn    sn  0  dc 0

.control
noise v(outp,outn) vsp dec 20 1e5 2e9
setplot noise1
write noise.raw onoise_spectrum inoise_spectrum
ac dec 20 1e5 2e9
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
write noise_gain.raw h
.endc

.end
