.. ============================================================================
.. design_notes.rst   Design failures met on OCOLA, with cause and fix
.. ============================================================================

===================
OCOLA design notes
===================

1. Operating point
==================

The chain runs stage 1 at 2.4 mA, stages 2 and 3 at 1.8 and 1.2 mA and stage
4 at 2.0 mA, from tail units of 20 uA mirrored from ibias. The table below
gives the operating point of the whole ocola cell at trim 32, by an .op of
the ac bench's deck at tt and ss_cold, schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - vcm, stage 1 input common mode (V)
     - 1.04
     - 0.91
   * - tail Vds, stages 1 / 2 / 3 / 4 (mV)
     - 307 / 310 / 294 / 294
     - 155 / 160 / 154 / 143
   * - stage 1 pair gm (mS)
     - 16
     - 17
   * - stage 1 load current, of the side's pair and DAC current (mA)
     - 0.81 of 1.32
     - 0.74 of 1.20
   * - supply current, operating point (mA)
     - 7.9
     - 7.2

Stage 4's tail sits 7 mV under the plan's 150 mV target at ss_cold. It
still meets every row there, and the margin is left for the layout work,
where the stage 4 pair is drawn.

2. Design failures
==================

Each failure below was met while the first cut was built. Figures name the
bench and corner, all on the schematic.

2.1 Chain too slow at first
---------------------------

The first chain gave 43 dB but only 0.52 GHz at tt and 0.40 GHz at ss_hot.
Stage 4's large pair put about 310 fF of Miller capacitance on stage 3. The
stage gains were lowered to about 3.3 and stage 4's pair was shortened to
L = 0.18 um. A middle attempt then gave 27 dB, and bleed current was moved
back to restore the gain.

2.2 Tails short at low Vds
--------------------------

The tails sit at 0.31 V at tt against the bias diode's 0.73 V, so they ran 6 %
low. Each tail has more units to make up for it (stage 1 carries 129 units
for 2.4 mA).

2.3 Small Rf values
-------------------

The head resistance of res_high_po (about 410 ohm at w = 0.69 um) sets a floor
under Rf. Stage 1's 50 ohm is four w = 2.85 um legs in parallel, and stage 2's
0.65 kohm is two legs.

2.4 Mismatch of multiplied kit devices
--------------------------------------

A kit device with m = K drew one mismatch sample at the sigma of a single
unit, because the kit divides its draw by sqrt(mult) and ngspice's m does not
set mult. A tt_mm run of 30 seeds gave 6.3 % current sigma for m = 12 against
1.3 % with mult = 12. Every multiplied kit device now carries mult equal to
m, which lets each bleed be one instance and keeps the draw right.

2.5 Gain low at ss_cold with the real bias
------------------------------------------

With the replica-made pb, each bleed unit carried 9.0 uA instead of the
assumed 10 uA, so the loads carried more current and the ac bench gave
29.5 dB at ss_cold. The bleed counts were raised by 5 to 10 % (stage 1 from 36
to 38 units before the later scaling), which gave 32.3 dB.

2.6 Noise over the limit at ss_hot
----------------------------------

The noise bench gave 329 uVrms at ss_hot. Stage 1's gain is only 1.2, because
its load carries half the side current and the tail headroom caps the load's
Vgs, so stage 2's pair added as much noise as stage 1's. Stages 1 and 2 were
scaled by 1.5 in width, current and 1/Rf, and the DAC unit was raised from
2.5 to 3.75 uA so that the step follows stage 1's gm. The noise bench then
gave 278 uVrms at ss_hot.

2.7 Eye bench without crossings
-------------------------------

The first eye bench started its PRBS7 source at its low level, so the
operating point charged the coupling capacitors to -10 mV and the pins swung
between 0 and +10 mV. The source is now held at zero during the operating
point, so the coupling keeps the mean level.

2.8 Outputs pulled to vdd in limiting
-------------------------------------

When a pair device turns off, its side's bleed has nowhere to go, because
the NMOS load can only source current. The output then rises to about 1.7 V
until the bleed enters triode. The eye bench shows that this does not close
the eye (0.89 UI at ss_hot), so it was kept. Note that outp and outn are not
symmetric about their common mode in limiting.

2.9 Top bench over its CPU budget
---------------------------------

The top bench took 185 s of CPU at tt with a 100 ps step limit. A 400 ps
limit gave 141 s with the same figures, and the bleeds as single instances
(see 2.4) brought it to 79 s.

2.10 Bias mirrors at short length
---------------------------------

With L = 0.5 um in the reference, sink and PMOS mirror, nb came out 7 % low
and nbd 9 % low at ss_cold, because the mirror outputs saw up to 0.5 V less
Vds than the diodes. L = 1 um cut the worst errors to -3.6 % and -4.4 %.

2.11 vcm collapses at power-up
------------------------------

With coupling capacitors of 100 nF a side starting empty, vcm must charge
200 nF. A 50 uA load replica took 1.9 ms to settle within 1 mV at ss_hot.
The replica now carries 200 uA, and vcm settles within 1 mV in 0.45 ms at
ss_hot (scratch transient of the whole cell with tied logic). The README
asks for rst_n low for 1 ms after power-up, and the powerup bench calibrates
at that time at every corner.

2.12 Comparator hysteresis and input switches
---------------------------------------------

The first StrongARM had +-5.4 mV of hysteresis, because its outputs drove
latch inputs whose load depended on the stored state. Matched inverters and a
NOR latch removed it. Three attempts to isolate the inputs with switches, to
cut the comparator's 24 fF of input capacitance toward the 10 fF target,
raised the offset sigma to 11.7, 3.8 and 2.3 mV or stopped the decision at
ss_cold, so the inputs are connected directly. Stage 4 carries the extra load
within its bandwidth margin.

2.13 Random comparator decisions
--------------------------------

With ngspice's default reltol, inputs under about 0.3 mV were decided at
random. The comparator bench sets reltol = 1e-4. In the top bench the same
uncertainty sits at the chain's output, where it is negligible at the input.

3. Budgets not yet met
======================

The figures below miss a budget of the plan while every row of the
specification is met.

.. list-table::
   :header-rows: 1

   * - Budget
     - Figure
     - Run
   * - DAC DNL 0.1 mV, about 0.18 of a step at the mid-scale transition
     - sigma 0.11 step over 32 draws, worst 0.22 step at ss_cold
     - dac bench, mid_dnl_lsb, 8 samples at each corner
   * - comparator input capacitance 10 fF
     - 24 fF a side
     - comparator scratch runs, tt
   * - stage 4 tail Vds 150 mV at ss_cold
     - 143 mV
     - .op of the ac deck, ss_cold
   * - stretch bandwidth 1.1 GHz
     - 1.07 GHz at ss_hot, code 2
     - ac bench, ss_hot

The chain's pre-trim offset keeps its budget of 3 mV sigma. The top bench
gave a standard deviation of 2.0 to 2.1 mV over the 8 draws at each corner,
4.4 mV on the largest, against a DAC range of +-12.0 mV at ff_cold (7.28 uA
a code from the dac bench over stage 1's 19.2 mS from an .op of the ac deck).

A DAC unit of W = 1 um and L = 8 um measured 0.73 % current sigma against
1.78 % in a scratch run, which would meet the DNL budget at the cost of about
3 pF on nbd.

4. Load impedance
=================

The load bench measures by .ac the impedance into each load and fits L and Q
where it is inductive. At tt, code 2, loads 2 and 3 read 14.1 and 14.3 nH,
with Q of 0.24 and 0.17. L = C/(gm1 gm2) gives 26.8 and 28.6 nH, 47 % and
50 % high, because that form leaves out the 1/gm1 that stands in series with
Rf. The full low-frequency expansion, L = C (Rf - 1/gm1) / gm1, gives 14.8
and 10.8 nH. Loads 1 and 4 are not inductive at all, because their Rf sits
under 1/gm1 to hold m above 2. The doubled-Rf fault shows the other side of
this trade: the chain then reaches 2.2 GHz at ss_cold but peaks by 5.9 dB at
code 3.

5. CPU time
===========

The table below gives the ngspice CPU time of each bench's deck at tt, as
written by ``signoff run``, run again by hand on one thread of this machine.
Benches with a code give one code. The comparator gives one mismatch sample.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU time at tt (s)
     - Runs in one ``signoff run``
   * - ac
     - 0.9
     - 16
   * - stability
     - 10.2
     - 16
   * - eye
     - 95
     - 4
   * - noise
     - 0.9
     - 4
   * - top
     - 85 (budget 120)
     - 36
   * - powerup
     - 70
     - 4
   * - dac
     - 1.0
     - 32
   * - comparator
     - 5.4
     - 120

CI on a clean clone took 33 minutes of wall time on 8 cores, of which the
spec check took 1602 s and the Rf fault 5 s. Run eight at a time, a top
bench run took 274 s of wall time on average, about three times its CPU time
alone, so the top bench's 36 runs set CI's time. CI aims at 30 minutes, and
shortening the top bench's ramps and data window is the first place to look.
