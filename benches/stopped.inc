* ============================================================================
* stopped.inc   Clock stopped, LOS comparator precharged
* ============================================================================

vclk   clk       0  0
vlen   los_en    0  0
vlpos  los_pos_n 0  0
vlneg  los_neg_n 0  {vdd}
