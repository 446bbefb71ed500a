* rc.sp   RC low-pass for the raw-file reader tests
v1 a 0 dc 0 ac 1 pulse(0 1 1n 10p 10p 5n 10n)
r1 a b 1k
c1 b 0 159.155p
.control
set num_threads=1
ac dec 20 1e4 1e8
let h = v(b)
write rc_ac.raw h
tran 20p 20n
write rc_tran.raw v(a) v(b)
.endc
.end
