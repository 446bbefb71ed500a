* ============================================================================
* ocola_dac.spice   Six-bit trim current DAC with half step
* ============================================================================

* ----------------------------------------------------------------------------
* Unit current source
* ----------------------------------------------------------------------------
* Same device as the four in the nbd diode of ocola_bias, so 3.75 uA each.
* L = 4 um keeps it at about 12 Mohm, so no cascode is needed above 0.5 V.
* Units are drawn in pairs that share a source, so that any two bits can
* sit side by side. Each unit has a drain of its own and half a source.

.subckt ocola_dac_unit d nbd vss
xm1   d     nbd   vss   vss   sky130_fd_pr__nfet_01v8 w=0.5 l=4
+     ad=0.145 as=0.0725 pd=1.58 ps=0.79
.ends ocola_dac_unit

* ----------------------------------------------------------------------------
* Inverter
* ----------------------------------------------------------------------------

.subckt ocola_dac_inv in out vdd vss
xmp   out   in    vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+     ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn   out   in    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+     ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends ocola_dac_inv

* ----------------------------------------------------------------------------
* DAC
* ----------------------------------------------------------------------------
* Each bit shares one steering pair between its units. A pair per unit
* would add about 30 fF to outp and outn and some 120 devices. The switches
* are sized so that every source keeps 0.7 V with its output at 0.8 V.

.subckt ocola_dac d0 d1 d2 d3 d4 d5 half outp outn nbd vdd vss

* complements
xi0    d0    d0b   vdd   vss   ocola_dac_inv
xi1    d1    d1b   vdd   vss   ocola_dac_inv
xi2    d2    d2b   vdd   vss   ocola_dac_inv
xi3    d3    d3b   vdd   vss   ocola_dac_inv
xi4    d4    d4b   vdd   vss   ocola_dac_inv
xi5    d5    d5b   vdd   vss   ocola_dac_inv
xih    half  halfb vdd   vss   ocola_dac_inv

* steering switches
* Each pair is drawn as one two-finger device around the bit's node, which
* the two switches share. Its contacts are spaced wider than the least
* pitch, so that both gate pads fit on one side, hence the larger areas.
xs0p  outp  d0    n0    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1533 as=0.0924 pd=1.57 ps=0.86
xs0n  outn  d0b   n0    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1533 as=0.0924 pd=1.57 ps=0.86
xs1p  outp  d1    n1    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1533 as=0.0924 pd=1.57 ps=0.86
xs1n  outn  d1b   n1    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1533 as=0.0924 pd=1.57 ps=0.86
xs2p  outp  d2    n2    vss sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15 ad=0.1825 as=0.11   pd=1.73 ps=0.94
xs2n  outn  d2b   n2    vss sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15 ad=0.1825 as=0.11   pd=1.73 ps=0.94
xs3p  outp  d3    n3    vss sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.365  as=0.22   pd=2.73 ps=1.44
xs3n  outn  d3b   n3    vss sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.365  as=0.22   pd=2.73 ps=1.44
xs4p  outp  d4    n4    vss sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.5475 as=0.33   pd=3.73 ps=1.94
xs4n  outn  d4b   n4    vss sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.5475 as=0.33   pd=3.73 ps=1.94
xs5p  outp  d5    n5    vss sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=1.095  as=0.66   pd=6.73 ps=3.44
xs5n  outn  d5b   n5    vss sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=1.095  as=0.66   pd=6.73 ps=3.44

* half step
* One full unit. The outn switch is always on and the outp switch turns on
* with half low, so the unit then splits between both sides. L = 1 um makes
* the split less sensitive to the voltage between outp and outn. The pair
* is drawn around nh, which its two switches share.
xshp  outp  halfb nh    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xshn  outn  vdd   nh    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xuh    nh    nbd   vss   ocola_dac_unit

* bit 0
xu0_1  n0    nbd   vss   ocola_dac_unit

* bit 1
xu1_1  n1    nbd   vss   ocola_dac_unit
xu1_2  n1    nbd   vss   ocola_dac_unit

* bit 2
xu2_1  n2    nbd   vss   ocola_dac_unit
xu2_2  n2    nbd   vss   ocola_dac_unit
xu2_3  n2    nbd   vss   ocola_dac_unit
xu2_4  n2    nbd   vss   ocola_dac_unit

* bit 3
xu3_1  n3    nbd   vss   ocola_dac_unit
xu3_2  n3    nbd   vss   ocola_dac_unit
xu3_3  n3    nbd   vss   ocola_dac_unit
xu3_4  n3    nbd   vss   ocola_dac_unit
xu3_5  n3    nbd   vss   ocola_dac_unit
xu3_6  n3    nbd   vss   ocola_dac_unit
xu3_7  n3    nbd   vss   ocola_dac_unit
xu3_8  n3    nbd   vss   ocola_dac_unit

* bit 4
xu4_1  n4    nbd   vss   ocola_dac_unit
xu4_2  n4    nbd   vss   ocola_dac_unit
xu4_3  n4    nbd   vss   ocola_dac_unit
xu4_4  n4    nbd   vss   ocola_dac_unit
xu4_5  n4    nbd   vss   ocola_dac_unit
xu4_6  n4    nbd   vss   ocola_dac_unit
xu4_7  n4    nbd   vss   ocola_dac_unit
xu4_8  n4    nbd   vss   ocola_dac_unit
xu4_9  n4    nbd   vss   ocola_dac_unit
xu4_10 n4    nbd   vss   ocola_dac_unit
xu4_11 n4    nbd   vss   ocola_dac_unit
xu4_12 n4    nbd   vss   ocola_dac_unit
xu4_13 n4    nbd   vss   ocola_dac_unit
xu4_14 n4    nbd   vss   ocola_dac_unit
xu4_15 n4    nbd   vss   ocola_dac_unit
xu4_16 n4    nbd   vss   ocola_dac_unit

* bit 5
xu5_1  n5    nbd   vss   ocola_dac_unit
xu5_2  n5    nbd   vss   ocola_dac_unit
xu5_3  n5    nbd   vss   ocola_dac_unit
xu5_4  n5    nbd   vss   ocola_dac_unit
xu5_5  n5    nbd   vss   ocola_dac_unit
xu5_6  n5    nbd   vss   ocola_dac_unit
xu5_7  n5    nbd   vss   ocola_dac_unit
xu5_8  n5    nbd   vss   ocola_dac_unit
xu5_9  n5    nbd   vss   ocola_dac_unit
xu5_10 n5    nbd   vss   ocola_dac_unit
xu5_11 n5    nbd   vss   ocola_dac_unit
xu5_12 n5    nbd   vss   ocola_dac_unit
xu5_13 n5    nbd   vss   ocola_dac_unit
xu5_14 n5    nbd   vss   ocola_dac_unit
xu5_15 n5    nbd   vss   ocola_dac_unit
xu5_16 n5    nbd   vss   ocola_dac_unit
xu5_17 n5    nbd   vss   ocola_dac_unit
xu5_18 n5    nbd   vss   ocola_dac_unit
xu5_19 n5    nbd   vss   ocola_dac_unit
xu5_20 n5    nbd   vss   ocola_dac_unit
xu5_21 n5    nbd   vss   ocola_dac_unit
xu5_22 n5    nbd   vss   ocola_dac_unit
xu5_23 n5    nbd   vss   ocola_dac_unit
xu5_24 n5    nbd   vss   ocola_dac_unit
xu5_25 n5    nbd   vss   ocola_dac_unit
xu5_26 n5    nbd   vss   ocola_dac_unit
xu5_27 n5    nbd   vss   ocola_dac_unit
xu5_28 n5    nbd   vss   ocola_dac_unit
xu5_29 n5    nbd   vss   ocola_dac_unit
xu5_30 n5    nbd   vss   ocola_dac_unit
xu5_31 n5    nbd   vss   ocola_dac_unit
xu5_32 n5    nbd   vss   ocola_dac_unit

.ends ocola_dac
