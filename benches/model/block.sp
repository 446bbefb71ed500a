OCOLA model bench, block runs of the chain
* ============================================================================
* block.sp   Stage transfers and limiting
* ============================================================================

.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/ocola.spice
.include @ROOT@/benches/tied.inc
.include @ROOT@/benches/model/fixture.inc

* next stage, 50 fF each side
clp    outp 0  50f
cln    outn 0  50f

.control
set num_threads=1

* limiting
dc vsp -0.3 0.3 0.005
let gates  = v(xdut.gp) - v(xdut.gn)
let stage1 = v(xdut.injp) - v(xdut.injn)
let stage2 = v(xdut.xchain.mid2p) - v(xdut.xchain.mid2n)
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
  let stage2 = v(xdut.xchain.mid2p) - v(xdut.xchain.mid2n)
  let stage3 = v(xdut.xchain.mid3p) - v(xdut.xchain.mid3n)
  let stage4 = v(outp) - v(outn)
  write ac_code{$code}.raw source pins gates stage1 stage2 stage3 stage4
end

.endc

.end
