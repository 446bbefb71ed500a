.. ============================================================================
.. datasheet.rst   OCOLA limiting amplifier datasheet
.. ============================================================================

==========================================================
OCOLA 1.25 Gb/s limiting amplifier with offset calibration
==========================================================

1. Description
==============

OCOLA is a 1.25 Gb/s limiting amplifier IP on SKY130 for the receive path of
a PON or SFP transceiver. It is placed between the transimpedance amplifier
and the clock and data recovery (CDR). The gain chain has four DC-coupled CML
stages. Each load is a gyrator-C active inductor, an nfet_01v8_lvt whose gate
is fed from vdd through a res_high_po resistor Rf, and two binary-weighted
pfet_01v8 shunts across Rf set the peaking from the code pins peak[1:0]. A
pfet_01v8 bleed beside each load carries part of the side current, so that
the stack of load, next pair and tail fits in 1.71 V at -40 C.

At power-up the amplifier opens its series input switches, ties the first
stage's gates to vcm and measures its own offset with a StrongARM comparator
at the chain's output. A successive-approximation search trims the offset
with a six-bit current DAC at the first stage's output, and only then are
the inputs reconnected and cal_done asserted. While the offset is measured,
the open switches' gates and wells are clamped to vss and two cross
capacitors cancel the data that the switches' wiring carries to the first
stage's gates, so calibration works with up to 2.0 Vpp of data already
present on the link.

The block diagram is shown below.

::

                vcm                         injn/injp
    inp o--+--R50    series    +--------+    |    +--------+   +--------+   +--------+
           |         switches  | stage 1|----+----| stage 2|---| stage 3|---| stage 4|--+--o outp/outn
    inn o--+--R50    ----------|        |         |        |   |        |   |        |  |   (50 fF each)
                     shorting  +--------+         +--------+   +--------+   +--------+  |
                     to vcm             ^ ocola_dac, 6 bits + half step         ocola_comp
                                        |                                         |
    ibias o--> ocola_bias: nb (tails), pb (bleeds), nbd (DAC), vcm                  v comp
    clk, rst_n o--> ocola_cal --> short, comp_en, trim[5:0], half_step, cal_done, cal_limit

The five analog blocks are drawn, and their layouts are shown below.

.. figure:: ocola_layout.png
   :width: 640px

   Layouts of the termination, the gain chain (stage 1 at the left), the
   DAC, the comparator and the bias, from left to right, each drawn by its
   script in layout/. The picture is made by ``make layout-png``.

The calibration logic is placed and routed by the stock OpenROAD flow on
sky130hd, as shown below.

.. figure:: ocola_cal_layout.png
   :width: 400px

   Routed calibration logic ocola_cal, 125 um square, from flow/run.py in
   the sign-off run. The picture is made by ``make flow-png``.

2. Pins
=======

The IP has the pins listed below. Logic pins are 1.8 V CMOS. The levels of
outp and outn are given in section 8.4.

.. list-table::
   :header-rows: 1
   :widths: 14 10 46 10 10 10

   * - Pin
     - Direction
     - Function
     - Min
     - Typ
     - Max
   * - vdd
     - supply
     - supply voltage (V)
     - 1.71
     - 1.80
     - 1.89
   * - vss
     - supply
     - ground
     -
     - 0
     -
   * - inp, inn
     - input
     - data from the TIA, AC-coupled off chip, terminated by 50 ohm to vcm
       on each side, coupling capacitance on each side (nF)
     -
     -
     - 100
   * - outp, outn
     - output
     - CML data to the CDR, load on each side (fF)
     -
     - 50
     -
   * - ibias
     - input
     - reference current into the pin (uA)
     -
     - 50
     -
   * - clk
     - input
     - calibration clock (MHz)
     -
     - 25
     -
   * - rst_n
     - input
     - low holds the calibration logic in reset, the rising edge starts a
       calibration
     -
     -
     -
   * - peak[1:0]
     - input
     - peaking code, 0 for the least peaking and 3 for the most
     - 0
     - 2
     - 3
   * - cal_done
     - output
     - high once the output carries trimmed data
     -
     -
     -
   * - cal_limit
     - output
     - high when the search ended at code 0 or 63, so the offset may be out
       of the DAC's range
     -
     -
     -
   * - trim[5:0]
     - output
     - calibration code, for test, 32 in reset
     - 0
     -
     - 63
   * - los
     - output
     - high while the signal at the pins is below the LOS threshold, valid
       once cal_done is high, high in reset
     -
     -
     -
   * - los_level[1:0]
     - input
     - LOS threshold code (section 7), taken at the end of a window
     - 0
     - 0
     - 3

The analog top cell ocola (cells/ocola.spice) and the calibration logic
ocola_cal (rtl/ocola_cal.sv) are joined by the nets below. Every logic
output drives gates inside the analog blocks.

.. list-table::
   :header-rows: 1

   * - Logic port
     - Analog top port
     - Function
   * - short
     - short
     - opens the series switches and ties the stage 1 gates to vcm
   * - comp_en
     - comp_en
     - lets clk reach the comparator
   * - trim[5:0]
     - d5 to d0
     - DAC code, steered so that a higher code raises outp - outn
   * - half_step
     - half
     - moves the DAC output by half a step during the search
   * - comp
     - comp
     - comparator decision, high when outp is above outn
   * - peak[1:0]
     - peak1, peak0
     - peaking code, taken from the IP pins directly
   * - los_en
     - los_en
     - lets clk reach the LOS comparator
   * - los_hold_n
     - los_hold_n
     - low ties the LOS comparator's coupled inputs to their bias, through
       the calibration
   * - los_sel_n[5:0]
     - los_selz_n, los_sel4_n to los_sel0_n
     - one-hot reference tap, active low, los_selz_n for zero reference
   * - los_pos_n, los_neg_n
     - los_pos_n, los_neg_n
     - sign of the reference, exactly one low
   * - los_zero[5:0], los_zero_n[5:0]
     - los_z5 to los_z0, los_zb5 to los_zb0
     - zero code of the LOS comparator and its complement
   * - los_comp
     - los_comp
     - LOS comparator decision, high when the coupled signal plus the zero
       and the reference is above zero

3. Operating conditions
=======================

The IP is specified over the conditions below.

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - supply vdd
     - 1.71
     - 1.80
     - 1.89
     - V
   * - temperature
     - -40
     - 27
     - 85
     - C
   * - reference current into ibias
     -
     - 50
     -
     - uA
   * - calibration clock clk
     -
     - 25
     -
     - MHz
   * - data rate
     -
     - 1.25
     -
     - Gb/s
   * - source impedance on inp and inn, each side
     -
     - 50
     -
     - ohm
   * - coupling capacitance on inp and inn, each side
     -
     -
     - 100
     - nF
   * - rst_n low after vdd and ibias are valid
     - 1
     -
     -
     - ms
   * - load on outp and outn, each side
     -
     - 50
     -
     - fF

4. Electrical characteristics
=============================

4.1 Characteristics over the corners
------------------------------------

Every figure is from one sign-off run at the corners below, the CI run of a
clean clone at the commit that last changed a circuit, bench, model or
layout script. The corners cross
poly resistance against the transistors because Rf sets each load. ss_hot
has low Rf and gives the least bandwidth and the most noise, ff_cold has high
Rf and the fastest devices and gives the most peaking, and ss_cold holds the
headroom.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Poly resistance and capacitance
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - ss_hot
     - ss
     - 1.71
     - 85
     - low
   * - ss_cold
     - ss
     - 1.71
     - -40
     - high
   * - ff_cold
     - ff
     - 1.89
     - -40
     - high

The table below gives every row of the specification and every row of
the project's own, with the worst figure over the corners and the run that
gave it. Where a row has several runs at tt (codes or mismatch samples), the
typical figure is the worst of them. Rows with mismatch ran 8 fixed seeds at
each corner, and the comparator 30. The five analog blocks are drawn, so
every transistor run simulates their extracted netlists with capacitance
only, each group of parallel transistors merged into one device of the same
count and mismatch, and the wires between the blocks are estimates. The last column names
the netlist of each run. Offset and noise are referred to the input, differential. Each offset is
measured at the corner of its calibration. Noise is referred to the
open-circuit source behind 50 ohm on each side, with the source and the
termination included. It is an estimate from .noise with the clock stopped,
because ngspice has no periodic noise analysis and its devices are silent in
a transient. Stretch rows are printed and gate nothing.

.. generated: electrical, by python3 -m ocola.datasheet from the sign-off run, do not edit

.. list-table::
   :header-rows: 1
   :widths: 10 30 12 12 14 22

   * - Row
     - Parameter
     - Limit
     - Worst
     - Typical (tt)
     - Run of the worst
   * - function_typical
     - whole circuit with its logic, calibrated, then PRBS7 data sampled at the output
     - at most 0 bits
     - 0 bits
     - 0 bits
     - top bench, tt, ocola_term and ocola_chain and ocola_dac and ocola_comp and ocola_bias extracted, the rest schematic
   * - function
     - whole circuit with its logic, calibrated, then PRBS7 data sampled at the output
     - at most 0 bits
     - 0 bits, worst of 4
     - 0 bits
     - top bench, tt, ocola_term and ocola_chain and ocola_dac and ocola_comp and ocola_bias extracted, the rest schematic
   * - offset
     - input-referred offset after calibration, every mismatch draw
     - at most 1 mV
     - 0.1855 mV, worst of 32
     - 0.1607 mV (tt sample 3, worst of 8)
     - top bench, ss_hot sample 3, ocola_term and ocola_chain and ocola_dac and ocola_comp and ocola_bias extracted, the rest schematic
   * - offset_stretch
     - input-referred offset after calibration, every mismatch draw
     - at most 0.5 mV (stretch)
     - 0.1855 mV, worst of 32
     - 0.1607 mV (tt sample 3, worst of 8)
     - top bench, ss_hot sample 3, ocola_term and ocola_chain and ocola_dac and ocola_comp and ocola_bias extracted, the rest schematic
   * - offset_pre
     - input-referred offset before trim, printed beside the calibrated offset
     - printed only (stretch)
     - 2.506 mV, worst of 32
     - 2.445 mV (tt sample 4, worst of 8)
     - top bench, ss_cold sample 4, ocola_term and ocola_chain and ocola_dac and ocola_comp and ocola_bias extracted, the rest schematic
   * - cal_cycles
     - 25 MHz clock cycles from reset release to calibration done
     - at most 96 cycles
     - 66.78 cycles, worst of 4
     - 66.78 cycles
     - top bench, tt, ocola_term and ocola_chain and ocola_dac and ocola_comp and ocola_bias extracted, the rest schematic
   * - supply
     - supply current in data mode, averaged over a transient window
     - at most 13 mA
     - 10.61 mA
     - 10.61 mA
     - top bench, tt, ocola_term and ocola_chain and ocola_dac and ocola_comp and ocola_bias extracted, the rest schematic
   * - gain
     - differential gain from the input pins, default peaking code
     - at least 30 dB
     - 32.92 dB, worst of 4
     - 34.3 dB
     - ac bench, ff_cold code=2, ocola_term and ocola_chain and ocola_dac and ocola_comp and ocola_bias extracted, the rest schematic
   * - bandwidth
     - -3 dB bandwidth into 50 fF per side, default peaking code
     - at least 0.8 GHz
     - 1.09 GHz, worst of 4
     - 1.601 GHz
     - ac bench, ss_hot code=2, ocola_term and ocola_chain and ocola_dac and ocola_comp and ocola_bias extracted, the rest schematic
   * - bandwidth_stretch
     - -3 dB bandwidth into 50 fF per side, default peaking code
     - at least 1.1 GHz (stretch)
     - 1.09 GHz, worst of 4
     - 1.601 GHz
     - ac bench, ss_hot code=2, ocola_term and ocola_chain and ocola_dac and ocola_comp and ocola_bias extracted, the rest schematic
   * - peaking
     - gain peaking above the low-frequency gain, every peaking code
     - at most 1.5 dB
     - 0.8963 dB, worst of 16
     - 0 dB (tt code=0, worst of 4)
     - ac bench, ff_cold code=3, ocola_term and ocola_chain and ocola_dac and ocola_comp and ocola_bias extracted, the rest schematic
   * - stability
     - chain output deviation from its final value later than 2 ns after a small input step, in percent of the step's output, every peaking code
     - at most 5 %
     - 0.4104 %, worst of 16
     - 0.2796 % (tt code=0, worst of 4)
     - stability bench, ss_cold code=0, ocola_term and ocola_chain and ocola_dac and ocola_comp and ocola_bias extracted, the rest schematic
   * - eye
     - horizontal eye opening, 20 mVpp PRBS7 source through 50 ohm per side, 80 ps edges
     - at least 0.75 UI
     - 0.9319 UI, worst of 4
     - 0.9636 UI
     - eye bench, ss_hot, ocola_term and ocola_chain and ocola_dac and ocola_comp and ocola_bias extracted, the rest schematic
   * - noise
     - input-referred noise 1 MHz to 1 GHz, source and termination included, .noise with the clock stopped
     - at most 300 uVrms
     - 217.5 uVrms, worst of 4
     - 168.3 uVrms
     - noise bench, ss_hot, ocola_term and ocola_chain and ocola_dac and ocola_comp and ocola_bias extracted, the rest schematic
   * - comparator_offset
     - StrongARM comparator input offset, sigma over mismatch draws
     - at most 5 mV
     - 2.34 mV
     - 2.34 mV
     - comparator bench, tt, sigma of 30 samples, ocola_comp extracted, the rest schematic
   * - model_bandwidth
     - model -3 dB bandwidth against the transistors at the same corner, default code
     - at most 10 %
     - 2.525 %, worst of 4
     - 1.556 %
     - model bench, ss_hot, model, fitted to block runs of the extracted blocks
   * - model_yield
     - share of 300 fixed-seed offset draws that the model calibrates to 1.0 mV or less
     - at least 100 %
     - 100 %, worst of 4
     - 100 %
     - model bench, tt, model, fitted to block runs of the extracted blocks
   * - model_eye
     - model horizontal eye opening, 20 mVpp PRBS15 source through 50 ohm per side
     - at least 0.75 UI
     - 0.9838 UI, worst of 4
     - 0.9902 UI
     - model bench, ss_hot, model, fitted to block runs of the extracted blocks
   * - logic_bench
     - self-checking Icarus bench of the calibration logic around a model of the chain
     - at most 0 checks
     - 0 checks
     - 0 checks
     - logic bench, tt, RTL in Icarus
   * - logic_reset
     - outputs that are unknown after reset in Icarus
     - at most 0 outputs
     - 0 outputs
     - 0 outputs
     - logic bench, tt, RTL in Icarus
   * - flow_violations
     - routing DRC violations of the calibration logic in the stock OpenROAD flow
     - at most 0 violations
     - 0 violations
     - 0 violations
     - flow bench, tt, routed logic on sky130hd
   * - flow_setup_slow
     - worst setup slack at the slow corner with a 5% derate
     - at least 0 ns
     - 3.663 ns
     - 3.663 ns
     - flow bench, tt, routed logic on sky130hd
   * - flow_hold_slow
     - worst hold slack at the slow corner with a 5% derate
     - at least 0 ns
     - 0.7532 ns
     - 0.7532 ns
     - flow bench, tt, routed logic on sky130hd
   * - flow_setup_fast
     - worst setup slack at the fast corner with a 5% derate
     - at least 0 ns
     - 4.438 ns
     - 4.438 ns
     - flow bench, tt, routed logic on sky130hd
   * - flow_hold_fast
     - worst hold slack at the fast corner with a 5% derate
     - at least 0 ns
     - 0.0989 ns
     - 0.0989 ns
     - flow bench, tt, routed logic on sky130hd
   * - los_threshold
     - level at which los rises against its code's value (4.0, 5.6, 8.0 and 11.3 mVpp at the pins), worst code
     - -2 to 2 dB
     - open, in signoff/pending
     - 
     - los bench, unmet in mismatch samples at tt
   * - los_hysteresis
     - ratio of the level at which los falls to the level at which it rises, worst code
     - 2 to 5 dB
     - open, in signoff/pending
     - 
     - los bench, unmet in mismatch samples at tt and at ss_cold
   * - los_response
     - time for los to rise after the signal stops and to fall after it starts, at twice the fall level, worst code
     - at most 25 us
     - 19.96 us, worst of 4
     - 19.96 us
     - los bench, tt, ocola_term and ocola_chain and ocola_dac and ocola_comp and ocola_bias extracted, the rest schematic
   * - los_false
     - edges of los in 10^6 decisions of PRBS7 data at twice the fall level, free clock and clocks locked to the data at several phases
     - at most 0 edges
     - 0 edges, worst of 4
     - 0 edges
     - los bench, tt, ocola_term and ocola_chain and ocola_dac and ocola_comp and ocola_bias extracted, the rest schematic
   * - function_modes
     - bit errors of 20 mVpp PRBS7 data with both comparators clocking and the trim stepping from 31 to 32 and back during the data
     - at most 0 bits
     - open, in signoff/pending
     - 
     - modes bench, not built yet
   * - eye_modes
     - horizontal eye of 20 mVpp PRBS7 data through 50 ohm per side with both comparators clocking and the trim stepping from 31 to 32 and back
     - at least 0.75 UI
     - open, in signoff/pending
     - 
     - modes bench, not built yet
   * - bg_recovery
     - time for the background loop to bring a 3 mV input offset step back within 1.0 mV, balanced data at 10 mVpp at the pins, worst of 100 seeds
     - at most 30 ms
     - open, in signoff/pending
     - 
     - bgloop bench, not built yet
   * - bg_locked
     - trim moves over 1000 windows with the clock locked to the data, sampling mid-bit and at the bit boundary
     - at most 0 moves
     - open, in signoff/pending
     - 
     - bgloop bench, not built yet
   * - eye_trimmed
     - horizontal eye of the calibrated circuit with mismatch, 20 mVpp PRBS7 source through 50 ohm per side
     - at least 0.75 UI
     - 0.9314 UI, worst of 32
     - 0.9522 UI (tt sample 5, worst of 8)
     - top bench, ss_hot sample 5, ocola_term and ocola_chain and ocola_dac and ocola_comp and ocola_bias extracted, the rest schematic
   * - offset_largest
     - input-referred offset after calibration of the draw with the largest pre-trim offset of 300 screened seeds
     - at most 1 mV
     - 0.07487 mV, worst of 2
     - not run at tt
     - largest bench, ss_hot, ocola_term and ocola_chain and ocola_dac and ocola_comp and ocola_bias extracted, the rest schematic
   * - offset_largest_pre
     - input-referred offset before trim of the largest of 300 screened draws, printed beside its calibrated offset
     - printed only (stretch)
     - 4.142 mV, worst of 2
     - not run at tt
     - largest bench, ss_hot, ocola_term and ocola_chain and ocola_dac and ocola_comp and ocola_bias extracted, the rest schematic
   * - offset_isolation
     - input-referred offset after a calibration with 2.0 Vpp PRBS7 on the source throughout
     - at most 1 mV
     - 0.197 mV, worst of 4
     - 0.1723 mV
     - top bench, ss_hot cal_amp=2.0, ocola_term and ocola_chain and ocola_dac and ocola_comp and ocola_bias extracted, the rest schematic
   * - offset_isolation_aligned
     - input-referred offset after a calibration with 2.0 Vpp PRBS7 on the source throughout, the clock moved by 9 and 19 bits against the data
     - at most 1 mV
     - 0.2051 mV, worst of 8
     - 0.1723 mV (tt cal_amp=2.0 cal_shift=9, worst of 2)
     - top bench, ss_hot cal_amp=2.0 cal_shift=9, ocola_term and ocola_chain and ocola_dac and ocola_comp and ocola_bias extracted, the rest schematic
   * - isolation_votes
     - comparator votes that differ from the quiet vote with the trim held about 2 and 3 steps either side of the null and 2.0 Vpp PRBS7 on the source, short high
     - at most 0 votes
     - 0 votes, worst of 4
     - 0 votes
     - isolation bench, tt, ocola_term and ocola_chain and ocola_dac and ocola_comp and ocola_bias extracted, the rest schematic
   * - offset_powerup
     - offset after a calibration released 1 ms after power-up, coupling capacitors of 100 nF starting empty
     - at most 1 mV
     - 0.197 mV, worst of 4
     - 0.1723 mV
     - powerup bench, ss_hot, ocola_term and ocola_chain and ocola_dac and ocola_comp and ocola_bias extracted, the rest schematic
   * - dac_half_step
     - shift of the DAC output by half_step, in code steps, against the rising code
     - -0.6 to -0.4 codes
     - -0.5642 codes, worst of 32
     - -0.5355 codes (tt sample 6, worst of 8)
     - dac bench, ss_cold sample 6, ocola_dac and ocola_bias extracted, the rest schematic
   * - gain_fast_hot
     - differential gain at fast devices, 85 C and 1.71 V, high poly, default peaking code
     - at least 30 dB
     - 31.3 dB
     - not run at tt
     - ac bench, ff_cold code=2 temp=85 vdd=1.71, ocola_term and ocola_chain and ocola_dac and ocola_comp and ocola_bias extracted, the rest schematic
   * - load_inductance
     - inductance of every inductive load against its expression from the operating point, every peaking code
     - -10 to 10 %
     - -2.138 %, worst of 11
     - -2.138 % (tt code=3, worst of 11)
     - load bench, tt code=3, ocola_term and ocola_chain and ocola_dac and ocola_comp and ocola_bias extracted, the rest schematic
   * - load_q
     - peak Q of every inductive load against its expression from the operating point, every peaking code
     - -10 to 10 %
     - -5.154 %, worst of 11
     - -5.154 % (tt code=2, worst of 11)
     - load bench, tt code=2, ocola_term and ocola_chain and ocola_dac and ocola_comp and ocola_bias extracted, the rest schematic
   * - los_load
     - capacitance that ocola_los puts on each stage 2 output, 100 MHz to 1.25 GHz, clock stopped
     - at most 10 fF
     - 6.506 fF, worst of 4
     - 6.453 fF
     - los bench, ss_cold, ocola_term and ocola_chain and ocola_dac and ocola_comp and ocola_bias extracted, the rest schematic
   * - los_corner
     - high-pass corner of the coupling from stage 2 to the LOS comparator's signal pair
     - at most 1 MHz
     - open, in signoff/pending
     - 
     - los bench, unmet in mismatch samples at tt
   * - chain_bandwidth
     - -3 dB bandwidth of the drawn chain from the stage 1 gates to the outputs, loaded by the comparator and 50 fF a side, default peaking code, extracted
     - at least 0.8 GHz
     - 1.198 GHz, worst of 4
     - 1.811 GHz
     - chain bench, ss_hot code=2, extracted
   * - term_return_loss
     - differential return loss at the pins against 100 ohm, worst from 10 MHz to 1.25 GHz, data mode, stage 1 as the load, extracted
     - at least 15 dB
     - 16.08 dB, worst of 4
     - 17.36 dB
     - term bench, ff_cold, extracted
   * - term_series
     - on-resistance of one series switch in data mode, at vcm, extracted
     - at most 30 ohm
     - 26.25 ohm, worst of 2
     - not run at tt
     - term bench, ss_hot, extracted
   * - dac_dnl
     - largest differential nonlinearity over every code transition, in code steps, extracted
     - at most 0.5 steps
     - 0.1861 steps, worst of 8
     - 0.1861 steps (tt sample 8, worst of 8)
     - dac bench, tt sample 8, extracted
   * - dac_dnl_corners
     - largest differential nonlinearity over every code transition, in code steps, extracted, at every corner
     - at most 0.5 steps
     - 0.2419 steps, worst of 32
     - 0.1861 steps (tt sample 8, worst of 8)
     - dac bench, ff_cold sample 8, extracted
   * - comparator_offset_drawn
     - StrongARM comparator input offset, sigma over mismatch draws, extracted
     - at most 5 mV
     - 2.34 mV
     - 2.34 mV
     - comparator bench, tt, sigma of 30 samples, extracted
   * - comparator_offset_corners
     - StrongARM comparator input offset, sigma over mismatch draws, extracted, at every corner
     - at most 5 mV
     - 2.35 mV, worst of 4
     - 2.34 mV
     - comparator bench, ss_hot, sigma of 30 samples, extracted
   * - bias_mirror_error
     - largest error of any output current of the bias against its design value, with ibias at 50 uA, extracted
     - -10 to 10 %
     - -5.467 %, worst of 8
     - -5.467 % (tt sample 8, worst of 8)
     - bias bench, tt sample 8, extracted
   * - bias_mirror_error_corners
     - largest error of any output current of the bias against its design value, with ibias at 50 uA, extracted, at every corner
     - -10 to 10 %
     - -7.03 %, worst of 32
     - -5.467 % (tt sample 8, worst of 8)
     - bias bench, ss_cold sample 8, extracted
   * - bias_startup
     - largest distance of nb, pb, nbd and vcm from their operating points 3 us after a 1 us supply ramp from zero, extracted
     - at most 1 mV
     - 3.075e-07 mV, worst of 4
     - 6.769e-08 mV
     - bias bench, ff_cold, extracted

.. end of generated: electrical

4.2 Offset against the model
----------------------------

The behavioural model draws 300 offsets at a fixed seed at each corner and
calibrates each draw with the real logic. Its offset sigma is the Pelgrom sum
over every device of the chain and the comparator. The table below sets the
model's pre-trim sigma and its calibrated draws against the top bench's
mismatch samples. The offset_pre and offset rows hold magnitudes, so the top
bench's spread is given as the RMS of its samples. The model and its fit are
described in the OCOLA design notes, section 8.

.. generated: offset, by python3 -m ocola.datasheet from the sign-off run, do not edit

.. list-table::
   :header-rows: 1

   * - Corner
     - Model sigma before trim (mV)
     - Top bench RMS before trim (mV, samples)
     - Model largest before trim (mV)
     - Top bench largest before trim (mV)
     - Model largest after trim (mV)
     - Top bench largest after trim (mV)
     - Model draws at 1.0 mV or less after trim (%, draws)
   * - tt
     - 1.51
     - 1.46 (8)
     - 5.10
     - 2.44
     - 0.27
     - 0.16
     - 100.0 (300)
   * - ss_hot
     - 1.53
     - 1.46 (8)
     - 5.14
     - 2.46
     - 0.27
     - 0.19
     - 100.0 (300)
   * - ss_cold
     - 1.53
     - 1.47 (8)
     - 5.14
     - 2.51
     - 0.22
     - 0.14
     - 100.0 (300)
   * - ff_cold
     - 1.51
     - 1.46 (8)
     - 5.09
     - 2.46
     - 0.23
     - 0.14
     - 100.0 (300)

The model's figures are from the model bench's runs at each corner (draws.csv and summary.txt). The top bench's figures are the rows offset_pre and offset of the top bench at its mismatch samples (ocola_term and ocola_chain and ocola_dac and ocola_comp and ocola_bias extracted, the rest schematic).

.. end of generated: offset

The model's -3 dB bandwidth is compared with the transistors' at every
corner and code below. The model_bandwidth row holds code 2.

.. generated: model_bandwidth, by python3 -m ocola.datasheet from the sign-off run, do not edit

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Model (GHz)
     - Transistors (GHz)
     - Error (%)
   * - tt
     - 0
     - 1.459
     - 1.436
     - +1.63
   * - tt
     - 1
     - 1.533
     - 1.509
     - +1.57
   * - tt
     - 2
     - 1.626
     - 1.601
     - +1.56
   * - tt
     - 3
     - 1.743
     - 1.716
     - +1.58
   * - ss_hot
     - 0
     - 1.061
     - 1.035
     - +2.51
   * - ss_hot
     - 1
     - 1.086
     - 1.060
     - +2.40
   * - ss_hot
     - 2
     - 1.117
     - 1.089
     - +2.52
   * - ss_hot
     - 3
     - 1.153
     - 1.126
     - +2.45
   * - ss_cold
     - 0
     - 1.936
     - 1.905
     - +1.65
   * - ss_cold
     - 1
     - 2.046
     - 2.012
     - +1.66
   * - ss_cold
     - 2
     - 2.173
     - 2.137
     - +1.69
   * - ss_cold
     - 3
     - 2.318
     - 2.279
     - +1.73
   * - ff_cold
     - 0
     - 2.330
     - 2.307
     - +0.98
   * - ff_cold
     - 1
     - 2.498
     - 2.473
     - +1.02
   * - ff_cold
     - 2
     - 2.691
     - 2.668
     - +0.88
   * - ff_cold
     - 3
     - 2.907
     - 2.886
     - +0.73

Both bandwidths are taken from the open-circuit source with 50 ohm and 50 fF a side. The transistors' are from the model bench's block run of each corner, on the extracted blocks, and the model's from the model bench's runs at each corner (draws.csv and summary.txt).

.. end of generated: model_bandwidth

5. Typical curves
=================

The gain of the amplifier at each peaking code is shown below.

.. generated: figure_gain, by python3 -m ocola.datasheet from the sign-off run, do not edit

.. figure:: datasheet/gain.png
   :width: 640px

   Differential gain from the pins against frequency at every peaking code, 50 fF a side, ac bench at tt and ss_hot, codes 0 to 3 (ocola_term and ocola_chain and ocola_dac and ocola_comp and ocola_bias extracted, the rest schematic).

.. end of generated: figure_gain

The eye at the corner with the least bandwidth is shown below.

.. generated: figure_eye, by python3 -m ocola.datasheet from the sign-off run, do not edit

.. figure:: datasheet/eye.png
   :width: 640px

   Eye of outp - outn for a 20 mVpp PRBS7 source, folded at 800 ps over the last 254 unit intervals, horizontal opening 0.932 UI, eye bench at ss_hot (ocola_term and ocola_chain and ocola_dac and ocola_comp and ocola_bias extracted, the rest schematic).

.. end of generated: figure_eye

The input-referred noise density is shown below. The noise row integrates
the solid curves.

.. generated: figure_noise, by python3 -m ocola.datasheet from the sign-off run, do not edit

.. figure:: datasheet/noise.png
   :width: 640px

   Input-referred noise density with the clock stopped, referred to the open-circuit source behind 50 ohm a side (solid, integrated from 1 MHz to 1 GHz in the legend) and to the pins (dashed), an estimate from .noise, noise bench at tt and ss_hot (ocola_term and ocola_chain and ocola_dac and ocola_comp and ocola_bias extracted, the rest schematic).

.. end of generated: figure_noise

The offset before and after trim is shown below, for the top bench's samples
and for the model's draws.

.. generated: figure_offset_histogram, by python3 -m ocola.datasheet from the sign-off run, do not edit

.. figure:: datasheet/offset_histogram.png
   :width: 640px

   Magnitude of the input-referred offset before and after trim, pooled over tt, ss_hot, ss_cold and ff_cold. Samples from the rows offset_pre and offset of the top bench at 32 mismatch samples (ocola_term and ocola_chain and ocola_dac and ocola_comp and ocola_bias extracted, the rest schematic). Model draws from the model bench's runs at each corner (draws.csv and summary.txt). The half-normal takes the RMS of the four corners' model sigma.

.. end of generated: figure_offset_histogram

6. Calibration sequence
=======================

The calibration logic runs from clk at 25 MHz and updates its outputs on the
rising edge. The DAC and the chain settle while clk is high, the comparator
evaluates while clk is low, and the logic samples comp at the next rising
edge. Each bit is kept on the majority of five comparisons, so that a few
wrong decisions near the threshold do not move the code. While half_step is
high the threshold moves by half a DAC step, so the search rounds to the
nearest code instead of truncating.

The steps of a calibration are listed below, one rising edge of clk a
cycle, from the first rising edge after rst_n rises.

.. list-table::
   :header-rows: 1

   * - Step
     - Cycles
     - Action
   * - Reset
     -
     - rst_n low. short, comp_en, half_step, cal_done and cal_limit are low
       and trim is 32.
   * - Start
     - 1
     - short and half_step are asserted. The series switches open and the
       stage 1 gates are tied to vcm.
   * - Isolate
     - 4
     - The chain settles with its inputs tied.
   * - Bits 5 to 0
     - 6 x 6
     - comp_en is asserted. For each bit the trial bit is set, the chain
       settles for one cycle, and five comparisons decide the bit.
   * - LOS bits 5 to 0
     - 6 x 4
     - comp_en is deasserted and los_en asserted, with the inputs still
       tied and the LOS comparator's coupled inputs held at their bias. The
       zero reference is selected. For each bit of los_zero the trial bit
       is set, one cycle settles, and three comparisons decide the bit.
   * - Release
     - 2
     - half_step, short and los_en are deasserted and the inputs are
       reconnected. The LOS inputs stay held while stage 2 settles.
   * - Done
     -
     - cal_done is asserted, and cal_limit is asserted if trim is 0 or 63.
       los_hold_n rises and the LOS comparator decides on every cycle.
       trim and los_zero are held until rst_n falls.

cal_done rises on the 67th rising edge after rst_n rises, 66 cycles or
2.64 us after the first, against the specification's 96 cycles. The
cal_cycles row of section 4.1 is measured from the release of rst_n, so it
adds the time to the first rising edge of clk. The offset comparator's
clock is gated off in data mode, so it neither kicks back into the output
nor adds noise. The LOS comparator decides on every cycle in data mode, so
clk must run for los to follow the signal. clk may stop while rst_n is
low.

The calibration of the top bench at tt with 2.0 Vpp PRBS7 data on the
source throughout is shown below. With that data present, no comparator
vote differs from the quiet vote while the trim is held two and three steps
either side of the null (row isolation_votes), and calibrations with the
clock moved by 9 and 19 bits against the data meet the offset limit at every
corner (row offset_isolation_aligned).

.. generated: figure_trace, by python3 -m ocola.datasheet from the sign-off run, do not edit

.. figure:: datasheet/trace.png
   :width: 640px

   Calibration with 2.0 Vpp PRBS7 data present at the source. The panels show the trim code, the comparator's decision comp with short and cal_done above it, and the differential output, from 100 ns before the release of rst_n at 540 ns, top bench at tt with cal_amp = 2.0, the run of the row offset_isolation (ocola_term and ocola_chain and ocola_dac and ocola_comp and ocola_bias extracted, the rest schematic).

.. end of generated: figure_trace

7. Loss-of-signal detector
==========================

The loss-of-signal detector senses stage 2's outputs, where the chain is
still linear at the highest level, through a second clocked comparator
(ocola_los). The comparator has two input pairs whose currents add: a
signal pair coupled to stage 2 through 100 fF with a high-pass corner well
under 1 MHz, and a reference pair on a ladder of res_high_po units fed by a
current mirrored from ibias. The coupling removes stage 2's DC offset, so
neither the trim nor the half step moves the detector's zero. The
comparator's own offset is trimmed by a six-bit zero DAC at the end of the
start-up calibration (section 6).

In data mode the logic clocks the comparator on every cycle of clk and
alternates the reference's sign, so successive decisions ask whether stage
2's output is above +Vth and below -Vth. A decision is a hit when the answer
is yes. The signal is present in a window of 256 decisions (10.24 us) that
holds 8 hits or more. los falls at the end of a window with the signal and
rises at the end of a window without it, so it answers within two windows.
While los is high the reference is one tap, 3 dB, higher, which gives the
hysteresis. los_level may change at any time and takes effect at the end of
the window in progress.

The levels of the four codes are given below, differential peak to peak at
the pins.

.. list-table::
   :header-rows: 1

   * - los_level
     - los rises at (mVpp)
     - los falls at (mVpp)
   * - 0
     - 4.0
     - 5.6
   * - 1
     - 5.6
     - 8.0
   * - 2
     - 8.0
     - 11.3
   * - 3
     - 11.3
     - 16.0

In mismatch samples at tt the comparator's zero moves once its coupled inputs
are released, so the level at which los rises falls up to 4.6 dB below the
table, and in one sample los stays low. At ss_cold the hysteresis of code 0
is 1.9 dB, under the 2 dB that los_hysteresis asks. The rows los_threshold,
los_hysteresis and los_corner are therefore unmet.

The levels measured at every corner are listed below.

.. generated: los_levels, by python3 -m ocola.datasheet from the sign-off run, do not edit

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Table rise (mVpp)
     - Rise (mVpp)
     - Fall (mVpp)
     - Hysteresis (dB)
     - los rises after (us)
     - los falls after (us)
   * - tt
     - 0
     - 4.0
     - 3.52
     - 5.04
     - 3.10
     - 20.0
     - 11.0
   * - tt
     - 1
     - 5.6
     - 5.05
     - 7.05
     - 2.90
     - 18.7
     - 9.8
   * - tt
     - 2
     - 8.0
     - 7.21
     - 10.19
     - 3.00
     - 18.1
     - 10.8
   * - tt
     - 3
     - 11.3
     - 10.07
     - 14.56
     - 3.20
     - 18.1
     - 9.4
   * - ss_hot
     - 0
     - 4.0
     - 3.33
     - 4.81
     - 3.20
     - 18.0
     - 10.5
   * - ss_hot
     - 1
     - 5.6
     - 4.88
     - 6.81
     - 2.90
     - 18.7
     - 9.8
   * - ss_hot
     - 2
     - 8.0
     - 6.89
     - 9.62
     - 2.90
     - 18.1
     - 10.2
   * - ss_hot
     - 3
     - 11.3
     - 9.62
     - 13.90
     - 3.20
     - 18.1
     - 9.4
   * - ss_cold
     - 0
     - 4.0
     - 3.78
     - 4.70
     - 1.90
     - 19.8
     - 10.5
   * - ss_cold
     - 1
     - 5.6
     - 4.99
     - 7.05
     - 3.00
     - 18.7
     - 9.8
   * - ss_cold
     - 2
     - 8.0
     - 7.21
     - 9.84
     - 2.70
     - 18.1
     - 10.2
   * - ss_cold
     - 3
     - 11.3
     - 10.07
     - 14.06
     - 2.90
     - 18.1
     - 9.4
   * - ff_cold
     - 0
     - 4.0
     - 3.91
     - 5.15
     - 2.40
     - 20.0
     - 11.0
   * - ff_cold
     - 1
     - 5.6
     - 5.35
     - 7.47
     - 2.90
     - 18.7
     - 9.8
   * - ff_cold
     - 2
     - 8.0
     - 7.73
     - 10.31
     - 2.50
     - 18.1
     - 10.2
   * - ff_cold
     - 3
     - 11.3
     - 10.55
     - 14.90
     - 3.00
     - 18.1
     - 9.4

The levels and responses come from the real logic in Icarus on the comparator model of the los bench at every corner, nominal devices (ocola_term and ocola_chain and ocola_dac and ocola_comp and ocola_bias extracted, the rest schematic). Amplitudes are differential peak to peak at the pins, and the responses are the worst of eight events each way at twice the fall level.

.. end of generated: los_levels

The thresholds are measured on the transistors at each corner, on square
plateaus through the whole amplifier, and the comparator's input is
recorded over two periods of PRBS7 at 16 mVpp. The share of hits at each
amplitude follows from the two, and the real logic then runs in Icarus
on a comparator model drawn from them. The share of hits against
amplitude is shown below.

.. generated: figure_los_share, by python3 -m ocola.datasheet from the sign-off run, do not edit

.. figure:: datasheet/los_share.png
   :width: 640px

   Share of hits against the PRBS7 amplitude at the pins for each reference tap, the sign alternating and the clock free against the data, from the thresholds and waveform of the los bench at every corner (ocola_term and ocola_chain and ocola_dac and ocola_comp and ocola_bias extracted, the rest schematic). The dotted line is 8 hits in 256.

.. end of generated: figure_los_share

The transfer from amplitude to los at tt is shown below for every code.

.. generated: figure_los_transfer, by python3 -m ocola.datasheet from the sign-off run, do not edit

.. figure:: datasheet/los_transfer.png
   :width: 640px

   los against the amplitude at the pins for every code, rising amplitude solid and falling dashed, from the real logic on the comparator model of the los bench at tt (ocola_term and ocola_chain and ocola_dac and ocola_comp and ocola_bias extracted, the rest schematic).

.. end of generated: figure_los_transfer

With strong data a window holds about 45 % hits with a clock free against
the data and about 25 % with a clock locked to it at the bit boundary, so a
window of strong data never fails. The los_false row counts the edges of
los over 10^6 decisions with a free clock and with clocks locked at mid-bit
and at the bit boundary.

8. Application information
==========================

8.1 Input coupling
------------------

The inputs are AC-coupled off chip with at most 100 nF on each side. With a
50 ohm source, each coupling capacitor sees the source and the 50 ohm
termination in series, so the high-pass corner is 1/(2 pi x 100 ohm x
100 nF), 15.9 kHz. A smaller capacitor raises the corner and shortens the
charging time at power-up.

8.2 Power-up and rst_n
----------------------

At power-up the coupling capacitors charge from vcm through the 50 ohm
terminations, which pulls vcm away from its final value until they are
charged. A calibration in that time trims the wrong offset, so rst_n must
stay low for at least 1 ms after vdd and ibias are valid. The powerup bench
starts with empty 100 nF capacitors and releases rst_n after 1 ms, and its
offset is held by the row offset_powerup in section 4.1. A new calibration
is started by taking rst_n low and releasing it. The trim is held after
calibration while the DAC's step changes with temperature, so the offset rows
of section 4.1 hold at the temperature and supply of the calibration. A large
change of temperature calls for a new calibration.

rst_n is asynchronous and may be released at any phase of clk. Its release
reaches every register of the logic within 5 ns in the routed block, and the
isolate step asserts short and half_step on each of its cycles, so a register
that leaves reset one edge late still starts the search with the inputs
isolated. The data path stays connected while rst_n is low, untrimmed, and
trim holds 32.

8.3 Choice of peaking code
--------------------------

The rows of section 4.1 take the default code 2, except peaking and
stability, which hold at every code. A higher code gives more bandwidth, and
the peaking that it costs is largest at ff_cold, where Rf is high and the
devices are fast. The table below gives the gain, bandwidth and peaking at
every code and corner, so that a code can be chosen for the channel ahead of
the amplifier. The peaking and stability rows hold at every code, so any
code can be used. The code is read directly by the loads and can be changed
in operation, while a change of code does not call for a new calibration,
because the shunts carry no DC current.

.. generated: codes, by python3 -m ocola.datasheet from the sign-off run, do not edit

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Gain from the pins (dB)
     - Bandwidth from the source (GHz)
     - Peaking from the pins (dB)
   * - tt
     - 0
     - 34.30
     - 1.436
     - 0.00
   * - tt
     - 1
     - 34.30
     - 1.510
     - 0.00
   * - tt
     - 2
     - 34.30
     - 1.601
     - 0.00
   * - tt
     - 3
     - 34.30
     - 1.718
     - 0.00
   * - ss_hot
     - 0
     - 34.35
     - 1.036
     - 0.00
   * - ss_hot
     - 1
     - 34.35
     - 1.061
     - 0.00
   * - ss_hot
     - 2
     - 34.35
     - 1.090
     - 0.00
   * - ss_hot
     - 3
     - 34.35
     - 1.126
     - 0.00
   * - ss_cold
     - 0
     - 35.11
     - 1.907
     - 0.00
   * - ss_cold
     - 1
     - 35.11
     - 2.013
     - 0.00
   * - ss_cold
     - 2
     - 35.11
     - 2.138
     - 0.07
   * - ss_cold
     - 3
     - 35.11
     - 2.281
     - 0.27
   * - ff_cold
     - 0
     - 32.92
     - 2.309
     - 0.00
   * - ff_cold
     - 1
     - 32.92
     - 2.475
     - 0.11
   * - ff_cold
     - 2
     - 32.92
     - 2.668
     - 0.40
   * - ff_cold
     - 3
     - 32.92
     - 2.888
     - 0.90

The figures are measured from the raw files of the ac bench at every corner and code (ocola_term and ocola_chain and ocola_dac and ocola_comp and ocola_bias extracted, the rest schematic), with 50 fF a side. The bandwidth is referred to the open-circuit source behind 50 ohm a side and normalised to its own value at 1 MHz, as the eye and noise rows are.

.. end of generated: codes

8.4 CDR interface
-----------------

outp and outn are CML outputs. The rows are specified with 50 fF on each
side, so the CDR's input and its wiring should stay within that load, and
the CDR should sense the outputs differentially. When a pair device turns
off, the bleed of its side has nowhere to go, because the NMOS load can only
source current, and that output rises until the bleed enters triode. The
high level therefore lies much farther above the level at rest than the low
level lies below it, so the outputs are not symmetric about their common
mode. A CDR with a single-ended or DC-coupled input must allow for this. The
table below gives the levels in full limiting at each corner.

.. generated: cdr_limiting, by python3 -m ocola.datasheet from the sign-off run, do not edit

.. list-table::
   :header-rows: 1

   * - Corner
     - outp = outn at rest (V)
     - High level (V)
     - Low level (V)
     - Swing of outp - outn (Vpp)
     - (high + low) / 2 (V)
     - High above rest (V)
     - Low below rest (V)
   * - tt
     - 1.012
     - 1.800
     - 0.851
     - 1.898
     - 1.325
     - 0.788
     - 0.162
   * - ss_hot
     - 0.926
     - 1.710
     - 0.737
     - 1.945
     - 1.224
     - 0.784
     - 0.189
   * - ss_cold
     - 0.891
     - 1.710
     - 0.743
     - 1.935
     - 1.226
     - 0.819
     - 0.148
   * - ff_cold
     - 1.094
     - 1.890
     - 0.961
     - 1.858
     - 1.426
     - 0.796
     - 0.133

The levels are taken at the ends of a DC sweep of the gates over +-0.3 V in the model bench's block run at each corner (every block extracted, 50 fF a side, trim 32), where every stage limits. The high level reaches 1.71 to 1.89 V and lies 0.78 to 0.82 V above the level at rest, while the low level lies only 0.13 to 0.19 V below it.

.. end of generated: cdr_limiting

With a 20 mVpp PRBS7 source the last stage is not yet fully limited, and the
levels of the eye bench are given below.

.. generated: cdr, by python3 -m ocola.datasheet from the sign-off run, do not edit

.. list-table::
   :header-rows: 1

   * - Corner
     - outp high (V)
     - outp low (V)
     - outn high (V)
     - outn low (V)
     - Swing of outp - outn (Vpp)
     - outp (high + low) / 2 (V)
     - outn (high + low) / 2 (V)
     - Average of (outp + outn) / 2 (V)
   * - tt
     - 1.554
     - 0.906
     - 1.518
     - 0.900
     - 1.224
     - 1.230
     - 1.209
     - 1.186
   * - ss_hot
     - 1.369
     - 0.833
     - 1.327
     - 0.828
     - 1.023
     - 1.101
     - 1.077
     - 1.045
   * - ss_cold
     - 1.653
     - 0.758
     - 1.641
     - 0.753
     - 1.743
     - 1.206
     - 1.197
     - 1.168
   * - ff_cold
     - 1.649
     - 0.991
     - 1.618
     - 0.987
     - 1.221
     - 1.320
     - 1.302
     - 1.293

The levels are the 2nd and 98th percentiles in time over the last 254 unit intervals of the eye bench at tt, ss_hot, ss_cold and ff_cold (ocola_term and ocola_chain and ocola_dac and ocola_comp and ocola_bias extracted, the rest schematic). Over these corners the high levels of outp and outn lie 0.28 to 0.49 V above the average common mode, and their low levels 0.21 to 0.42 V below it.

.. end of generated: cdr
