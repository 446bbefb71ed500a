OCOLA isolation testbench
* ============================================================================
* isolation.sp   Comparator votes with data during calibration
* ============================================================================

.include ../cells/ocola.spice
.include fixture.inc
.include prbs7.inc

* trim codes either side of the null, first half and second half
.param trim_low  = 30
.param trim_high = 35

* open-circuit data, peak to peak
.param data_amp = 2.0

* clock and cycles of each half
.param t_clk        = 40n
.param quiet_cycles = 5
.param data_cycles  = 25

* ----------------------------------------------------------------------------
* Timing plan
* ----------------------------------------------------------------------------
* Each half is quiet cycles, then data cycles. The PRBS starts with the first
* data window and runs on through the second half's quiet cycles.

.param t_half      = {(quiet_cycles + data_cycles)*t_clk}
.param t_data_low  = {quiet_cycles*t_clk}
.param t_data_high = {t_half + quiet_cycles*t_clk}
.param t_stop      = {2*t_half + 2n}
.param prbs_delay  = {t_data_low}

* ----------------------------------------------------------------------------
* Logic ports held as in the trim search
* ----------------------------------------------------------------------------

vshort short      0  {vdd}
vcen   comp_en    0  {vdd}
vhalf  half       0  {vdd}

* LOS comparator gated and held, zero reference tap, zero code 32
vlen   los_en     0  0
vlhold los_hold_n 0  0
vlselz los_selz_n 0  0
vlsel0 los_sel0_n 0  {vdd}
vlsel1 los_sel1_n 0  {vdd}
vlsel2 los_sel2_n 0  {vdd}
vlsel3 los_sel3_n 0  {vdd}
vlsel4 los_sel4_n 0  {vdd}
vlpos  los_pos_n  0  0
vlneg  los_neg_n  0  {vdd}
vlz0   los_z0     0  0
vlz1   los_z1     0  0
vlz2   los_z2     0  0
vlz3   los_z3     0  0
vlz4   los_z4     0  0
vlz5   los_z5     0  {vdd}
vlzb0  los_zb0    0  {vdd}
vlzb1  los_zb1    0  {vdd}
vlzb2  los_zb2    0  {vdd}
vlzb3  los_zb3    0  {vdd}
vlzb4  los_zb4    0  {vdd}
vlzb5  los_zb5    0  0

* trim bits change just after the clock's rising edge, as the logic's do
.func trim_bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}
.param t_code = {t_half + 50p}

vd0    d0  0  pwl(0 {vdd*trim_bit(trim_low, 1)}  {t_code} {vdd*trim_bit(trim_low, 1)}  {t_code+100p} {vdd*trim_bit(trim_high, 1)})
vd1    d1  0  pwl(0 {vdd*trim_bit(trim_low, 2)}  {t_code} {vdd*trim_bit(trim_low, 2)}  {t_code+100p} {vdd*trim_bit(trim_high, 2)})
vd2    d2  0  pwl(0 {vdd*trim_bit(trim_low, 4)}  {t_code} {vdd*trim_bit(trim_low, 4)}  {t_code+100p} {vdd*trim_bit(trim_high, 4)})
vd3    d3  0  pwl(0 {vdd*trim_bit(trim_low, 8)}  {t_code} {vdd*trim_bit(trim_low, 8)}  {t_code+100p} {vdd*trim_bit(trim_high, 8)})
vd4    d4  0  pwl(0 {vdd*trim_bit(trim_low, 16)} {t_code} {vdd*trim_bit(trim_low, 16)} {t_code+100p} {vdd*trim_bit(trim_high, 16)})
vd5    d5  0  pwl(0 {vdd*trim_bit(trim_low, 32)} {t_code} {vdd*trim_bit(trim_low, 32)} {t_code+100p} {vdd*trim_bit(trim_high, 32)})

* ----------------------------------------------------------------------------
* Clock and data
* ----------------------------------------------------------------------------
* The clock starts high, so the comparator starts in its reset phase. It
* falls mid-cycle and rises at whole cycles, 50 bits a cycle.

vclk   clk   0  pulse({vdd} 0 {t_clk/2-50p} 100p 100p {t_clk/2-100p} {t_clk})

vdataw dataw 0  pwl(0 0 {t_data_low} 0 {t_data_low+100p} 1 {t_half} 1 {t_half+100p} 0
+                   {t_data_high} 0 {t_data_high+100p} 1)

bsp    sp  0  v = 0.5*data_amp*v(dataw)*v(prbs)
bsn    sn  0  v = -0.5*data_amp*v(dataw)*v(prbs)

.csparam t_stop={t_stop}

* The clock's and the data's edges set every step that matters, so the step
* limit is 2 ns, as in the top bench.

.control
save v(outp) v(outn) v(clk) v(comp) v(dataw) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 400p $&t_stop 0 2n
write isolation.raw v(outp) v(outn) v(clk) v(comp) v(dataw) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc

.end
