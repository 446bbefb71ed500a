OCOLA small-signal testbench
* ============================================================================
* ac.sp   Gain, bandwidth and peaking from the pins
* ============================================================================

.include ../cells/ocola.spice
.include fixture.inc
.include tied.inc

vsp    sp  0  dc 0 ac 0.5
vsn    sn  0  dc 0 ac -0.5

.control
ac dec 100 1e6 3e10
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
write ac.raw h
.endc

.end
