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
  CORE_OK rose at VDDA = 2.42 V. A 5/15 rhigh divider read by the same ratio
  detector as VOK came next. It tripped at 2.64 to 2.78 V at the corners, but
  the review of the changed start-up found its threshold spread by a sigma of
  about 91 mV with mismatch, so at ss_m40c_3v0 one or two parts in a hundred
  would never have raised CORE_OK at 3.0 V. DOK is now a 1u/1u pair that
  compares 6/14 of VDDA with VREF, and CORE_OK also waits for VREF to be held
  (VOKD), so the comparison is made against a settled VREF. The dok_trip
  bench gives a rising trip of 2.76 to 2.90 V over 100 mismatch samples at
  each of the three corners (sigma 27 mV).
- The comparator had no hysteresis, so ripple on a slow ramp near the trip
  could toggle CORE_OK, and each rise restarts READY's count. A seventh
  bottom unit of the divider is now shorted by MHY until CORE_OK is up. Once
  it is up TD is 7/15 of VDDA, and CORE_OK drops only 0.22 to 0.24 V below
  the rising trip (dok_hysteresis, same runs). MHY was first driven from DOK
  itself. While the kick held VREF near VOK early in a fast ramp, 6/14 of
  VDDA passed VREF, DOK rose and its own hysteresis held it there. On
  ramp_10us at ff_85c_3v6 with -40 C, RUN then set with VREF at 1.07 V and
  CORE_OK was high from 6.515 to 6.658 us at VDDA = 2.35 to 2.40 V. Driven
  from the CORE_OK gate's NAND output, the hysteresis engages only once
  CORE_OK is up.
- With a resistor root the bias is weak while VDDA is low, and VOK trips
  lower. On a 1 ms ramp at ff_85c_3v6 the kick let go at VDDA = 0.95 V with
  VREF at 0.665 V. RUN now also needs DOK, and below that level the kick only
  pauses at VOK, so it neither lets go for good nor drives VREF past its
  final value. The same ramp now sets RUN with VREF at 1.19 V.

DOK compares against VREF, so it can read high early while the kick is
still lifting VREF, and only VOKD's delay keeps RUN and CORE_OK back then.
On ramp_10us at tt_27c_3v3, 6/14 of VDDA stood up to 0.15 V above VREF
below 2.5 V, yet RUN set at VDDA = 2.89 V with VREF at 1.196 V. Decks like
ramp_10us with ramps of 3, 20, 40 and 60 us (scratch runs, not kept as
benches) at the three corners, ss_m40c_3v0 at 85 C and ff_85c_3v6 at
-40 C all set RUN with VREF at 1.14 V or more and raised CORE_OK at
VDDA = 2.82 V or more.

The first VOK detector ran on about 0.1 uA, and with VREF rising at 1 V/us
it lagged by 0.15 V: the kick let go at 1.06 to 1.14 V. Three times the
current brought the release down to 1.02 to 1.12 V on the 1 us ramp.

With the kit's non-quasi-static model (rfmode=1) on the seven start-up
devices of 3 um or longer, ramp_1us gives the same settling (2.24, 3.72 and
1.29 us at tt, ss and ff) and lets go at 1.05 to 1.13 V.

Every figure is from signoff sim runs of the ramp, wake and dok_trip benches
on the schematic (before fb_core was drawn) or with the extracted fb_core, at
the corners named. fb_startup itself is not drawn yet.
