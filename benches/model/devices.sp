OCOLA model bench, operating point of every matched device
* ============================================================================
* devices.sp   Device gm for the offset sum, schematic
* ============================================================================

* Instance parameters of an extracted netlist carry no schematic names, so
* this run takes the schematic of every block. Capacitance-only extraction
* leaves the DC operating point unchanged.

.include @HEADER@
.include @ROOT@/cells/ocola_term.spice
.include @ROOT@/cells/ocola_chain.spice
.include @ROOT@/cells/ocola_dac.spice
.include @ROOT@/cells/ocola_comp.spice
.include @ROOT@/cells/ocola_bias.spice
.include @ROOT@/cells/ocola_los.spice
.include @ROOT@/cells/ocola.spice
.include @ROOT@/benches/tied.inc
.include @ROOT@/benches/los_tied.inc
.include @ROOT@/benches/stopped.inc
.include @ROOT@/benches/model/fixture.inc

* A second comparator, both inputs on one node, evaluates from 5 ns
vcen2  en2  0  {vdd}
vclk2  clk2 0  pulse({vdd} 0 5n 100p 100p 50n 100n)
xcmp   outp outp clk2 en2 dout2 vdd vss ocola_comp

.control
set num_threads=1
op
@PRINT@
save v(xcmp.x) @m.xcmp.xin1.msky130_fd_pr__nfet_01v8_lvt[gm]
+ @m.xcmp.xln1.msky130_fd_pr__nfet_01v8[gm] @m.xcmp.xlp1.msky130_fd_pr__pfet_01v8[gm]
tran 5p 15n
write comparator.raw v(xcmp.x) @m.xcmp.xin1.msky130_fd_pr__nfet_01v8_lvt[gm]
+ @m.xcmp.xln1.msky130_fd_pr__nfet_01v8[gm] @m.xcmp.xlp1.msky130_fd_pr__pfet_01v8[gm]
.endc

.end
