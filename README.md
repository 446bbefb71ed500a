# OCOLA

OCOLA is a 1.25 Gb/s limiting amplifier IP on SKY130 for the receive path of a
PON or SFP transceiver, between the transimpedance amplifier and the CDR. Its
four CML stages use gyrator-C active-inductor loads with feedback resistance,
and its headline figure is the input offset after a start-up calibration. At
power-up the amplifier isolates its inputs, measures its own offset with a
StrongARM comparator, trims it with a six-bit current DAC and only then hands
data to the CDR, so calibration works with data already present on the link.

## 1. Block diagram

The blocks below are one SPICE file each in `cells/`, joined by
`cells/ocola.spice`. The calibration logic is `rtl/ocola_cal.sv`, co-simulated
with the analog top through d_cosim.

```
              vcm                         injn/injp
  inp o--+--R50    series    +--------+    |    +--------+   +--------+   +--------+
         |         switches  | stage 1|----+----| stage 2|---| stage 3|---| stage 4|--+--o outp/outn
  inn o--+--R50    ----------|        |         |        |   |        |   |        |  |   (50 fF each)
                   shorting  +--------+         +--------+   +--------+   +--------+  |
                   to vcm             ^ ocola_dac, 6 bits + half step         ocola_comp
                                      |                                         |
  ibias o--> ocola_bias: nb (tails), pb (bleeds), nbd (DAC), vcm                  v comp
  clk, rst_n o--> ocola_cal --> short, comp_en, trim[5:0], half_step, cal_done, cal_limit
```

Each load is an nfet_01v8_lvt whose gate is fed from vdd through a res_high_po
resistor Rf, with two binary pfet_01v8 shunts across Rf set by `peak[1:0]`.
A pfet_01v8 bleed beside each load carries part of the side current, so the
stack of load, next pair and tail fits in 1.71 V at -40 C.

## 2. Results

The table below gives the worst figure over the corners tt, ss_hot, ss_cold
and ff_cold of one whole `signoff run signoff/ocola.toml`. Every figure is
from the schematic with junction areas and estimated wire loads. No layout is
drawn yet, so no figure is extracted, and the specification holds its rows on
the extracted chain. Rows with mismatch ran 8 fixed seeds at each corner (the
comparator 30 seeds at each corner).

| Row | Limit | Worst figure | Where | Bench |
|---|---|---|---|---|
| Bit errors, PRBS7 after calibration | 0 | 0 at every corner | all | top |
| Offset after calibration | 1.0 mV (0.5 stretch) | 0.31 mV | ss_hot, 8 samples | top |
| Offset before trim (printed beside it) | none | 4.4 mV | ss_cold, 8 samples | top |
| Calibration cycles | 96 | 42.8 | every corner | top |
| Supply current, data mode | 13 mA | 7.9 mA | tt | top |
| Gain, code 2 | 30 dB | 32.2 dB | ss_cold | ac |
| Bandwidth, code 2, 50 fF | 0.8 GHz (1.1 stretch) | 1.07 GHz, stretch missed | ss_hot | ac |
| Peaking, codes 0 to 3 | 1.5 dB | 0.40 dB | ss_cold, code 3 | ac |
| Ringing after 2 ns, codes 0 to 3 | 5 % | 0.04 % | ss_cold, code 0 | stability |
| Eye, 20 mVpp PRBS7, trim 32 | 0.75 UI | 0.89 UI | ss_hot | eye |
| Eye of the calibrated circuit, own row | 0.75 UI | 0.88 UI | ss_hot, 8 samples | top |
| Noise, 1 MHz to 1 GHz, at the source | 300 uVrms | 278 uVrms | ss_hot | noise |
| Comparator offset sigma | 5 mV | 2.89 mV | ss_hot, 30 samples a corner | comparator |
| Offset after power-up with empty coupling, own row | 1.0 mV | 0.27 mV | ss_hot | powerup |
| Half-step shift, own row | -0.4 to -0.6 codes | -0.44 codes | ss_cold, 8 samples | dac |

The noise figure is an estimate from .noise with the clock stopped, because
ngspice has no periodic noise analysis and its devices are silent in a
transient. The rows of the model, the logic bench and the logic's flow are not built yet
and stand in `signoff/pending` with every other open part.

## 3. Pins

The IP has the pins below. Logic levels are 1.8 V CMOS.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.71 V to 1.89 V, -40 C to 85 C |
| inp, inn | input | data from the TIA, AC-coupled off chip with at most 100 nF a side, 50 ohm to vcm on each side |
| outp, outn | output | CML data to the CDR, 50 fF load on each side |
| ibias | input | reference current, 50 uA into the pin |
| clk | input | 25 MHz calibration clock |
| rst_n | input | low holds the logic in reset, the rising edge starts calibration |
| peak[1:0] | input | peaking code, default 2 |
| cal_done | output | high once the output carries trimmed data |
| cal_limit | output | high when the search ended at code 0 or 63 |
| trim[5:0] | output | calibration code, for test |

At power-up the coupling capacitors must charge to vcm before the offset is
measured. rst_n must therefore stay low for at least 1 ms after vdd and ibias
are valid. The powerup bench calibrates after exactly that time, starting
with empty 100 nF capacitors, and the vcm replica then sits within 0.01 mV of
its final value at tt. The clock may stop while rst_n is low and once
cal_done is high.

## 4. Use

Two commands do all the set-up on a fresh machine (a Python virtual
environment in `build/venv` with the packages of `requirements.txt`, and the
calibration logic built with Icarus into `build/logic`):

```
make top     # whole circuit at tt: calibration trace, offset before and after, bit errors, current
make test    # pytest, then signoff run signoff/ocola.toml, whole
```

`make sim BENCH=eye CORNER=ss_hot` runs one bench at one corner while
designing. `make gmid` rewrites the gm/ID tables in `gmid/tables` from ngspice
sweeps, and `make prbs` rewrites the PRBS7 source `benches/prbs7.inc`. Both are
generated files, committed with their generators.

## 5. Tools

The project needs the sign-off command `signoff`, which is installed on the
build machine and tested on its own. `make test` ends with its verdict. Only
a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`, and no release is cut while a row
stands there. The benches also need ngspice 45 with d_cosim, Icarus Verilog
13 and Python 3 with NumPy and spicelib. spicelib reads the raw files because
it is maintained and refuses a truncated file. The project adds checks of its
own for garbled axes and values.

## 6. Layout of the repository

| Folder | Content |
|---|---|
| cells | one SPICE subcircuit a block, and the analog top |
| rtl | calibration logic and its d_cosim wrapper |
| benches | ngspice testbenches and their timing plans |
| ocola | measurements from raw files and the benches' post scripts |
| tests | pytest cases, test inputs in `tests/cases`, planted faults in `tests/faults` |
| gmid | gm/ID tables and their generator |
| signoff | sign-off configuration, the locked limits and the open items |
| doc | design review and design notes |
