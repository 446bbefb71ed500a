OCOLA isolation post test case
* ============================================================================
* isolation.sp   Synthetic votes with two wrong at the high code
* ============================================================================
* Ten cycles at code 30, then ten at code 35, each four quiet and six with
* data. The output holds one level a cycle, and comp follows its sign. The
* first cycle of each code and the first with data carry wrong levels that
* settling must skip.

.param vdd = 1.8

vclk   clk   0  pulse({vdd} 0 19.95n 100p 100p 19.9n 40n)
vdataw dataw 0  pwl(0 0 160n 0 160.1n 1 400n 1 400.1n 0 560n 0 560.1n 1)

* code 30, then 35
vd0    d0    0  pwl(0 0      400.05n 0      400.15n {vdd})
vd1    d1    0  pwl(0 {vdd}  400.05n {vdd}  400.15n {vdd})
vd2    d2    0  pwl(0 {vdd}  400.05n {vdd}  400.15n 0)
vd3    d3    0  pwl(0 {vdd}  400.05n {vdd}  400.15n 0)
vd4    d4    0  pwl(0 {vdd}  400.05n {vdd}  400.15n 0)
vd5    d5    0  pwl(0 0      400.05n 0      400.15n {vdd})

* differential output, one level a cycle
vout   out   0  pwl(0n -60m
+ 40n  -60m   40.2n  -40m
+ 80n  -40m   80.2n  -40m
+ 120n -40m   120.2n -40m
+ 160n -40m   160.2n 100m
+ 200n 100m   200.2n -30m
+ 240n -30m   240.2n -50m
+ 280n -50m   280.2n -35m
+ 320n -35m   320.2n -45m
+ 360n -45m   360.2n -40m
+ 400n -40m   400.2n -20m
+ 440n -20m   440.2n 40m
+ 480n 40m    480.2n 40m
+ 520n 40m    520.2n 40m
+ 560n 40m    560.2n -100m
+ 600n -100m  600.2n 30m
+ 640n 30m    640.2n -10m
+ 680n -10m   680.2n 60m
+ 720n 60m    720.2n -25m
+ 760n -25m   760.2n 45m)

boutp  outp  0  v = 0.9 + 0.5*v(out)
boutn  outn  0  v = 0.9 - 0.5*v(out)
bcomp  comp  0  v = 0.5*vdd*(1 + tanh(1000*v(out)))

.control
set num_threads=1
tran 100p 802n
write isolation.raw v(outp) v(outn) v(clk) v(comp) v(dataw) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc

.end
