* ============================================================================
* ocola.spice   OCOLA analog top, blocks joined
* ============================================================================
* The calibration logic sits outside this cell. Decks join it through
* d_cosim and bridges to the logic ports below, which drive inverters in
* the blocks.

.subckt ocola inp inn outp outn ibias clk peak0 peak1 short comp_en
+ d0 d1 d2 d3 d4 d5 half comp vdd vss

* input termination and switches
xterm  inp inn gp gn vcm short vdd vss                       ocola_term

* gain chain
xchain gp gn outp outn injp injn nb pb peak0 peak1 vdd vss   ocola_chain

* trim DAC, steered so that a higher code raises outp - outn
xdac   d0 d1 d2 d3 d4 d5 half injn injp nbd vdd vss          ocola_dac

* offset comparator
xcomp  outp outn clk comp_en comp vdd vss                    ocola_comp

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

.ends ocola
