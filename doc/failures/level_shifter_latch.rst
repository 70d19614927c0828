Level shifter held the core on with VDDD absent
================================================

The first fb_ls was a cross-coupled latch with zero static current. With
VDDD absent both of its pull-downs are off, so the latch kept whatever state
it had. The current bench found the whole IP enabled, drawing 36.8 uA, with
VDDD at 0 V, and the shifter's own bench needed milliseconds of leakage
(seconds at -40 C) to fall back after VDDD collapsed.

fb_ls is now ratioed and holds no state. A 0.8 uA pull-up of four long
PMOS devices lifts X, and MN1 pulls it down while IN is high. With IN low,
VDDD absent included, the output is in power-down within about 30 ns. The
pull-up only draws current while the core is enabled.

The figures are from the schematic: the current bench at tt_27c_3v3 and
the fb_ls_tb bench at all three corners.
