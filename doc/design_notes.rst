.. ============================================================================
.. design_notes.rst   Design failures met on OCOLA, with cause and fix
.. ============================================================================

===================
OCOLA design notes
===================

1. Operating point
==================

The chain runs stage 1 at 2.9 mA, stages 2 and 3 at 2.2 and 2.1 mA and stage
4 at 2.4 mA, from tail units of 160 uA that the bias makes under a replica
of stage 1, so that they carry their current at their own low Vds. Each
bleed unit carries 80 uA. The table below gives the operating point of the
whole ocola cell at trim 32, from scratch .op runs of the ac bench's
fixture by ``signoff sim``, with the five blocks extracted (tail Vds, vcm and
supply current) and with their schematics (gm and load current, which need
the schematic's device names).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - vcm, stage 1 input common mode (V)
     - 1.058
     - 0.928
   * - tail Vds, stages 1 / 2 / 3 / 4 (mV)
     - 351 / 344 / 347 / 344
     - 185 / 172 / 157 / 157
   * - stage 1 pair gm (mS)
     - 21.7
     - 24.2
   * - stage 1 load current, of the side's pair and DAC current (mA)
     - 0.59 of 1.55
     - 0.59 of 1.53
   * - supply current, operating point (mA)
     - 10.6
     - 10.3

Every tail keeps the plan's 150 mV at ss_cold. The stage 1 load carries 38 %
of its side's current, under the plan's half, see section 3.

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

The first tails sat at 0.31 V at tt against the bias diode's 0.73 V, so they
ran 6 % low, and each tail was given more units to make up for it (stage 1
then carried 129 units for 2.4 mA). Section 2.36 removes the cause in the
bias.

2.3 Small Rf values
-------------------

The head resistance of res_high_po (about 410 ohm at w = 0.69 um) sets a floor
under Rf. The first stage 1 took its 50 ohm from four w = 2.85 um legs in
parallel, and stage 2 its 0.65 kohm from two legs. Rf is still made of
parallel legs, with the counts of cells/ocola_chain.spice.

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
the NMOS load can only source current. The output then rises until the bleed
enters triode, to the supply itself in full limiting (1.80 V at tt in the
model bench's DC sweep), while the other side falls only 0.14 to 0.19 V
below the level at rest. The eye bench shows that this does not close the
eye (0.89 UI at ss_hot), so it was kept. outp and outn are therefore not
symmetric about their common mode in limiting, and the datasheet's CDR
interface section gives their levels at every corner.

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
The replica then carried 200 uA, and vcm settled within 1 mV in 0.45 ms at
ss_hot (scratch transient of the whole cell with tied logic). It carries
320 uA since the resize of section 2.14. The README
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

2.14 Noise and bandwidth at the crossed ss_hot
----------------------------------------------

With low poly at ss_hot the first build gave 314 uVrms on the noise bench and
0.879 GHz at code 2 on the ac bench. A breakdown of that .noise run by device
put 24 % of the noise power in the stage 1 pair, 21 % in the stage 2 pair and
18 % in the stage 1 loads, because stage 1 gained only 1.3. Three recorded
attempts followed, each judged at ss_hot (noise, bandwidth at code 2) and at
ff_cold (peaking at code 3) on the schematic.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Noise (uVrms)
     - Bandwidth (GHz)
     - Peaking (dB)
   * - 1
     - stage 1 pair from 24 to 40 fingers of 5 um, tail from 2.4 to 3.0 mA,
       the extra current in the bleeds, so stage 1 gains 1.6
     - 262
     - 0.85
     - 1.21
   * - 2
     - bleed units at twice the current density (one replica diode), so the
       bleeds' drain capacitance halves
     - 250
     - 0.95
     - 1.26
   * - 3
     - wire estimates raised to the first extraction (55, 40, 33 and 31 fF on
       the four outputs), stages 2 and 3 scaled up, pairs of stages 3 and 4
       at L = 0.15 um, Rf set stage by stage by a coordinate search with
       peaking at most 1.3 dB at ff_cold
     - 239
     - 1.17
     - 1.29

The finger widths of section 2.15 then moved the operating point, and a last
search in the new units and the extracted chain gave the figures below, from
``signoff sim`` on the extracted chain. Noise meets the schematic target of
270 uVrms and bandwidth meets the stretch of 1.1 GHz.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Run
   * - noise
     - 242.6 uVrms
     - noise bench, ss_hot, extracted
   * - bandwidth, code 2
     - 1.101 GHz
     - ac bench, ss_hot, extracted
   * - peaking, code 3
     - 1.37 dB
     - ac bench, ff_cold, extracted

The noise is highest with low poly because of the termination, not the
chain's bandwidth. A breakdown of the noise bench's .noise run by device at ss
with 1.71 V and 85 C gives every amplifier device 13 to 15 % more noise with
low poly than with high poly (238.5 against 210.4 uVrms in all, schematic).
The 50 ohm termination is poly too, and at low poly its 43 ohm takes a
smaller share of the source voltage than 57 ohm does at high poly, so every
noise voltage behind the pins is referred to the source with a larger gain,
(43 + 50)/43 against (57 + 50)/57. The series switches carry 20 % of the
noise power at both corners, the stage 1 pair 31 %, the stage 2 pair 13 % and
the stage 1 loads 14 %.

2.15 Fingers binned by width
----------------------------

The first extracted chain gave 24.5 dB and 4 dB of peaking at ff_cold against
33.4 dB on its schematic, with the sizes of every device equal in LVS. The
kit's models are binned by finger width. The layout drew 10 um fingers of
bleeds whose schematic units are 1 um wide, and a pfet_01v8 at L = 0.5 um
carried 21 % less current a micron there (scratch .op at ff_cold), while tail
fingers of 15 um carried 7 % more than the 5 um diode that they mirror. The
loads therefore carried far more current. The schematic now gives the
fingers that are drawn (pairs and loads of 10 um, tail units of two 20 um
fingers, bleed units of one 4 um finger), the bias diodes use the same
fingers, and the layout script draws exactly these widths.

2.16 Shortest drawn Rf leg
--------------------------

Magic draws a res_high_po body 0.16 um shorter than its l, and its full rules
want at least 0.35 um, so a leg of l = 0.5 um failed drc (P+ poly.1a) while
the KLayout deck passed it. No leg is shorter than 0.51 um.

2.17 Wire loads above the estimates
-----------------------------------

The first extraction gave 54 to 59 fF on injp and injn, 37 to 41 fF on the mid
nets and 31 fF on the outputs, against estimates of 10 to 15 fF. About 16 fF of
each stage 1 output sits inside the load block, on metal over neighbouring
terminals. The final layout gives 64 / 69, 39 / 44, 39 / 43 and 26 / 28 fF on
the p / n sides of the four outputs, from ``signoff extract``. The n side
carries 1 to 5 fF more, because its feed to the next gates crosses the pair.

2.18 Stability bench on the extracted chain
-------------------------------------------

With the extracted chain the stability bench ran for more than 7 minutes of
CPU a code at 2 ps steps, against 10 s on the schematic. The bench now steps
at 5 ps, which took 15 s at ff_cold code 3 and gives the same ringing to the
second digit.

2.19 Load expression off by half
--------------------------------

Against the load bench, the textbook expression L = Cgs (gm Rf - 1) /
(gm + gmb)^2 gave 3.0 nH where the bench measured 5.0 nH (load 2, tt,
code 2). The charge model is not reciprocal: the source's own capacitance Css
is smaller than Cgs, and the overlap capacitance is outside the model's Cgs.
The expression in section 4 takes both, and agrees within 3 %.

2.20 Model frequencies off by 2 pi
----------------------------------

The first model bench gave the model a bandwidth of 0.28 GHz against the
transistors' 1.56 GHz at tt (bw_error_pct 82). The stage fits normalise s
to 2 pi x 1 GHz, and their roots were read as angular frequencies and
divided by 2 pi once more. Each root is now read in units of 1 GHz, and the
model bench's tests recover a known stage within 1 %.

2.21 Input network without its pin capacitance
----------------------------------------------

With the termination and one series R and C behind each pin, the model's
bandwidth was 5.8 % above the transistors' at tt. The pins' admittance
falls off in two steps, because the termination and the switches put
capacitance on the pins themselves as well as behind the switch
resistance. The fit now takes G + s Cd + s C / (1 + s R C) up to 3 GHz, and
the error is 1.9 % at tt.

2.22 Zeros and poles out of reach of the fit
--------------------------------------------

With the DAC bit-5 fault, trim 32 puts 5.5 mV on stage 1's output in place
of 0.34 mV (model bench's block run at tt), so the chain runs off balance
and stage 4's gain rises from 2.6 to 4.6.
A stage's zero, and then its third pole, lay far beyond the band and came
out of the fit with the wrong sign (a pole at 818 GHz in the right
half-plane), and the model bench stopped. A stage is now fitted with and
without each, and the closest fit whose zero and poles lie in the left
half-plane is taken. Under the fault at ss_cold, stage 4 then fits no
closer than 8 to 11 %, so a stage's fit error is reported (worst_stage_fit_error_pct)
and the model_bandwidth row judges the fit as a whole. The worst stage fit
of the sign-off run misses its block run by 2.2 % up to 3 GHz.

2.23 Comparator referred at its static balance
----------------------------------------------

The first offset sum took the comparator's gm ratios from an .op of an
evaluating comparator with its inputs tied, which rests at its balance
point. There the input pair is in triode (17 uS) and the latch devices
carry the current (129 uS), so the latch came in at 7.6 times its threshold
error. Each latch device's gm is now integrated over the evaluation, from
the falling clock until the latch outputs reach half the supply, against
the input pair's. That gives 2.53 mV at tt, against the comparator bench's
2.87 mV over 30 samples.

2.24 Reset released against the clock
-------------------------------------

rst_n is released with no relation to clk. If the state register left
reset one edge before the flops of short and half_step, the search would run
with the inputs connected and no half step, because only the first cycle
out of reset set them. The isolate state now sets short and half_step on
every cycle, and the flow bounds the reset's spread over the registers to
5 ns.

2.25 Logic lost in a folder with capitals
-----------------------------------------

The first CI run of the model bench, in a temporary folder whose name holds
capitals, calibrated no draw. ngspice lowers the case of a model's string
parameters, so d_cosim's path to the compiled logic pointed nowhere, and
d_cosim only warned and let the transient run without the logic, which hung
at two corners until the bench's time-out. The decks now name the logic and
the compiled model relative to the run folder, and the bench fails on that
warning.

2.26 DC sweep at ff_cold
------------------------

Under the sign-off's ngspice settings the model bench's DC sweep needed
gmin stepping at almost every point at ff_cold, and its block runs took
165 s there against 40 s at the other corners. The sweep now takes 5 mV
steps in place of 2 mV, which leaves every printed figure of the model
bench unchanged at tt and ff_cold, and the block runs at ff_cold take 73 s
in CI.

2.27 Series switches near threshold
-----------------------------------

The series switches sat with their source at vcm over a grounded body, so
body effect left them near threshold with the gate at vdd. An .op of the
schematic gave 104 ohm at ss_cold and 87 ohm at ss_hot (1/gds), where the
cell's comment claimed 19 and 28 ohm. The switches and the shorting nfets now
sit in p-wells over a deep n-well, with the wells at vcm. That gave 20.6 and
29.9 ohm with the old 24 fingers, and the switches were widened to 28 fingers
of 11 um for 17.6 and 25.6 ohm. Once the switches stopped rolling off the
pins, the chain peaked 1.53 dB at ff_cold code 3 from the pins (1.60 dB from
the gates). Two recorded attempts brought it back, judged by ``signoff sim``
of the ac bench on the extracted chain with the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Peaking, ff_cold code 3 (dB)
     - Bandwidth from the source, ss_hot code 2 (GHz)
   * - 0
     - mended switches alone
     - 1.533
     - 1.155
   * - 1
     - load 3 legs from 0.61 to 0.51 um
     - 1.403
     - 1.140
   * - 2
     - load 2 legs from 1.0 to 0.85 um
     - 1.215
     - 1.122

The accurate bias of section 2.36 later moved every stage's currents, and the
loads were tuned again in section 2.37.

2.28 Return loss of the drawn termination
-----------------------------------------

Both 308 um switch gates first hung on one node, open, so the differential
signal saw their whole gate capacitance, and the schematic gave 13.4 dB of
return loss at 1.25 GHz at tt. Each gate is now fed through 10 kohm, so that
above about 30 MHz it follows its channel (16.9 dB on the schematic). With
one shared p-well on vcm the extracted cell gave 15.35 dB at ss_cold,
because the switches' junctions loaded the pins through the well. Each side
now has a p-well of its own fed from vcm through 10 kohm, which a clamp on
close pulls to vss during calibration (section 2.43). The drawing first put
59 fF of metal across the open switch, which carried data to gp during
calibration. Metal1 on the lower half of the gp columns and the upper half
of the inp columns cut it to 26 fF, and the shorting nfets were widened from
20 to 60 um. Magic's full rules want 0.35 um of bare resistor body, which the
termination legs reach at l = 0.51 um, so each side is 50.8 ohm at tt.

2.29 Bandwidth referred to the pins
-----------------------------------

The bandwidth row was measured on (outp - outn)/(inp - inn), while the eye
and noise rows are referred to the source behind 50 ohm. From the source the
last sign-off design gave 1.018 GHz at ss_hot code 2, so the stretch of
1.1 GHz was not met although this file said so. The ac bench now takes the
bandwidth from (outp - outn)/(sp - sn), normalised to its value at 1 MHz,
and prints the pins' figure beside it (bw_pins_ghz). Gain and peaking stay
referred to the pins, because the pin pole would hide the chain's own
peaking from the source.

2.30 Breakpoints of a quiet PRBS source
---------------------------------------

The top bench took about 110 ps steps through its whole run, also during
the ramps, where its 400 ps limit should have held. Its PRBS7 PWL source ran
from time zero and was only multiplied by zero outside the data windows, so
each of its edges set breakpoints. The source now starts at the data window
(prbs_delay), the mismatch samples calibrate with the source quiet, and the
clock starts two edges before rst_n rises. A ``signoff sim`` of the top bench
at tt then took 12,853 time points and 72 s in place of 36,596 points and
192 s, with the same offsets and trim. The case of data through calibration
is the nominal run of the row offset_isolation, with 2.0 Vpp on the source.
The power-up bench carries no data now and took 40 s in place of 285 s.
With a 400 ps step limit in place of 5 ps the eye bench gave 0.9808 UI
against 0.9772 UI at tt, and the model bench's PRBS15 eye at a 40 ps limit
gave 0.9908 UI against 0.9910 UI at 10 ps.

2.31 Screening the largest draw
-------------------------------

The offset rows of the top bench reached no large draw, because signoff
gives the 8 samples of every corner the same seeds, and the largest of them
was 2.43 mV (1.6 sigma). The largest-draw bench (ocola/largest.py) screens
300 seeds by their pre-trim offset and calibrates the largest on the
transistors. Its first screen took a DC sweep of the input for each seed,
which needed gmin stepping at every point at ff_cold and took 16 s a seed. A
source that drives the input against the output (null_gain) now finds the
offset in one operating point, 1.5 s a seed. The calibration run checks that
its own pre-trim ramp agrees with the screen within 0.1 mV, so that both runs
are known to draw the same devices.

2.32 Outputs of unequal capacitance
-----------------------------------

The layout section called the output routes mirror images, while the
extraction gave outp 26.45 fF and outn 27.87 fF. The n side of each stage
output jogs between two metal4 levels to pass its own feed, and the last core
and load couple outn more strongly to the tail and to pb. outp now widens over
a vss plate in metal3 past the last feed, which gives 27.92 fF and 27.94 fF
(``signoff extract``). The inner stage outputs still carry 3.2 to 4.6 fF more
on the n side, which costs each stage a few percent of its common-mode
rejection and nothing of the rows.

2.33 Drawing the DAC
--------------------

The units first shared drains in continuous rows, which left bit 0 and the
half unit without partners at the centre. Units are now pairs that share
only a source, 0.3 um apart, so any two bits can be neighbours. The left
substrate ring cut the outer contact of the end dummies (an LVS open), and
the dummies now start 0.35 um inside it. The half-step pair at L = 1 um is
2.87 um wide, and the column pitch was raised from 2.0 to 2.5 um. In the
inverters the generator's well reached 0.5 um below the pfet, and the n and
p diffusions were moved 1.0 um apart. Via centres off the 5 nm grid rounded
the pad and the cut apart in the 48-unit fault copy, so they are snapped
first. The extracted outputs carry 4.98 fF on outp and 5.79 fF on outn.
Swapping the two lines at the centre column cut the difference to 0.6 fF but
added about 1 fF to each, so it was not kept.

2.34 Drawing the comparator
---------------------------

The first extraction gave a systematic offset of 1.8 mV (mean of 30 samples,
against 0.01 mV on the schematic). The tail line ran beside p only, q's line
was shorter than p's, and x and y took different tracks. The tail line now
runs between p and q, q's line mirrors p's, and x and y alternate between the
upper and lower track in each channel, which leaves 0.57 to 0.65 mV over the
corners. About 2.6 mV of offset follows from each femtofarad of extra
capacitance on p. The comparator's ramp bench was shortened from 5 to 2.5 us
with the same final step of 0.01 mV a decision, which gave 2.9340 mV against
2.9353 mV over 30 samples at tt.

2.35 Comparator latch at its metastable balance
-----------------------------------------------

With all blocks drawn, the stability bench at ff_cold took 605 s of CPU for
1 ns, against 4.6 s with the comparator's schematic. The operating point put
the comparator's SR latch, which holds its state while the clock is gated,
on its metastable balance (state and stateb at 0.90 V), and the extracted
latch's small asymmetry made it resolve in the transient at a crawl. The
amplifier's fixture now sets the latch low by a .nodeset, and the 14 ns run
took 18.7 s.

2.36 Bias mirrors against their loads
-------------------------------------

The drawn bias missed its row by far. The bias bench loads each output with
the device that uses it at its real drain voltage (a tail unit under its
share of the stage 1 pair, the 14 bleed units of one stage 1 side at the
stage output, bit 5's 32 DAC units at 0.8 V, a stage 1 load on vcm), and gave
-16.6 % at tt and -26.0 % at ss_cold over 8 samples. The tail diode ran at
its Vgs of about 0.75 V while the chain's tails run at 0.19 to 0.41 V, and
the pb replica's input device sat in triode under a diode at pb. The chain's
sizes had absorbed both errors. Three attempts followed, judged on the bias
bench (8 samples) and on the ac and noise benches of the whole circuit.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Bias row, tt / ss_hot / ss_cold / ff_cold (%)
     - Gain ss_hot (dB), bandwidth ss_hot (GHz), peaking ff_cold code 3 (dB)
   * - 0
     - bias as first drawn
     - -16.6 / -18.4 / -26.0 / -16.6
     - 33.55, 1.155, 1.087
   * - 1
     - tail diode under an input replica at vcm, vcm's sink from a plain
       diode of its own, bleed replica level-shifted
     - +8.3 / +5.9 / -9.6 / +10.7
     - 37.68, 0.999, 0.382
   * - 2
     - vcm's sink on nb under replicas at vcm, longer reference and pfet
       mirrors
     - +6.3 / +4.7 / -6.1 / +8.0 (schematic), -4.1 / -4.1 / -5.6 / -5.1
       (extracted)
     - 37.61, 0.995, 0.330

Attempt 2 was kept. A sink straight from vcm latched at power-up (vcm at
0.44 V and the tails off), because a high nb held vcm down, and the replicas
over the sink limit it while vcm is low. The bias bench's start-up run ramps
the supply from zero and finds every output within 1 uV of its operating
point 3 us later, at every corner. In the drawing, a four-finger device at
L = 0.25 um came out of the generator with its gate pads on alternate sides
and left two gates open, so the replicas are single fingers mirrored in
pairs. The follower that holds the bleed replica's drain near vcm first
left it 0.26 V too high at w = 0.5 um, which ran the chain's bleeds 6 % high,
and it is now 1.5 um wide.

2.37 Chain on the accurate bias
-------------------------------

With tail and bleed units at their full 160 and 80 uA the loads carried less
current, so the gain rose by 4 dB and the bandwidth at ss_hot fell to
0.995 GHz. The tail and bleed counts were scaled back to the currents the
chain was sized for, and the loads' Rf was raised again where the peaking
allowed. Each step was judged by ``signoff sim`` of the ac bench with the five
blocks extracted. The tail Vds at ss_cold is from a scratch .op.

.. list-table::
   :header-rows: 1

   * - Tails / bleeds, stages 1 to 4
     - Rf legs, loads 2 / 3 / 4 (um)
     - Bandwidth ss_hot (GHz)
     - Peaking ff_cold code 3 (dB)
     - Gain at ff, 85 C, 1.71 V (dB)
   * - 18/12, 15/10, 14/10, 16/10
     - 0.85 / 0.51 / 0.51
     - 1.271
     - 1.45
     - 29.60
   * - 18/12, 15/10, 14/12, 16/12
     - 0.85 / 0.51 / 0.51
     - 0.913
     - 0.24
     - 33.62
   * - 18/12, 15/10, 14/10, 15/10
     - 0.85 / 0.51 / 0.51
     - 1.241
     - 1.35
     - 29.98
   * - 18/12, 15/10, 13/10, 15/10
     - 0.85 / 0.51 / 0.51
     - 1.128
     - 0.92
     - 30.75
   * - 18/12, 14/10, 13/10, 15/10
     - 0.85 / 0.51 / 0.51
     - 1.072
     - 0.61
     - 31.30
   * - 18/12, 14/10, 13/10, 15/10
     - 1.0 / 0.61 / 0.61
     - 1.108
     - 0.94
     - 31.30

The fourth step left stage 3's tail at 147 mV at ss_cold, under the plan's
150 mV, because stage 2's output sat lower, and stage 2 lost a tail unit in
the fifth. The last step is the design.

2.38 Bias operating point by gmin stepping
------------------------------------------

The first CI run with the kept bias cost 158 CPU minutes. Every operating
point of the whole circuit, and every point of a DC sweep, needed gmin
stepping, even from the point before it, because the bias's follower and
replica loops defeat a plain Newton start (it failed after 500 iterations).
The bias of the first drawing needed none. A .nodeset of every node from the
circuit's own operating point removes it. The model bench now takes an
operating point first and starts its sweeps from it, which cut its DC sweep
from 61 to 26 s at tt (scratch run of the CI run's deck), and the
largest-draw bench starts every seed after the first from the first seed's
point. The model bench's DAC levels came from a sweep of the code on the
whole circuit, 72 s a run. They now come from the DAC's current at every
code with the bias alone, scaled to stage 1's output by the whole circuit's
levels at codes 0 and 63, which takes 14 s. ``make top`` ran the row
offset_isolation's 2.0 Vpp case beside the nominal one, and now runs the
nominal case alone.

2.39 CI over its CPU budget with five drawn blocks
--------------------------------------------------

A clean clone of c3922eb took 38 min 48 s and 234 CPU minutes in
``.ci/run`` (13,480 s user and 536 s system), against the budget of 150.
The top bench's 40 runs held about 145 of those minutes, at 131 s for the
nominal run at tt, because every extracted run evaluates each finger and
each dummy as a device of its own (864 transistors over the five blocks)
and because the logic's XSPICE devices made ngspice cut trtol from 7 to 1
for every node.

Two changes cut it, and no row lost a corner, a sample or a code:

- ``make layout`` now writes each block's extraction through ``signoff
  extract`` and merges each group of transistors with the same model, w, l
  and nets into one device with m and mult equal to the count
  (ocola/merge.py), so the five blocks simulate 153 transistors in place of
  811. mult keeps each merged device's mismatch that of its fingers
  together. Every configuration names the merged netlist as its cell's
  ``extracted``, and signoff's lvs and pex still judge it against the
  schematic and Magic's capacitance.
- The top, power-up and model calibration decks set ``xtrtol=7`` before
  their transient.

The nominal top run at tt (``signoff sim``, alone but for three other runs)
then took 15 s and gave an offset of 0.1723 mV after trim (0.1723 mV
before), trim 32, 42.78 cycles and an eye of 0.964 UI. In a copy without
xtrtol, the merged netlists took 18 s and the unmerged ones 76 s, and both
gave 0.1722 mV before trim, 0.1723 mV after, trim 32, 42.78 cycles and an
eye of 0.958 UI (0.9578 merged, 0.9577 unmerged). Merging therefore moved
no figure beyond its fourth digit, and xtrtol widened the eye by 0.006 UI.
The power-up run at tt took 12 s, against 285 s in the CPU table of
commit 65714f7, with the same offset (0.1723 mV) and trim with and without
xtrtol. The model bench at ff_cold took 67 s, against 171 s in that table
(70 s without xtrtol, with the same summary: yield 100 %, worst residual
0.230 mV, eye 0.9949 UI), and the largest-draw bench at
ff_cold took 158 s for its 300 screens and one calibration. Section 7
gives every bench's time in the CI run that followed.

The first CI run with the merged netlists (commit 9ed34c2, 8.5 minutes and
35 CPU-minutes) failed one fault. The Rf fault drew every Rf leg twice as
long in the layout alone, and the peaking row was to catch it. ``signoff
extract`` writes a netlist only for a layout that matches its schematic, so
the fault's copy had no chain netlist and every ac run stopped without a
figure. The fault, rf_long, now sits in the chain's configuration, where lvs
catches it, and a fault of its own, rf_double, doubles each load's rl in
the chain's schematic, which the load script draws, so that LVS passes and
the peaking row must catch it (3.68 dB at ff_cold code 3 in a ``signoff sim``
of the ac bench on a patched copy).

2.40 Co-simulation stalled by a wide output vector
--------------------------------------------------

With the LOS outputs the logic's output vector grew from 11 to 34 bits, and
the top bench stopped advancing at the first change of an output. A
pass-through module with 32 outputs ran 400 ns in 0.02 s on this machine,
and the same module with 33 outputs stalled at its first edge until the
time-out. Two output vectors of 17 bits each, listed one after the other in
the A-device's bracket, map in the declared order and run normally, so the
wrapper and the LOS bench's sequencer now split their outputs in two.

2.41 Breakpoints of an idle PRBS source
---------------------------------------

The first LOS transistor run took 30 s for its 4 us, at about 120 ps a
step even while the source was quiet, because its PRBS source repeated from
time zero and its edges set breakpoints through the whole run. The source
now holds only the periods of the PRBS phase and starts with it, as the top
bench's does.

2.42 LOS thresholds taken against the held zero
-----------------------------------------------

The zero DAC moves the bias of the coupled inputs, so the coupled voltage
carries the zero as a DC level. The first thresholds and waveform table were
taken on that voltage, which was right at the nominal corner (zero near
mid-scale) and off by up to 50 mV in mismatch samples. The bench now takes
the signal as the coupled voltage less its level at the end of the zero
search. The mismatch samples then showed the next fault, still open: the
zero found while the inputs are held moves by 2 to 8 mV once they are
released (section 10).

2.43 Data through the open switches during calibration
-------------------------------------------------------

With 2.0 Vpp PRBS7 on the source during calibration, data still reached the
stage 1 gates through the open series switches. Each switch's gate, fed
through 10 kohm, followed the pins at data rates, the 40 um lvt clamp held
its p-well on vcm only loosely (170 mVpp), and the drawn metal put 26 fF
between inp and gp. gp - gn carried about 90 mVpp of spikes at the data
edges, and the output at the comparator's sampling instants moved by -86 to
+68 mV from its quiet level at tt and by up to 177 mV at ss_cold, where a
trim step is about 18.6 mV at the output. The votes then followed the bits
under them. The row offset_isolation calibrated one alignment of the data
against the clock, at which the majority held. With the clock moved by 9
and 19 bits, the top bench at tt ended at trims 40 and 48, 2.93 and
5.68 mV, against trim 32 and 0.17 mV with the source quiet, and the
isolation bench counted 13 of 48 votes wrong at tt and 6 at ss_hot.

The changes below were compared on a deck that holds the logic's outputs in
the search state at trim 36 with 2.0 Vpp on the source, as the isolation
bench does, with every block extracted. The spread is the output at the
comparator's sampling instants against its quiet level at tt, and the
return loss is that of the term bench at ff_cold, whose limit is 15 dB.

.. list-table::
   :header-rows: 1

   * - Change
     - Spread at tt (mV)
     - Return loss at ff_cold (dB)
   * - none
     - -86 to +68
     - 17.43
   * - gate and well held through 1 ohm, as a probe of the paths
     - -12 to +12
     - not run
   * - gate clamp 40 um, lvt well clamp 120 um on vcm, 26 fF cross capacitors
     - -17 to +9
     - 15.63
   * - gate clamp 20 um, 200 um switch from gp to gn
     - -10 to +10
     - 15.80
   * - gate clamp 40 um and well clamp 80 um on vss, cross capacitors, drawn
     - -4.0 to +3.5, but -17 to +137 at ss_cold
     - 15.81
   * - the same with the shorting nfets in wells of their own on vcm, drawn
     - -2.5 to +2.3, and within -2.9 to +4.4 at the other corners
     - 16.08

The last row is the termination now. Each switch's gate (40 um) and p-well
(80 um) are clamped to vss by nfets in the substrate outside the deep
n-well, driven by close, where the full supply drives them. A MIM capacitor
of 3.5 by 3.5 um from inn to gp, and one from inp to gn, carries the opposite
pin's data onto the gate as the drawn metal carries its own (26.6 fF of
metal against the capacitor and 1.8 fF of its wiring, extracted). With the
switches' wells on vss the shorting nfets, which shared them, lost their
gate drive to the body effect at ss_cold, so they now sit in p-wells of
their own tied to vcm, parted from the switches' by an n-well strip. The
top bench then ended every calibration with 2.0 Vpp on the source at trim
31 or 32 and at most 0.21 mV, at every corner and at the alignments 0, 9
and 19 bits. In data mode the return loss fell from 17.43 to 16.08 dB at
ff_cold and the bandwidth from the source from 1.098 to 1.090 GHz at
ss_hot, and gain, peaking, eye and noise moved by at most 0.2 %.

3. Budgets not yet met
======================

The figures below miss a budget of the plan while every row of the
specification is met.

.. list-table::
   :header-rows: 1

   * - Budget
     - Figure
     - Run
   * - stage 1 load carries at least half of its side's current (review R5)
     - 38 % at tt and ss_cold
     - scratch .op of the ac bench's fixture, schematic (section 1)
   * - DAC DNL 0.1 mV, about 0.18 of a step at the mid-scale transition
     - sigma 0.11 step over 32 draws, worst 0.25 step
     - dac bench, mid_dnl_lsb, 8 samples at each corner, CI run
   * - comparator input capacitance 10 fF
     - 24 fF a side
     - comparator scratch runs, tt

The stage 1 load keeps 38 % of the side current. In the first build, 10 bleed
units in place of 14 let it keep 55 %, but the noise rose from 236 to
257 uVrms and the gain at ff_cold fell to 30.2 dB (scratch runs of the
schematic with the extracted wire loads as estimates). The DAC's 118 uA a
side at mid-scale moves the load current by 20 % at the ends of its range. Stage 1 is not inductive (gm Rf of 0.4), so peaking does not
follow it, and the top bench's samples calibrate and pass every row with the
trims they reach.

4. Load impedance
=================

The load bench copies each stage's load beside the amplifier and holds the
copy at the DC voltage of its stage output through a large inductor, so the
copy carries the drawn load's current. It measures Z into the output by .ac,
L from the slope of Im(Z) between 10 and 20 MHz and Q as the peak of Im(Z) /
Re(Z). The expression takes the copy's operating point:

   Y = gm + gmb + s Css - (gm + s Csg) s Cgs / (G + s Cgg)

with Cgs, Csg, Css and Cgg from the charge model, each with its overlap
capacitance and Css with the source junction, and G the gate conductance
that Rf and the shunts give at the code, measured on a second copy at 1 MHz.
At low frequency this gives L = (gm Cgs / G - Css) / (gm + gmb)^2, so a load
is inductive where gm Cgs / G exceeds Css.

The rows load_inductance and load_q hold L and peak Q of every inductive load
within 10 % of the expression. The expression leaves out the gate node's
other capacitance (shunt drains and the poly's own capacitance), which moves
Q by a few percent, and the slope between 10 and 20 MHz, which differs from
the derivative at zero by less than 1 %. The agreement seen is 0.4 to 2.2 % in
L and 2.0 to 5.2 % in Q, and 10 % still fails a factor of two in Rf, gm or
Cgs.

Loads 2 and 3 are inductive at every code. Load 4 is inductive at codes 1
to 3 and not at code 0, where both shunts raise its gate conductance above
gm Cgs / Css. Load 1 is not inductive at any code. Its Rf of about 50 ohm
keeps gm Rf near 0.4, so that Rf's noise stays small at the input, and its
node is fast enough without peaking. The figures of every code are in the
sign-off run's values (bench load, tt).

5. Layout
=========

Each analog block is drawn by a script of its own in layout/ with the kit's
device generators in Magic, and layout/draw.tcl holds the primitives that
every script shares (rectangles, vias, taps, placement and the top cell).
The comparator and the bias are drawn the same way, in rows of schematic
devices joined by metal2 tracks, and share layout/tracks.tcl for it.
The scripts read their sizes from the block's schematic, so a resize
redraws by itself, and ``make layout`` writes build/layout/CELL.gds for every
block that a configuration names. The table below gives each block's size
and the matching drawn.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Matching
   * - ocola_term
     - 77.4 x 43.6
     - termination legs side by side between dummy legs, the switches of
       the two sides mirrored about the centre line, each series switch and
       each pair of shorting nfets in a p-well of its own over one deep
       n-well, the calibration clamps in the substrate outside it, and the
       two cross capacitors mirrored
   * - ocola_chain
     - 158.9 x 81.5
     - pairs in ABBA groups with dummies, tails under their pairs, the two
       loads of a stage and their Rf legs mirrored
   * - ocola_dac
     - 47.8 x 37.7
     - 8 x 8 unit array in common centroid (bit 5 on one checkerboard, bit 4
       on half of the other, bits 1 to 3 in pairs mirrored through the
       centre, bit 0 and the half unit at the centre), dummy rows and end
       units, steering pairs as two-finger devices about the bit's node
   * - ocola_comp
     - 16.1 x 26.3
     - input pair in one row D A A B B B B A A D, latch, precharge and
       inverters mirrored about the centre line
   * - ocola_bias
     - 94.0 x 78.6
     - every mirror interdigitated with its diode in rows with dummies at
       the ends, replicas as single fingers mirrored in pairs, the two vcm
       capacitors with their top plates meeting in the middle

In the chain, each stage is a column with its load block over its pair and
tail, stage 1 at the left. Each pair is one row of ABBA groups of four 10 um
fingers a side, with a dummy at each end on the tail net. The tail units sit
in a row under the pair, with vss dummies at the ends and a substrate ring,
and each unit reaches the tail line through its own contacts and via. Each
load block holds the outn half and its mirror image: the bleed in its
n-well, a substrate tie strip, the load fingers between dummies, the Rf legs
side by side with a dummy leg at each end, and the shunts under an n-well tie
bar. The outputs rise in metal 3 to the load pins and run in metal 4 to the
next gates. The n side jogs between two metal4 levels to pass its own feed,
so the inner outputs are not mirror images (section 2.32), and outp widens
over a vss plate at the chain's output so that both outputs carry the same
capacitance.

Every block has a configuration of its own in signoff/, of kind analog,
whose drc (Magic's full rules and the kit's KLayout deck), lvs and row run
on its extracted netlist, and signoff/ocola.toml gives every block its
layout, so every row of the amplifier runs on the five extracted blocks. The
wires between the blocks are still the estimates of cells/ocola.spice. The
picture doc/ocola_layout.png of the five blocks is made by ``make
layout-png``.

6. Crossings
============

``make crossings`` runs the ac, stability, noise, eye, dac and top benches
once without mismatch, and the comparator bench with 5 samples, at the
pairings of the ranges that the locked corners leave out, through
benches/crossings.toml. It ran once with the five blocks drawn, at the
design of section 2.37 and with the top bench's 400 ps step limit, with the
results below. Every row of the specification was met at every crossing.
The top column gives the bit errors and the offset after a quiet
calibration, and in brackets the offset after a calibration with 2.0 Vpp on
the source.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain (dB)
     - Bandwidth from the source, code 2 (GHz)
     - Peaking, worst code (dB)
     - Ringing, code 3 (%)
     - Eye (UI)
     - Noise (uVrms)
     - Top: bit errors, offset (mV)
     - Comparator sigma (mV)
   * - ff, 1.71 V, 85 C, low poly
     - 31.30
     - 1.364
     - 0.00
     - 0.202
     - 0.970
     - 211.0
     - 0, 0.19 (0.19)
     - 3.02
   * - ff, 1.71 V, 85 C, high poly
     - 31.30
     - 1.705
     - 0.00
     - 0.179
     - 0.977
     - 187.0
     - 0, 0.19 (0.19)
     - 3.02
   * - ss, 1.71 V, -40 C, low poly
     - 35.11
     - 1.711
     - 0.00
     - 0.361
     - 0.964
     - 148.5
     - 0, 0.15 (0.15)
     - 3.01
   * - ss, 1.71 V, 85 C, high poly
     - 34.35
     - 1.362
     - 0.00
     - 0.312
     - 0.956
     - 192.5
     - 0, 0.20 (0.20)
     - 3.02
   * - ff, 1.89 V, -40 C, low poly
     - 32.92
     - 2.205
     - 0.00
     - 0.149
     - 0.977
     - 140.3
     - 0, 0.15 (0.15)
     - 2.99

The dac bench's half step read -0.499 to -0.501 codes and its DNL at most
0.025 steps at every crossing. The least gain of all, 31.30 dB, is at fast
devices with 85 C and 1.71 V, and stays as the row gain_fast_hot of the
project's own (ff_cold with temp 85 C and vdd 1.71 V, which the poly corner
does not move).

After the termination's change of section 2.43, the ac and isolation benches
ran again at every crossing through ``signoff sim benches/crossings.toml``,
and ``make crossings`` now includes the isolation bench. The bandwidth from
the source at code 2 was 1.330 to 2.155 GHz, 1 to 3 % under the table above.
No vote of 48 differed from the quiet vote at any crossing, and the output at
the sampling instants stayed within 8.3 mV of its quiet level, the most at
ss, 1.71 V, 85 C with high poly, where the cross capacitors run 11 % above
their typical value. The other benches of the table were not run again.

7. CPU time
===========

One CI run may cost at most 150 CPU-minutes (user and system time of
``.ci/run`` on a clean clone), so that a machine of 2 cores finishes it
within 120 minutes. The tables below are generated by ``make cputime``
(ocola/cputime.py) from the run folders and reports of the CI run of a
clean clone behind the README's table, and from the user and system time
that ``.ci/run`` writes at its end. A run's time is the time from its command
line to the last line of its log. Every ngspice run holds one thread, and
signoff runs as many at once as the machine has cores, so these wall times
are close to each run's CPU time, though runs that share the cores slow
each other. The command benches (model, largest, logic, flow) run several
tools inside one run. The second table gives the wall time of each
configuration's checks as the report gives it; the faults rebuild and rerun
in copies, so their runs are in that table alone.

.. include:: cpu_time.rst

Before section 2.39 the top bench's runs set CI's time: a clean clone of
c3922eb took 234 CPU-minutes, 145 of them in the top bench's 40 runs.

The CI run behind the table, of a clean clone at 17e4ed3, took 199.3
CPU-minutes (192.0 user, 7.4 system) and 34 min 48 s, so the budget is
missed. The change of section 2.43 added 8 calibrations with 2.0 Vpp on the
source (row offset_isolation_aligned, 205 to 298 s each, 2,063 s in all) and
the isolation bench (4 runs, 629 s). The benches that were there before took
1.2 to 2.2 times as long as in the CI run of 7970cbb (eye 40 to 71 s, los
593 to 1,015 s, flow 275 to 417 s, largest 725 to 1,025 s), so this machine
ran slower, and the work of 7970cbb alone would have cost about 154
CPU-minutes on it. The CI run of deb9adc, the same circuits and benches
before the change of ``make top`` below, took 189.7 CPU-minutes on the same
machine. Three attempts to shorten the calibrations with data are recorded,
each on the top bench at tt with the clock moved by 19 bits, the second and
third as wall time beside a run of the deck as it is.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - ``make top``, CI's first step, runs the nominal case at one alignment
       in place of the three of the sweep
     - two runs of about 60 s less, kept
   * - relative tolerance 2e-3 in place of 1e-3
     - 8 % shorter, but the search ended at trim 31 in place of 32 and the
       eye moved from 0.923 to 0.871 UI, so dropped
   * - Gear integration in place of trapezoidal
     - 19 % longer, dropped

A calibration with data costs about 250 s against about 60 s for a quiet
one, because every PRBS edge in its 2.7 us sets steps of its own. The 12 such
runs hold 52 CPU-minutes, and they are what a later change must shorten.

8. Behavioural model
====================

model/ocola_model.va is one OpenVAF module of the whole amplifier. The
termination, the pin capacitance and the capacitance behind the switches
load the pins, and a first-order pole carries the pins to the gates, which
short ties to zero. The input-referred offset adds at the gates. Each stage
limits as vl tanh(a x / vl) and then filters through its load's pole pair
and peaking zero and the next node's real pole. The DAC's level at stage 1's
output enters at the port dac. The model card carries it as a table of the
trim code, taken from the transistors at every code, so the model sees each
carry's DNL, and adds the half step. A port gives the input-referred state
of stage 1 (the residual). The comparator is
a tanh of the output plus its own offset, sampled by an XSPICE flip-flop on
the falling clock edge while comp_en is high. The real rtl/ocola_cal.sv runs
in Icarus through d_cosim, so the model holds no cross, timer or transition.

The model bench (ocola/model.py, decks in benches/model) fits every
parameter at the corner that it is given. Its block runs hold the five
extracted blocks, a 50 ohm source a side and 50 fF a side, trim 32.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Block run
   * - termination, pin capacitance, series R and C
     - .ac, pins against the source, fitted up to 3 GHz
   * - gate pole
     - .ac, gates against the pins
   * - gain, pole pair, zero and real pole of each stage, every code
     - .ac, each stage's output against its input, fitted up to 3 GHz
   * - limiting level of each stage
     - DC sweep of the gates over +-0.3 V in 5 mV steps, half the swing at
       the ends
   * - DAC level at every code, half step
     - DC sweep of the trim code from 0 to 63, with half_step low and high
   * - offset sigma
     - .op of the schematic (gm, W, L and m of every pair, load and bleed),
       and a transient of an evaluating comparator

The offset sigma is the Pelgrom sum with the kit's Vth matching constants,
read from its models_global.spice. A chain device's threshold error moves
its current by gm dVth into its stage's output, so it is referred to the
stage's input by gm / gm_in and to the chain's input by the gains ahead.
The termination, the switches, the Rf resistors and the shunts carry no DC
current, and the tails move only the common mode, so they add nothing. The
comparator's latch devices are referred by their integrated gm (section
2.23). The 300 draws use one fixed seed, each device its own normal draw, and
each draw is calibrated after its own reset in one transient of 576 us. The
residual is read after the release, and the yield counts residuals of
1.0 mV or less.

The table below gives the model bench's figures of the CI run at commit
65714f7, when the chain alone was drawn. The datasheet's section 4.2 gives
the model's offsets and bandwidths against the transistors in the run behind
the README's table, generated from it. The transistors' bandwidth is taken from
the open-circuit source, so it includes the input network and is lower than
the ac bench's from the pins.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - bandwidth at code 2, model / transistors (GHz)
     - 1.588 / 1.559
     - 1.038 / 1.018
     - 1.566 / 1.565
     - 2.772 / 2.758
   * - offset sigma before trim, chain / comparator at its input (mV)
     - 1.498 / 2.53
     - 1.516 / 2.53
     - 1.527 / 2.52
     - 1.500 / 2.54
   * - DC gain from the gates
     - 48.1
     - 47.8
     - 49.0
     - 40.4
   * - DAC step and range below zero, input-referred (mV)
     - 0.356 / 11.0
     - 0.404 / 12.5
     - 0.324 / 10.0
     - 0.304 / 9.41
   * - largest draw / worst residual (mV)
     - 5.06 / 0.257
     - 5.10 / 0.285
     - 5.12 / 0.246
     - 5.05 / 0.277

Every draw calibrated to within 0.29 mV, and no search ended at 0 or 63.
The largest draw of 5.1 mV is 3.4 sigma and lies at half the DAC's range at
ff_cold, where the range is least. The PRBS15 eye of the model is 0.98 to
0.99 UI, with no mismatch and trim 32. With the DAC bit-5 fault (48 units)
the yield fell to 18 % at tt, 11 % at ss_hot, 25 % at ss_cold and 28 % at
ff_cold (``signoff sim`` of the model bench on a patched copy), because the
codes near mid-scale are missing.

9. Calibration logic
====================

The logic's testbench (benches/logic/ocola_cal_tb.sv) runs rtl/ocola_cal.sv
in Icarus around a behavioural chain with a 0.4 mV step, a gain of 79 and a
comparator with 1 mV of offset, and a behavioural LOS comparator
(benches/logic/ocola_los_model.sv). Its 3987 checks cover every code from 0
to 63 and offsets beyond both ends (cal_limit), a sweep of 167 offsets
across the range, each of the 36 decisions inverted in turn, pairs of
inverted decisions, resets at points of both searches and of data mode, the
clock stopped in reset and after cal_done, and the 96-cycle limit. For the
LOS part they cover the zero search at every code and beyond both ends with
each of its 24 decisions inverted, every output in every state, the sign and
tap with and without los, the window rule at 7 and 8 hits and at decisions
256 and 257, and los_level changing within a window. In a run of
benches/logic.py no check failed, the longest calibration took 67 rising
edges from the release, and the swept residuals ran from -0.53 to +0.46
steps with a mean of -0.037 steps. A half-step cell drawn the wrong way
would move that mean by half a step, and the bench allows 0.1. The reset
test checks all 34 output bits at every falling edge, with resets in both
searches and in data mode, and none was unknown. The comp_sense fault fails
876 checks of the previous bench and the los_window fault fails 10.

The flow script (flow/run.py) takes the RTL through the stock flow on
sky130hd on a die of 125 um square, with its slow and fast Liberty views as the
flow's two corners and a hold margin of 0.1 ns, and times the routed block
with OpenSTA and the flow's extracted parasitics at each corner with a 5 %
derate. The kit has no view at 1.71 V or 85 C, so the slow view is
ss, 100 C, 1.60 V and the fast view ff, -40 C, 1.95 V, both outside the
specification's range. The die is fixed at 125 um square, because at 30 %
utilisation a met4 strap fell on the core's right edge and left metal3
spacing violations against the pins there. The logic then fills 34 % of the
core. In a run of flow/run.py the worst max-type slack at both corners is
the 5 ns bound on the reset's spread (3.66 ns slow, 4.44 ns fast), with no
violation. Hold keeps 0.75 ns at slow and 0.10 ns at
fast, which is the margin that the flow repairs to. The GDS gets no DRC or
LVS of its own, because the flow's LVS fails as installed.


10. Loss-of-signal detector
===========================

ocola_los (cells/ocola_los.spice) is a StrongARM comparator with two
nfet_01v8_lvt pairs whose drain currents add on the latch nodes. The
signal pair is coupled to stage 2's outputs (mid2p, mid2n, now ports of the
chain with labels in its layout) through 100 fF MIM capacitors and biased by
symmetric PMOS pseudo-resistors on a replica bias. The reference pair sits on
a symmetric ladder of identical res_high_po units fed by one nbd unit
(3.75 uA), with taps at 5, 7, 10, 14 and 20 units either side of its
middle, so successive taps are 3 dB apart within 0.1 dB, and a crossbar sets
the reference's sign. A six-bit current DAC steers between two resistors
that bias the coupled inputs, and so sets the zero, and PMOS switches tie the
coupled inputs to that bias while los_hold_n is low. The cell stays a
schematic with estimated wires until the macro is assembled
(signoff/pending).

The logic (rtl/ocola_cal.sv) searches the zero after the trim search, with
the inputs still tied and the coupled inputs held, one settling cycle and
three votes a bit, and calibration now ends after 66.78 cycles (top bench,
tt). In data mode it decides on every cycle, alternates the sign, counts
hits over windows of 256 decisions, calls the signal present at 8 hits and
raises the reference by one tap while los is high. The logic bench runs
3987 checks, and the los_window fault, which decides presence from the count
before a window's last decision, fails 10 of them.

The los bench (ocola/los.py) runs the whole amplifier at the corner with a
sequencer of its own in d_cosim (benches/los/ocola_los_probe.sv): a zero
search on held inputs, three periods of PRBS7 at 16 mVpp with the data rate
0.25 % above 50 times the clock, then for every tap and sign a
successive-approximation search of the amplitude of square plateaus that
alternate with the sign. The thresholds come from the searches' decisions
against the recorded coupled voltage, and the table of that voltage over
every phase of the PRBS period comes from the middle periods, leaving out
3 ns after each clock edge. Every real decision on PRBS7 must agree with the
thresholds at one common sampling delay, which came out near 0.5 ns after
the falling clock edge. The real logic then runs in Icarus
(benches/logic/ocola_los_stats_tb.sv) on a comparator model that draws from
that table (ocola/losstats.py): level sweeps in 0.1 dB steps held for two
windows, eight responses each way a code, and 10^6 decisions with a free
clock and with clocks locked at mid-bit and at the bit boundary. A separate
AC deck gives the coupling's corner, its attenuation and the cell's load on
each stage 2 output.

The nominal runs of the los bench (``signoff sim``, schematic of ocola_los
with the other blocks extracted) gave the figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rise error (dB)
     - Hysteresis (dB)
     - Response (us)
     - False edges
     - Corner (MHz)
     - Load (fF)
   * - tt
     - -1.1
     - 2.6
     - 19.96
     - 0
     - 0.165
     - 6.45
   * - ss_hot
     - -1.6
     - 2.9
     - 18.68
     - 0
     - 0.185
     - 6.47
   * - ss_cold
     - -1.0
     - 2.0
     - 19.76
     - 0
     - 0.104
     - 6.51
   * - ff_cold
     - -0.6
     - 2.2
     - 19.96
     - 0
     - 0.147
     - 6.46

Four mismatch samples at tt miss los_threshold. The zero found with the
coupled inputs held does not hold once they are released: the thresholds
of the two signs then differ by 2 to 16 mV at the comparator, where the
nominal run differs by 1.7 mV, and the rise error reaches -3.0, -1.5 and
-3.9 dB, while the fourth sample's sweep stops with los still low at
2.0 mVpp at code 0. The rows los_threshold, los_hysteresis and los_corner
stay pending after this first attempt. The next attempt is to search the
zero with the coupled inputs released, on the pseudo-resistors' bias, which
needs the coupling to settle between the search's steps.

The hysteresis lies under the 3 dB of the ladder (2.0 to 2.9 dB at the
nominal corners), because a free clock walks its phase slowly and the hits
of a window cluster: a window reaches 8 hits at the best phases, so los
falls early, and misses at the worst, so it rises late.

The LOS bench took 54 s at tt alone on the machine (30 s for its transistor
run, 1 s for the AC deck and 16 s for the logic in Icarus). In the CI run of
commit 7970cbb, with every bench sharing the 8 cores, its 8 runs took 593 s
of wall time and the longest 85 s (section 7), so the budget of 60
CPU-seconds a run holds alone and not under that load. The whole CI run
took 71.7 CPU-minutes. The top bench's calibration is 24 cycles longer, and
its plan moved by 1 us. ocola_los's load on stage 2 took the bandwidth at
ss_hot from 1.108 to 1.098 GHz (0.9 %, within the 3 % budget), so the
stretch bandwidth row, which gates nothing, is now missed.
