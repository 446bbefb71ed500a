OCOLA model bench, block runs of the chain and DAC
* ============================================================================
* block.sp   Stage transfers, limiting and DAC steps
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

* DAC: code 0, each bit alone, then the half step alone
alter vd5 dc=0
op
print v(xdut.injp) - v(xdut.injn) > dac_code0.txt
foreach bit 0 1 2 3 4 5
  alter vd{$bit} dc=@VDD@
  op
  print v(xdut.injp) - v(xdut.injn) > dac_bit{$bit}.txt
  alter vd{$bit} dc=0
end
alter vhalf dc=@VDD@
op
print v(xdut.injp) - v(xdut.injn) > dac_half.txt
.endc

.end
