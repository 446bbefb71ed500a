* ============================================================================
* los_tied.inc   LOS comparator held in data mode, tap 0
* ============================================================================
* zero code 32, sign and clock from the deck

vlhold los_hold_n 0  {vdd}
vlselz los_selz_n 0  {vdd}
vlsel0 los_sel0_n 0  0
vlsel1 los_sel1_n 0  {vdd}
vlsel2 los_sel2_n 0  {vdd}
vlsel3 los_sel3_n 0  {vdd}
vlsel4 los_sel4_n 0  {vdd}
vlz0   los_z0     0  0
vlz1   los_z1     0  0
vlz2   los_z2     0  0
vlz3   los_z3     0  0
vlz4   los_z4     0  0
vlz5   los_z5     0  {vdd}
vlzb0  los_zb0    0  {vdd}
vlzb1  los_zb1    0  {vdd}
vlzb2  los_zb2    0  {vdd}
vlzb3  los_zb3    0  {vdd}
vlzb4  los_zb4    0  {vdd}
vlzb5  los_zb5    0  0
