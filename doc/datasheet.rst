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
the inputs reconnected and cal_done asserted. Because the series switches
isolate the chain, calibration works with data already present on the link.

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

   Routed calibration logic ocola_cal, 67.1 um square, from flow/run.py in
   the sign-off run. The picture is made by ``make flow-png``.

2. Pins
=======

The IP has the pins listed below. Logic pins are 1.8 V CMOS. The levels of
outp and outn are given in section 7.4.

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

The analog top cell ocola (cells/ocola.spice) and the calibration logic
ocola_cal (rtl/ocola_cal.sv) are joined by the nets below. Every logic
output drives inverters inside the analog blocks.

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
the netlist of each run. Offset and noise are referred to the input, differential. Noise is referred to the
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
     - top bench, tt, ocola_chain extracted, the rest schematic
   * - function
     - whole circuit with its logic, calibrated, then PRBS7 data sampled at the output
     - at most 0 bits
     - 0 bits, worst of 4
     - 0 bits
     - top bench, tt, ocola_chain extracted, the rest schematic
   * - offset
     - input-referred offset after calibration, every mismatch draw
     - at most 1 mV
     - 0.2501 mV, worst of 32
     - 0.2207 mV (tt sample 8, worst of 8)
     - top bench, ss_hot sample 2, ocola_chain extracted, the rest schematic
   * - offset_stretch
     - input-referred offset after calibration, every mismatch draw
     - at most 0.5 mV (stretch)
     - 0.2501 mV, worst of 32
     - 0.2207 mV (tt sample 8, worst of 8)
     - top bench, ss_hot sample 2, ocola_chain extracted, the rest schematic
   * - offset_pre
     - input-referred offset before trim, printed beside the calibrated offset
     - printed only (stretch)
     - 2.428 mV, worst of 32
     - 2.365 mV (tt sample 5, worst of 8)
     - top bench, ss_cold sample 5, ocola_chain extracted, the rest schematic
   * - cal_cycles
     - 25 MHz clock cycles from reset release to calibration done
     - at most 96 cycles
     - 42.78 cycles, worst of 4
     - 42.78 cycles
     - top bench, tt, ocola_chain extracted, the rest schematic
   * - supply
     - supply current in data mode, averaged over a transient window
     - at most 13 mA
     - 10.98 mA
     - 10.98 mA
     - top bench, tt, ocola_chain extracted, the rest schematic
   * - gain
     - differential gain from the input pins, default peaking code
     - at least 30 dB
     - 32.14 dB, worst of 4
     - 33.65 dB
     - ac bench, ff_cold code=2, ocola_chain extracted, the rest schematic
   * - bandwidth
     - -3 dB bandwidth into 50 fF per side, default peaking code
     - at least 0.8 GHz
     - 1.101 GHz, worst of 4
     - 1.758 GHz
     - ac bench, ss_hot code=2, ocola_chain extracted, the rest schematic
   * - bandwidth_stretch
     - -3 dB bandwidth into 50 fF per side, default peaking code
     - at least 1.1 GHz (stretch)
     - 1.101 GHz, worst of 4
     - 1.758 GHz
     - ac bench, ss_hot code=2, ocola_chain extracted, the rest schematic
   * - peaking
     - gain peaking above the low-frequency gain, every peaking code
     - at most 1.5 dB
     - 1.372 dB, worst of 16
     - 0 dB (tt code=0, worst of 4)
     - ac bench, ff_cold code=3, ocola_chain extracted, the rest schematic
   * - stability
     - chain output deviation from its final value later than 2 ns after a small input step, in percent of the step's output, every peaking code
     - at most 5 %
     - 0.1069 %, worst of 16
     - 0.06005 % (tt code=3, worst of 4)
     - stability bench, ss_cold code=0, ocola_chain extracted, the rest schematic
   * - eye
     - horizontal eye opening, 20 mVpp PRBS7 source through 50 ohm per side, 80 ps edges
     - at least 0.75 UI
     - 0.944 UI, worst of 4
     - 0.9752 UI
     - eye bench, ss_hot, ocola_chain extracted, the rest schematic
   * - noise
     - input-referred noise 1 MHz to 1 GHz, source and termination included, .noise with the clock stopped
     - at most 300 uVrms
     - 242.6 uVrms, worst of 4
     - 181.7 uVrms
     - noise bench, ss_hot, ocola_chain extracted, the rest schematic
   * - comparator_offset
     - StrongARM comparator input offset, sigma over mismatch draws
     - at most 5 mV
     - 2.869 mV
     - 2.869 mV
     - comparator bench, tt, sigma of 30 samples, schematic
   * - model_bandwidth
     - model -3 dB bandwidth against the transistors at the same corner, default code
     - at most 10 %
     - 1.921 %, worst of 4
     - 1.879 %
     - model bench, ss_hot, model, fitted to ocola_chain extracted and the rest schematic
   * - model_yield
     - share of 300 fixed-seed offset draws that the model calibrates to 1.0 mV or less
     - at least 100 %
     - 100 %, worst of 4
     - 100 %
     - model bench, tt, model, fitted to ocola_chain extracted and the rest schematic
   * - model_eye
     - model horizontal eye opening, 20 mVpp PRBS15 source through 50 ohm per side
     - at least 0.75 UI
     - 0.9826 UI, worst of 4
     - 0.9902 UI
     - model bench, ss_hot, model, fitted to ocola_chain extracted and the rest schematic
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
     - 4.134 ns
     - 4.134 ns
     - flow bench, tt, routed logic on sky130hd
   * - flow_hold_slow
     - worst hold slack at the slow corner with a 5% derate
     - at least 0 ns
     - 0.7966 ns
     - 0.7966 ns
     - flow bench, tt, routed logic on sky130hd
   * - flow_setup_fast
     - worst setup slack at the fast corner with a 5% derate
     - at least 0 ns
     - 4.625 ns
     - 4.625 ns
     - flow bench, tt, routed logic on sky130hd
   * - flow_hold_fast
     - worst hold slack at the fast corner with a 5% derate
     - at least 0 ns
     - 0.1001 ns
     - 0.1001 ns
     - flow bench, tt, routed logic on sky130hd
   * - eye_trimmed
     - horizontal eye of the calibrated circuit with mismatch, 20 mVpp PRBS7 source through 50 ohm per side
     - at least 0.75 UI
     - 0.9154 UI, worst of 32
     - 0.9577 UI (tt sample 2, worst of 8)
     - top bench, ss_hot sample 3, ocola_chain extracted, the rest schematic
   * - comparator_offset_corners
     - StrongARM comparator input offset, sigma over mismatch draws, at every corner
     - at most 5 mV
     - 2.894 mV, worst of 4
     - 2.869 mV
     - comparator bench, ss_hot, sigma of 30 samples, schematic
   * - offset_powerup
     - offset after a calibration released 1 ms after power-up, coupling capacitors of 100 nF starting empty
     - at most 1 mV
     - 0.2006 mV, worst of 4
     - 0.1733 mV
     - powerup bench, ss_hot, ocola_chain extracted, the rest schematic
   * - dac_half_step
     - shift of the DAC output by half_step, in code steps, against the rising code
     - -0.6 to -0.4 codes
     - -0.5622 codes, worst of 32
     - -0.5342 codes (tt sample 7, worst of 8)
     - dac bench, ss_cold sample 7, schematic
   * - gain_fast_hot
     - differential gain at fast devices, 85 C and 1.71 V, high poly, default peaking code
     - at least 30 dB
     - 30.46 dB
     - not run at tt
     - ac bench, ff_cold code=2 temp=85 vdd=1.71, ocola_chain extracted, the rest schematic
   * - load_inductance
     - inductance of every inductive load against its expression from the operating point, every peaking code
     - -10 to 10 %
     - -2.184 %, worst of 11
     - -2.184 % (tt code=3, worst of 11)
     - load bench, tt code=3, ocola_chain extracted, the rest schematic
   * - load_q
     - peak Q of every inductive load against its expression from the operating point, every peaking code
     - -10 to 10 %
     - -5.171 %, worst of 11
     - -5.171 % (tt code=2, worst of 11)
     - load bench, tt code=2, ocola_chain extracted, the rest schematic
   * - chain_bandwidth
     - -3 dB bandwidth of the drawn chain from the stage 1 gates to the outputs, loaded by the comparator and 50 fF a side, default peaking code, extracted
     - at least 0.8 GHz
     - 1.311 GHz, worst of 4
     - 2.035 GHz
     - chain bench, ss_hot code=2, extracted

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
     - 1.50
     - 1.51 (8)
     - 5.06
     - 2.37
     - 0.26
     - 0.22
     - 100.0 (300)
   * - ss_hot
     - 1.52
     - 1.52 (8)
     - 5.10
     - 2.41
     - 0.28
     - 0.25
     - 100.0 (300)
   * - ss_cold
     - 1.53
     - 1.54 (8)
     - 5.12
     - 2.43
     - 0.25
     - 0.17
     - 100.0 (300)
   * - ff_cold
     - 1.50
     - 1.51 (8)
     - 5.05
     - 2.36
     - 0.28
     - 0.21
     - 100.0 (300)

The model's figures are from the model bench's runs at each corner (draws.csv and summary.txt). The top bench's figures are the rows offset_pre and offset of the top bench at its mismatch samples (ocola_chain extracted, the rest schematic).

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
     - 1.435
     - 1.408
     - +1.95
   * - tt
     - 1
     - 1.504
     - 1.475
     - +1.95
   * - tt
     - 2
     - 1.588
     - 1.559
     - +1.88
   * - tt
     - 3
     - 1.693
     - 1.665
     - +1.70
   * - ss_hot
     - 0
     - 0.995
     - 0.974
     - +2.09
   * - ss_hot
     - 1
     - 1.015
     - 0.995
     - +1.99
   * - ss_hot
     - 2
     - 1.038
     - 1.018
     - +1.92
   * - ss_hot
     - 3
     - 1.065
     - 1.047
     - +1.65
   * - ss_cold
     - 0
     - 1.407
     - 1.400
     - +0.54
   * - ss_cold
     - 1
     - 1.478
     - 1.473
     - +0.31
   * - ss_cold
     - 2
     - 1.566
     - 1.565
     - +0.07
   * - ss_cold
     - 3
     - 1.674
     - 1.676
     - -0.14
   * - ff_cold
     - 0
     - 2.449
     - 2.415
     - +1.43
   * - ff_cold
     - 1
     - 2.594
     - 2.575
     - +0.71
   * - ff_cold
     - 2
     - 2.772
     - 2.758
     - +0.54
   * - ff_cold
     - 3
     - 2.993
     - 2.963
     - +1.00

Both bandwidths are taken from the open-circuit source with 50 ohm and 50 fF a side. The transistors' are from the model bench's block run of each corner (ocola_chain extracted, the rest schematic), and the model's from the model bench's runs at each corner (draws.csv and summary.txt).

.. end of generated: model_bandwidth

5. Typical curves
=================

The gain of the amplifier at each peaking code is shown below.

.. generated: figure_gain, by python3 -m ocola.datasheet from the sign-off run, do not edit

.. figure:: datasheet/gain.png
   :width: 640px

   Differential gain from the pins against frequency at every peaking code, 50 fF a side, ac bench at tt and ss_hot, codes 0 to 3 (ocola_chain extracted, the rest schematic).

.. end of generated: figure_gain

The eye at the corner with the least bandwidth is shown below.

.. generated: figure_eye, by python3 -m ocola.datasheet from the sign-off run, do not edit

.. figure:: datasheet/eye.png
   :width: 640px

   Eye of outp - outn for a 20 mVpp PRBS7 source, folded at 800 ps over the last 254 unit intervals, horizontal opening 0.944 UI, eye bench at ss_hot (ocola_chain extracted, the rest schematic).

.. end of generated: figure_eye

The input-referred noise density is shown below. The noise row integrates
the solid curves.

.. generated: figure_noise, by python3 -m ocola.datasheet from the sign-off run, do not edit

.. figure:: datasheet/noise.png
   :width: 640px

   Input-referred noise density with the clock stopped, referred to the open-circuit source behind 50 ohm a side (solid, integrated from 1 MHz to 1 GHz in the legend) and to the pins (dashed), an estimate from .noise, noise bench at tt and ss_hot (ocola_chain extracted, the rest schematic).

.. end of generated: figure_noise

The offset before and after trim is shown below, for the top bench's samples
and for the model's draws.

.. generated: figure_offset_histogram, by python3 -m ocola.datasheet from the sign-off run, do not edit

.. figure:: datasheet/offset_histogram.png
   :width: 640px

   Magnitude of the input-referred offset before and after trim, pooled over tt, ss_hot, ss_cold and ff_cold. Samples from the rows offset_pre and offset of the top bench at 32 mismatch samples (ocola_chain extracted, the rest schematic). Model draws from the model bench's runs at each corner (draws.csv and summary.txt). The half-normal takes the RMS of the four corners' model sigma.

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
   * - Release
     - 2
     - half_step, short and comp_en are deasserted and the inputs are
       reconnected.
   * - Done
     -
     - cal_done is asserted, and cal_limit is asserted if trim is 0 or 63.
       trim is held until rst_n falls.

cal_done rises on the 43rd rising edge after rst_n rises, 42 cycles or
1.68 us after the first, against the specification's 96 cycles. The cal_cycles row of section 4.1 is measured from
the release of rst_n, so it adds the time to the first rising edge of clk.
The comparator's clock is gated off in data mode, so it neither kicks back
into the output nor adds noise. clk may stop while rst_n is low and once
cal_done is high.

The calibration of the top bench at tt with 2.0 Vpp PRBS7 data on the
source throughout is shown below. The open series switches keep the data
away from the chain while the offset is measured.

.. generated: figure_trace, by python3 -m ocola.datasheet from the sign-off run, do not edit

.. figure:: datasheet/trace.png
   :width: 640px

   Calibration with PRBS7 data present at the source. The panels show the trim code, the comparator's decision comp with short and cal_done above it, and the differential output, from 100 ns before the release of rst_n at 780 ns, top bench at tt (ocola_chain extracted, the rest schematic).

.. end of generated: figure_trace

7. Application information
==========================

7.1 Input coupling
------------------

The inputs are AC-coupled off chip with at most 100 nF on each side. With a
50 ohm source, each coupling capacitor sees the source and the 50 ohm
termination in series, so the high-pass corner is 1/(2 pi x 100 ohm x
100 nF), 15.9 kHz. A smaller capacitor raises the corner and shortens the
charging time at power-up.

7.2 Power-up and rst_n
----------------------

At power-up the coupling capacitors charge from vcm through the 50 ohm
terminations, which pulls vcm away from its final value until they are
charged. A calibration in that time trims the wrong offset, so rst_n must
stay low for at least 1 ms after vdd and ibias are valid. The powerup bench
starts with empty 100 nF capacitors and releases rst_n after 1 ms, and its
offset is held by the row offset_powerup in section 4.1. A new calibration
is started by taking rst_n low and releasing it.

rst_n is asynchronous and may be released at any phase of clk. Its release
reaches every register of the logic within 5 ns in the routed block, and the
isolate step asserts short and half_step on each of its cycles, so a register
that leaves reset one edge late still starts the search with the inputs
isolated. The data path stays connected while rst_n is low, untrimmed, and
trim holds 32.

7.3 Choice of peaking code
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
     - Gain (dB)
     - Bandwidth (GHz)
     - Peaking (dB)
   * - tt
     - 0
     - 33.65
     - 1.575
     - 0.00
   * - tt
     - 1
     - 33.65
     - 1.658
     - 0.00
   * - tt
     - 2
     - 33.65
     - 1.758
     - 0.00
   * - tt
     - 3
     - 33.65
     - 1.880
     - 0.00
   * - ss_hot
     - 0
     - 33.61
     - 1.048
     - 0.00
   * - ss_hot
     - 1
     - 33.61
     - 1.072
     - 0.00
   * - ss_hot
     - 2
     - 33.61
     - 1.101
     - 0.00
   * - ss_hot
     - 3
     - 33.61
     - 1.136
     - 0.00
   * - ss_cold
     - 0
     - 33.80
     - 1.603
     - 0.00
   * - ss_cold
     - 1
     - 33.80
     - 1.690
     - 0.00
   * - ss_cold
     - 2
     - 33.80
     - 1.793
     - 0.00
   * - ss_cold
     - 3
     - 33.80
     - 1.914
     - 0.00
   * - ff_cold
     - 0
     - 32.14
     - 2.803
     - 0.13
   * - ff_cold
     - 1
     - 32.14
     - 2.982
     - 0.38
   * - ff_cold
     - 2
     - 32.14
     - 3.181
     - 0.79
   * - ff_cold
     - 3
     - 32.14
     - 3.401
     - 1.37

The figures are measured from the raw files of the ac bench at every corner and code (ocola_chain extracted, the rest schematic), with 50 fF a side.

.. end of generated: codes

7.4 CDR interface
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
     - 1.005
     - 1.800
     - 0.839
     - 1.921
     - 1.320
     - 0.795
     - 0.166
   * - ss_hot
     - 0.920
     - 1.710
     - 0.728
     - 1.964
     - 1.219
     - 0.790
     - 0.192
   * - ss_cold
     - 0.889
     - 1.710
     - 0.745
     - 1.931
     - 1.227
     - 0.821
     - 0.145
   * - ff_cold
     - 1.087
     - 1.890
     - 0.950
     - 1.880
     - 1.420
     - 0.803
     - 0.137

The levels are taken at the ends of a DC sweep of the gates over +-0.3 V in the model bench's block run at each corner (ocola_chain extracted, the rest schematic, 50 fF a side, trim 32), where every stage limits. The high level reaches 1.71 to 1.89 V and lies 0.79 to 0.82 V above the level at rest, while the low level lies only 0.14 to 0.19 V below it.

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
     - 1.494
     - 0.913
     - 1.457
     - 0.909
     - 1.102
     - 1.204
     - 1.183
     - 1.155
   * - ss_hot
     - 1.318
     - 0.835
     - 1.264
     - 0.829
     - 0.907
     - 1.077
     - 1.046
     - 1.014
   * - ss_cold
     - 1.577
     - 0.787
     - 1.554
     - 0.783
     - 1.533
     - 1.182
     - 1.168
     - 1.129
   * - ff_cold
     - 1.561
     - 0.990
     - 1.522
     - 0.986
     - 1.034
     - 1.276
     - 1.254
     - 1.254

The levels are the 2nd and 98th percentiles in time over the last 254 unit intervals of the eye bench at tt, ss_hot, ss_cold and ff_cold (ocola_chain extracted, the rest schematic). Over these corners the high levels of outp and outn lie 0.25 to 0.45 V above the average common mode, and their low levels 0.18 to 0.35 V below it.

.. end of generated: cdr
