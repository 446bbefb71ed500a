* ============================================================================
* ocola.spice   OCOLA analog top, blocks joined
* ============================================================================
* The calibration logic sits outside this cell. Decks join it through
* d_cosim and bridges to the logic ports below, which drive inverters in
* the blocks.

.subckt ocola inp inn outp outn ibias clk peak0 peak1 short comp_en
+ d0 d1 d2 d3 d4 d5 half comp
+ los_en los_hold_n los_selz_n los_sel0_n los_sel1_n los_sel2_n los_sel3_n los_sel4_n
+ los_pos_n los_neg_n los_z0 los_z1 los_z2 los_z3 los_z4 los_z5
+ los_zb0 los_zb1 los_zb2 los_zb3 los_zb4 los_zb5 los_comp vdd vss

* input termination and switches
xterm  inp inn gp gn vcm short vdd vss                       ocola_term

* gain chain
xchain gp gn outp outn injp injn mid2p mid2n nb pb peak0 peak1 vdd vss ocola_chain

* trim DAC, steered so that a higher code raises outp - outn
xdac   d0 d1 d2 d3 d4 d5 half injn injp nbd vdd vss          ocola_dac

* offset comparator
xcomp  outp outn clk comp_en comp vdd vss                    ocola_comp

* loss-of-signal comparator on stage 2
xlos   mid2p mid2n clk los_en los_hold_n
+      los_selz_n los_sel0_n los_sel1_n los_sel2_n los_sel3_n los_sel4_n los_pos_n los_neg_n
+      los_z0 los_z1 los_z2 los_z3 los_z4 los_z5 los_zb0 los_zb1 los_zb2 los_zb3 los_zb4 los_zb5
+      nbd los_comp vdd vss                                  ocola_los

* bias
xbias  ibias nb pb nbd vcm vdd vss                           ocola_bias

* wire estimates between blocks
cwgp   gp   vss  8f
cwgn   gn   vss  8f
cwinjp injp vss  10f
cwinjn injn vss  10f
cwvcm  vcm  vss  20f
cwoutp outp vss  10f
cwoutn outn vss  10f
cwm2p  mid2p vss 3f
cwm2n  mid2n vss 3f
cwnbd  nbd  vss  10f

.ends ocola
