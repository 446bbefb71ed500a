OCOLA gain chain bandwidth testbench
* ============================================================================
* chain.sp   Bandwidth of the drawn chain from the stage 1 gates
* ============================================================================
* Only the chain is a listed cell here, so the other blocks come from their
* schematics.

.include ../cells/ocola_term.spice
.include ../cells/ocola_dac.spice
.include ../cells/ocola_comp.spice
.include ../cells/ocola_bias.spice
.include ../cells/ocola_los.spice
.include ../cells/ocola.spice
.include fixture.inc
.include tied.inc
.include los_tied.inc
.include stopped.inc

vsp    sp  0  dc 0 ac 0.5
vsn    sn  0  dc 0 ac -0.5

.control
ac dec 100 1e6 3e10
let h = (v(outp) - v(outn)) / (v(xdut.gp) - v(xdut.gn))
let hdb = db(h)
meas ac gain_db find hdb at=1e6
let cut = gain_db - 3
meas ac f3db when hdb=cut fall=last
let bw_ghz = f3db/1e9
print gain_db bw_ghz
.endc

.end
