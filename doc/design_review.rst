.. ============================================================================
.. design_review.rst   Review findings on the OCOLA plan
.. ============================================================================

=====================
OCOLA design review
=====================

1. Findings
===========

The plan was reviewed before design work, by hand calculation from the kit's
model and mismatch parameters. Each finding below was fixed in the plan, and
no limit was eased. The last two columns name the run that covers the finding
and whether that run holds at tt today. Every run named here was made by
``signoff run``, on the extracted gain chain with the other blocks as
schematics with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 22 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Holds at tt
   * - R1
     - Four stages budgeted as gm_in/(gm_L + gmb_L) lose 2 to 4 dB to gds
       of the pair, load and bleed, so the gain falls under 30 dB.
     - high
     - Stages sized from the gm/ID tables with gds counted, pairs at
       L = 0.25 um where DIBL binds.
     - ac bench, gain row, every corner.
     - yes (see section 2)
   * - R2
     - A sign-only search truncates and leaves up to a full step, which with
       the comparator's offset breaks 1.0 mV at ss_hot.
     - high
     - Half-step cell on during the search, comparator sigma target 3 mV.
       The cell itself was corrected again, see case C1.
     - top bench, offset row, 8 samples a corner. comparator bench, 30
       samples.
     - yes
   * - R3
     - The DAC range shrinks at ff_cold, where gm_in1 is largest, while the
       chain's pre-trim sigma is 2 to 3 mV.
     - high
     - One stage 1 operating point, I_lsb tied to stage 1's gm, a range of
       4 sigma, cal_limit flags a search that ends at 0 or 63.
     - top bench, offset_pre row at ff_cold. model bench, model_yield row,
       300 draws at every corner with the offset sigma summed over every
       chain and comparator device (design notes, section 8).
     - yes (every draw within 0.29 mV, the largest of 5.1 mV at half the
       range at ff_cold)
   * - R4
     - Four stacked stages with m near 1 peak by 2.9 to 3.3 dB at the
       high-Rf corners.
     - high
     - m of at least 2.0 a stage at code 3 at ss_cold and ss_hot.
     - ac bench, peaking row, every code and corner. stability bench, every
       code and corner.
     - yes
   * - R5
     - With a light stage 1 load the DAC's current moves the operating point
       and the gain.
     - medium
     - Stage 1 load carries at least half of its side's current, and every
       bench uses the whole ocola cell with trim 32.
     - ac, eye and stability benches on the ocola cell.
     - the rows hold, but the stage 1 load keeps 37 % of its side's current
       since the resize for noise (design notes, sections 2.14 and 3)
   * - R6
     - A shorting gate across live pins leaves 0.8 mV of data in the
       calibration, and a transmission gate barely conducts at ss_cold.
     - medium
     - Series switches open during calibration, shorting switches tie the
       stage 1 gates to vcm, the termination stays on the pins.
     - top bench, PRBS7 at the source throughout calibration, every corner.
     - yes
   * - R7
     - A 1.0 mV residual offset costs 0.11 UI of duty-cycle distortion, which
       the eye bench without mismatch cannot see.
     - medium
     - DDJ budget of 0.10 UI, eye held on the trimmed mismatch samples by the
       row eye_trimmed.
     - eye bench, every corner. top bench eye_ui, 8 samples a corner.
     - yes
   * - R8
     - ngspice refers noise to the source behind 50 ohm, where the pins'
       budget doubles.
     - medium
     - Noise budgeted at the source, amplifier under 4.5 nV/rtHz at the pins.
     - noise bench, every corner, with the pins-referred figure beside it.
     - yes
   * - R9
     - The planted faults of the first plan would pass every row.
     - medium
     - Bit 5 drawn with 48 units, and Rf doubled in every load.
     - signoff faults check. The Rf fault rf_double sizes every Rf leg
       twice as long in the chain's schematic, which the load script draws
       (Rf 30 to 50 % higher, layout and schematic matching), and the
       peaking row catches it at ff_cold code 3 (3.68 dB in a ``signoff
       sim`` of the ac bench on a patched copy). The layout fault rf_long
       draws the legs twice as long as the schematic's, and lvs of the
       chain catches it, as it catches the tail-via fault. The DAC fault is
       caught by the model bench's model_yield row, and the logic's
       comp_sense fault by the logic bench.
     - yes, every fault is caught in ``signoff run``
   * - R10
     - CI time rests on the top bench holding 120 s at tt.
     - low
     - Budget counts the faults, bench CPU times are listed.
     - design notes, section 7, and CI's wall time.
     - CI's wall time holds (23 and 27 minutes on 8 cores in two runs), the top bench does not
       (336 s at tt on the extracted chain, design notes section 7)

2. Cases from the second review
===============================

A second reading of the plan raised the cases below. Each was run on the
shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The plan's half-unit cell adds +I/2 in the direction of a rising code,
       so the search keeps a code up to 2.5 units off, 0.69 mV at ss_hot.
     - high
     - The half-step cell is one full unit. It is steered to outn while
       half_step is high and split equally otherwise, which moves the
       threshold by half a step against the rising code.
     - dac bench, row dac_half_step (a shift of -0.4 to -0.6 code steps at
       every corner). The logic bench shows the residual centred on zero
       over 167 offsets (mean -0.037 steps, allowed 0.1), and the model
       bench's 300 calibrations stay within 0.29 mV at every corner.
   * - C2
     - With discharged coupling capacitors at power-up, vcm collapses and a
       calibration started 10 us after the supply trims the wrong offset.
     - high
     - The coupling capacitance and the minimum rst_n low time are
       specified in the README. The powerup bench starts from discharged
       capacitors and calibrates after that time.
     - powerup bench, row offset_powerup, every corner.

3. Findings on the first build
==============================

The whole amplifier was run at extra corners that cross poly resistance
against the transistors, on the schematic without mismatch. The locked corners
were then changed so that ss_hot takes low poly and ff_cold takes high poly,
and no limit was eased. The last column names the run that covers each
finding now, on the extracted chain.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - At ss, 1.71 V, 85 C with low poly the noise bench gave 314 uVrms
       (limit 300) and the ac bench 0.879 GHz at code 2. At ff, 1.89 V,
       -40 C with high poly, peaking reached 1.26 dB at code 3.
     - high
     - Stage 1 widened for gm and gain, bleeds at twice the current
       density, stages 2 and 3 scaled up, shorter pairs in stages 3 and 4,
       Rf set stage by stage against the peaking at ff_cold. See the design
       notes, section 2.14.
     - noise, bandwidth and peaking rows at the new corners on the
       extracted chain, ``signoff run``. The crossings by ``make
       crossings``, design notes section 6.
   * - V2
     - The load bench ran by hand only, and its 14 nH was half of
       C/(gm1 gm2), because that form leaves out 1/gm1 in series with Rf.
     - medium
     - The load bench is a row of its own. It holds each inductive load's
       L and Q within 10 % of the expression from its operating point,
       which takes the charge model's own Cgs, Csg and Css with the overlap
       and junction capacitance.
     - rows load_inductance and load_q at tt, every code.
   * - V3
     - Peaking stays under 0.01 dB at every code at tt, so the code buys
       bandwidth without peaking and there is room to raise Rf.
     - low
     - Rf was raised stage by stage until code 3 at ff_cold, where the
       largest gm meets the highest Rf, held 1.5 dB with margin. Peaking at
       tt stays under 0.01 dB, because the spread of gm Rf between tt and
       ff_cold leaves no more room.
     - peaking row at ff_cold code 3 and the ac bench at tt, every code.
   * - V4
     - A clean clone ran CI in 7 minutes on 8 cores (51 CPU minutes), and
       the layout checks and extracted runs had to keep it near 30 minutes.
     - low
     - Devices are drawn with the schematic's finger widths and as few
       fingers as the matching allows, and the stability bench steps at
       5 ps.
     - CI's wall time and the CPU table of the design notes, section 7.

4. Review of the signed-off design and of the second phase
==========================================================

The signed-off design was read again (netlists, benches, layout script and
measurement code), and the plan's second phase was reviewed by hand
calculation before any of it was built. The table below gives each finding
and the run that covers it now, with every analog block drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The series input switches sat near threshold, with their source at
       vcm over a grounded body: 104 ohm at ss_cold and 87 ohm at ss_hot
       from an .op, not the 19 to 28 ohm of the cell's comment. They hid
       the chain's own peaking of 1.6 dB at ff_cold code 3.
     - high
     - Switches in p-wells over a deep n-well, the wells at vcm, 28 fingers
       of 11 um. Loads retuned for peaking (design notes, sections 2.27 and
       2.37).
     - row term_series of the termination's configuration at ss_cold and
       ss_hot, extracted. peaking row at every code and corner.
   * - D2
     - The bandwidth row was referred to the pins and the eye and noise to
       the source, and from the source the stretch was missed.
     - medium
     - Bandwidth measured from the source and normalised at 1 MHz, gain and
       peaking from the pins.
     - ac bench, rows bandwidth and bandwidth_stretch.
   * - D3
     - The offset rows reached no large pre-trim draw, and DNL was printed
       at mid-scale alone.
     - medium
     - A bench screens 300 seeds and calibrates the largest on the
       transistors. The DAC's level at every code comes from the
       transistors into the model, and DNL is taken at every transition.
     - row offset_largest at ff_cold and ss_hot (largest bench). rows dac_dnl
       and dac_dnl_corners of the DAC's configuration. model bench,
       model_yield row.
   * - D4
     - outn carried 1.4 fF more than outp.
     - low
     - outp widens over a vss plate at the chain's output. The inner stage
       outputs still differ by 3 to 5 fF (design notes, section 2.32).
     - extracted chain netlist (``signoff extract``).
   * - D5
     - One CI run cost 173 CPU minutes, and the eye bench stepped at 5 ps.
     - medium
     - Quiet calibration for the mismatch samples, data through calibration
       as a nominal run, PRBS sources that start at their window, eyes over
       two PRBS7 periods at a 400 ps step limit. With all five blocks drawn
       (234 CPU minutes), each extraction's parallel transistors merged
       into one device and trtol restored on the decks with the logic
       (design notes, section 2.39): 41.6 CPU minutes and 9 min 52 s on
       8 cores.
     - ``time .ci/run`` on a clean clone at 7fa0d58 and the CPU table,
       design notes section 7.
   * - D6
     - ``make top`` failed on a fresh clone, because it built no layout.
     - low
     - ``make top`` and ``make sim`` build every layout that a configuration
       names, and CI runs ``make top`` first.
     - .ci/run.
   * - D7
     - 2.0 Vpp data at power-up reaches the stage 1 gates through the open
       series switches, and at some clock alignments the votes follow it
       (5.68 mV at tt).
     - high
     - Gate and well clamps to vss, cross capacitors.
     - offset_isolation_aligned and isolation_votes.
   * - S1
     - A LOS window of 32 decisions with a quarter of them as hits gives a
       false los every 1.2 ms with strong data.
     - high
     - Windows of 256 decisions, present at 8 hits or more.
     - logic bench (window rule at 7 and 8 hits, los_window fault), and the
       los bench's 10^6 decisions with a free clock and clocks locked at
       mid-bit and at the bit boundary: no edge at any corner (los_false,
       design notes section 10).
   * - S2
     - A background loop with a clock locked to the data random-walks the
       trim with a three-sigma dead band.
     - high
     - Windows of 65,536 decisions with a six-sigma dead band.
     - not built yet (signoff/pending, bg_locked).
   * - S3
     - A trim move from 31 to 32 under live data puts 5 mV at the pins for
       80 ps through bit skew.
     - high
     - Trim bits retimed at the DAC by one register on one clock branch.
     - not built yet (signoff/pending, function_modes and eye_modes).
   * - S4
     - The second phase lengthens the top bench, which was already most of
       CI's time.
     - high
     - As D5.
     - ``time .ci/run`` and the CPU table, design notes section 7.
   * - S5
     - A trim move shifts stage 2's output and a DC-coupled LOS comparator's
       zero by up to 3.6 dB.
     - medium
     - LOS comparator AC-coupled to stage 2 with a corner under 1 MHz.
     - los_corner (0.10 to 0.19 MHz at the nominal corners) and
       los_threshold. The zero no longer follows the trim, but in
       mismatch samples it moves when the coupled inputs are released
       after the zero search, so los_threshold stays pending (design notes
       section 10).

The drawing of the blocks also changed the bias. Its mirrors had run the
chain's tails 6 to 15 % and its bleeds 13 to 23 % under their design
currents, because the diodes ran at other drain voltages than their copies,
and the chain's sizes had absorbed the errors. The bias now makes nb and pb
under replicas of stage 1, and the chain's counts were scaled to the currents
it was sized for (design notes, sections 2.36 and 2.37). The rows
bias_mirror_error, bias_mirror_error_corners and bias_startup of the bias's
configuration cover it.
