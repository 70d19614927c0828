HBT self-heating node gives NaN at zero current
===============================================

Every simulation of the whole IP that started from zero stopped at Q1 or Q3
with "timestep too small", and the first operating points came back as NaN.
The kit's npn13G2 carries a thermal node for self-heating, and at zero
collector current its equations returned NaN, which then spread through the
matrix.

We set ``selft=0`` on every npn13G2 (fb_core and the replica diode in
fb_cascode). Self-heating in this core is small: about 0.16 K at Q1 and about
1 mV at VREF in the typical operating point, which the trim absorbs.

Both figures are from the schematic, from typical operating points of the
whole IP with and without self-heating.
