OCOLA trim DAC testbench
* ============================================================================
* dac.sp   Transfer, linearity and half step of the DAC
* ============================================================================

.include ../cells/ocola_bias.spice
.include ../cells/ocola_dac.spice

vdd    vdd  0  {vdd}
iref   vdd  ibias  50u
xbias  ibias nb pb nbd vcm vdd 0 ocola_bias
xdac   d0 d1 d2 d3 d4 d5 half outp outn nbd vdd 0 ocola_dac

* outputs held at stage 1's output level, currents measured
vop    outp 0  1.0
von    outn 0  1.0

* code bits, set by the sweep below
vd0    d0   0  0
vd1    d1   0  0
vd2    d2   0  0
vd3    d3   0  0
vd4    d4   0  0
vd5    d5   0  0
vhalf  half 0  0

* The code bits are altered rather than reparsed, so the sweep of all 64
* codes needs no reset. The differential current, sunk from outp less that
* from outn, rises with the code. Each op's result is copied into the
* scratch plot.
.control
set curplot = new
set scratch = $curplot
let supply = @vdd[dc]
let current = vector(64)
let code = 0
while code < 64
  let bit = 0
  while bit < 6
    let level = supply * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
    alter vd$&bit dc = $&level
    let bit = bit + 1
  end
  op
  set result = $curplot
  setplot $scratch
  let current[code] = {$result}.i(von) - {$result}.i(vop)
  destroy $result
  let code = code + 1
end

* half step at code 32, the code the search starts from
let bit = 0
while bit < 5
  alter vd$&bit dc = 0
  let bit = bit + 1
end
alter vhalf dc = $&supply
op
set result = $curplot
setplot $scratch
let halved = {$result}.i(von) - {$result}.i(vop)

* step from the end points, DNL at every transition (dnl[31] is 31 to 32)
let step = (current[63] - current[0]) / 63
let dnl = (current[1,63] - current[0,62]) / step - 1
let dnl_lsb = vecmax(abs(dnl))
let mid_dnl_lsb = dnl[31]
let half_step_codes = (halved - current[32]) / step
let step_ua = step * 1e6
print dnl_lsb half_step_codes mid_dnl_lsb step_ua
.endc

.end
