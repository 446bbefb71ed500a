OCOLA comparator offset testbench
* ============================================================================
* comparator.sp   StrongARM comparator offset by a tracking ramp
* ============================================================================
.include ../cells/ocola_comp.spice

.param vcm    = 1.0
.param rs     = 300
.param rate   = 87.5k
.param tdecay = 0.43u
.param tstart = 25n
.param tend   = 2.5u

* supplies and clock
vdd   vdd   0     {vdd}
ven   en    0     {vdd}
vclk  clk   0     pulse({vdd} 0 20n 100p 100p 19.9n 40n)

* tracking ramp
* The differential input ramps down while dout is high and up while it is
* low, so it reverses at each change of dout. The slope starts at 3.5 mV a
* decision and decays with tdecay to 0.01 mV a decision at tend. The ramp can
* travel 37 mV in all, more than 6 sigma of the specification's limit.
cint  diff  0     1n
rint  diff  0     1t
bint  diff  0     i = {1n*rate}*exp(-time/{tdecay})*u(time-{tstart})
+                     * tanh((v(dout)-{vdd/2})/0.1)

* source with the chain's output impedance and load
bsp   sp    0     v = {vcm} + v(diff)/2
bsn   sn    0     v = {vcm} - v(diff)/2
rsp   sp    inp   {rs}
rsn   sn    inn   {rs}
clp   inp   0     50f
cln   inn   0     50f

xdut  inp inn clk en dout vdd 0 ocola_comp

* offset
* dout must still change in the last microsecond, or the ramp has not found
* the threshold and the run fails.
.meas tran last_change when v(dout)={vdd/2} cross=1 from={tend-1u}
.meas tran threshold   avg v(diff) from={tend-1u} to={tend}
.meas tran offset_mv   param={1000*threshold}

* With the default reltol, inputs under about 0.3 mV are decided at random.
.options reltol=1e-4
.save v(diff) v(dout)
.tran 5n {tend}

.control
set num_threads=1
.endc

.end
