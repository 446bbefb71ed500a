OCOLA small-signal testbench
* ============================================================================
* ac.sp   Gain and peaking from the pins, bandwidth from the source
* ============================================================================

.include ../cells/ocola.spice
.include fixture.inc
.include tied.inc
.include los_tied.inc
.include stopped.inc

vsp    sp  0  dc 0 ac 0.5
vsn    sn  0  dc 0 ac -0.5

.control
ac dec 100 1e6 3e10
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let hs = (v(outp) - v(outn)) / (v(sp) - v(sn))
write ac.raw h hs
.endc

.end
