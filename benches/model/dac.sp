OCOLA model bench, DAC level at every code
* ============================================================================
* dac.sp   Stage 1 output against the trim code, half step off and on
* ============================================================================

.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/ocola.spice
.include @ROOT@/benches/model/fixture.inc

* next stage, 50 fF each side
clp    outp 0  50f
cln    outn 0  50f

* logic ports in data mode, the trim bits from a swept code
vclk   clk     0  0
vshort short   0  0
vcen   comp_en 0  0
vhalf  half    0  0
vcode  code    0  0
bword  word    0  v = floor(v(code) + 0.5)
bd0    d0      0  v = @VDD@*(floor(v(word)/1)  - 2*floor(v(word)/2))
bd1    d1      0  v = @VDD@*(floor(v(word)/2)  - 2*floor(v(word)/4))
bd2    d2      0  v = @VDD@*(floor(v(word)/4)  - 2*floor(v(word)/8))
bd3    d3      0  v = @VDD@*(floor(v(word)/8)  - 2*floor(v(word)/16))
bd4    d4      0  v = @VDD@*(floor(v(word)/16) - 2*floor(v(word)/32))
bd5    d5      0  v = @VDD@*(floor(v(word)/32) - 2*floor(v(word)/64))

.control
set num_threads=1
dc vcode 0 63 1
let level = v(xdut.injp) - v(xdut.injn)
write dac_levels.raw level
alter vhalf dc=@VDD@
dc vcode 0 63 1
let level = v(xdut.injp) - v(xdut.injn)
write dac_levels_half.raw level
.endc

.end
