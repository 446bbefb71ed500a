OCOLA model bench, block runs of the chain and the DAC's ends
* ============================================================================
* block.sp   Stage transfers, limiting and the DAC's ends
* ============================================================================

.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/ocola.spice
.include @ROOT@/benches/tied.inc
.include @ROOT@/benches/los_tied.inc
.include @ROOT@/benches/stopped.inc
.include @ROOT@/benches/model/fixture.inc

* The bias's operating point needs gmin stepping from scratch, at every
* point of a sweep, so the sweep starts from the circuit's own rest.
.include nodeset.inc

* next stage, 50 fF each side
clp    outp 0  50f
cln    outn 0  50f

.control
set num_threads=1

* limiting
dc vsp -0.3 0.3 0.005
let gates  = v(xdut.gp) - v(xdut.gn)
let stage1 = v(xdut.injp) - v(xdut.injn)
let stage2 = v(xdut.mid2p) - v(xdut.mid2n)
let stage3 = v(xdut.xchain.mid3p) - v(xdut.xchain.mid3n)
let stage4 = v(outp) - v(outn)
write dc.raw gates stage1 stage2 stage3 stage4 v(outp) v(outn)

* stage transfers
foreach code 0 1 2 3
  alterparam code=$code
  reset
  ac dec 40 1e6 2e10
  let source = v(sp) - v(sn)
  let pins   = v(inp) - v(inn)
  let gates  = v(xdut.gp) - v(xdut.gn)
  let stage1 = v(xdut.injp) - v(xdut.injn)
  let stage2 = v(xdut.mid2p) - v(xdut.mid2n)
  let stage3 = v(xdut.xchain.mid3p) - v(xdut.xchain.mid3n)
  let stage4 = v(outp) - v(outn)
  write ac_code{$code}.raw source pins gates stage1 stage2 stage3 stage4
end

* DAC at both ends of its range, on the whole circuit
alter vd5 dc=0
op
let level = v(xdut.injp) - v(xdut.injn)
let common = (v(xdut.injp) + v(xdut.injn)) / 2
print level common > dac_low.txt
foreach bit 0 1 2 3 4 5
  alter vd{$bit} dc=@VDD@
end
op
let level = v(xdut.injp) - v(xdut.injn)
print level > dac_high.txt
.endc

.end
