Start-up decisions taken before the bias was there
==================================================

The first start-up drew its bias from one 0.3u/200u PMOS with its gate at VSS.
On a 1 us VDDA ramp that channel is far from quasi-static: the kit's model let
its channel charge pull the small node behind it to -14 V, NB stayed near
0.06 V, and the detector nodes, which had no working sink, drifted up with
their PMOS drain junctions. RUN latched at 0.94 us with VREF at 0.25 V, the
core sat dead until a second kick, and CORE_OK rose for 0.4 us at
VDDA = 1.56 V on a 100 us ramp at ff_85c_3v6.

The bias root is now an rhigh resistor into the NB diode. A resistor has no
threshold and no channel charge, so NB is valid within about 50 ns of VDDA
passing one VGS, and every sink from NB is alive before any PMOS pull-up can
lift a detector output.

Two more faults showed on the way:

- DOK compared VDDA less a PMOS VSG with VREF, so its threshold moved with
  VREF. On a 10 us ramp at tt_27c_3v3, RUN set with VREF at 0.96 V and
  CORE_OK rose at VDDA = 2.42 V. DOK now reads VDDA on a 5/15 rhigh divider
  with the same ratio detector as VOK, and trips at 2.64 to 2.78 V whatever
  VREF does (static sweeps of fb_startup alone at the three corners and the
  crossings of temperature).
- With a resistor root the bias is weak while VDDA is low, and VOK trips
  lower. On a 1 ms ramp at ff_85c_3v6 the kick let go at VDDA = 0.95 V with
  VREF at 0.665 V. RUN now also needs DOK, and below that level the kick only
  pauses at VOK, so it neither lets go for good nor drives VREF past its
  final value. The same ramp now sets RUN with VREF at 1.19 V.

The first VOK detector ran on about 0.1 uA, and with VREF rising at 1 V/us
it lagged by 0.15 V: the kick let go at 1.06 to 1.14 V. Three times the
current brought the release down to 1.02 to 1.12 V on the 1 us ramp.

With the kit's non-quasi-static model (rfmode=1) on the seven start-up
devices of 3 um or longer, ramp_1us gives the same settling (2.24, 3.72 and
1.29 us at tt, ss and ff) and lets go at 1.05 to 1.13 V.

Every figure is from signoff sim runs of the ramp and wake benches on the
schematic (before fb_core was drawn) or with the first extracted fb_core,
at the corners named.
