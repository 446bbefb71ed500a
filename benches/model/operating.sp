OCOLA model bench, operating point of the whole circuit
* ============================================================================
* operating.sp   Node voltages at rest, to start the sweeps near them
* ============================================================================

.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/ocola.spice
.include @ROOT@/benches/tied.inc
.include @ROOT@/benches/los_tied.inc
.include @ROOT@/benches/stopped.inc
.include @ROOT@/benches/model/fixture.inc

.control
set num_threads=1
op
print all > operating.txt
.endc

.end
