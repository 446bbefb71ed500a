* ============================================================================
* tied.inc   Logic ports held in data mode, trim 32
* ============================================================================
* The clock and the LOS comparator's controls are left to the deck, through
* stopped.inc and los_tied.inc or sources of its own.

vshort short   0  0
vcen   comp_en 0  0
vhalf  half    0  0
vd0    d0      0  0
vd1    d1      0  0
vd2    d2      0  0
vd3    d3      0  0
vd4    d4      0  0
vd5    d5      0  {vdd}
