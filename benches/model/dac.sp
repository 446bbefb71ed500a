OCOLA model bench, DAC current at every code
* ============================================================================
* dac.sp   DAC and bias alone, current against the trim code
* ============================================================================

.include @HEADER@
.include @NETLIST@

vdd    vdd  0  {vdd}
iref   vdd  ibias  50u
xbias  ibias nb pb nbd vcm vdd 0 ocola_bias
xdac   d0 d1 d2 d3 d4 d5 half outp outn nbd vdd 0 ocola_dac

* outputs held at stage 1's output level in the block run
vop    outp 0  @COMMON@
von    outn 0  @COMMON@

* trim bits from a swept code
vhalf  half 0  0
vcode  code 0  0
bword  word 0  v = floor(v(code) + 0.5)
bd0    d0   0  v = @VDD@*(floor(v(word)/1)  - 2*floor(v(word)/2))
bd1    d1   0  v = @VDD@*(floor(v(word)/2)  - 2*floor(v(word)/4))
bd2    d2   0  v = @VDD@*(floor(v(word)/4)  - 2*floor(v(word)/8))
bd3    d3   0  v = @VDD@*(floor(v(word)/8)  - 2*floor(v(word)/16))
bd4    d4   0  v = @VDD@*(floor(v(word)/16) - 2*floor(v(word)/32))
bd5    d5   0  v = @VDD@*(floor(v(word)/32) - 2*floor(v(word)/64))

* The current sunk from outp less that from outn rises with the code, as
* outp - outn does in the amplifier, where outp of the DAC pulls on injn.
.control
set num_threads=1
dc vcode 0 63 1
let current = i(von) - i(vop)
write dac_current.raw current
alter vhalf dc=@VDD@
dc vcode 0 63 1
let current = i(von) - i(vop)
write dac_current_half.raw current
.endc

.end
