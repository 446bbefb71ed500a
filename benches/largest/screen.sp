OCOLA largest-draw bench, pre-trim offset of one draw
* ============================================================================
* screen.sp   Input offset at trim 32, output nulled
* ============================================================================

.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/ocola.spice
.include @ROOT@/benches/tied.inc
.include @ROOT@/benches/los_tied.inc
.include @ROOT@/benches/stopped.inc
.include @ROOT@/benches/model/fixture.inc

* output held at zero by the source
.param null_gain=30

* The bias's operating point needs gmin stepping from scratch, so every
* seed but the first starts from the first seed's rest.
.include nodeset.inc

.control
set num_threads=1
op
let offset = v(inp) - v(inn)
let residual = v(outp) - v(outn)
print offset residual
print all > operating.txt
.endc

.end
