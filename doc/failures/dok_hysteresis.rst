Hysteresis on the supply detector
=================================

The review of the changed start-up found that DOK has no hysteresis, so
ripple on a slow ramp at the 2.8 V trip could toggle CORE_OK, and each rise
restarts READY's count. Three ways of adding it were tried. Each shorted a
seventh bottom unit of the TD divider with an NMOS (MHY), so that TD moves
from 6/14 to 7/15 of VDDA once the detector has tripped, and DOK falls
0.22 to 0.24 V below its rising trip (dok_trip, 100 mismatch samples at
each of the three corners and at two crossings).

1. MHY driven from DOK. While the kick held VREF near VOK early in a fast
   ramp, 6/14 of VDDA passed VREF, DOK rose and its own hysteresis held it.
   On ramp_10us at ff_85c_3v6 with -40 C, RUN set with VREF at 1.07 V and
   CORE_OK was high from 6.515 to 6.658 us at VDDA = 2.35 to 2.40 V
   (core_ok_early_10us missed).
2. MHY driven from the CORE_OK gate's NAND output. The ramps passed, but the
   loop through the comparator broke operating points: the loop bench's
   ``.op`` failed at ff MOS with wcs passives, the drift sweep failed at
   tt_27c_3v3 and 30 C, and 4 of 30 trim_mc samples failed. Nodesets of the
   start-up's running state fixed the loop bench but broke the trim bench
   at ff_85c_3v6 and 8 of 30 trim_mc samples.
3. MHY driven from the RUN latch, which DOK only sets. The drift sweep
   passed, but one trim_mc sample still lost its operating point to a NaN
   in the first Newton step (code 7 of sample 19). The extra devices also
   move the mismatch draws of the trim_mc samples, whose three-sigma row
   has a thin margin.

The start-up is back without hysteresis, as it was before the review, and
the finding stands in signoff/pending (core_ok_hysteresis). A fix will need
a hysteresis that every operating point converges through, for example one
that a nodeset can pin.

The figures are from signoff sim runs of ramp_10us, loop, drift, trim and
trim_mc on scratch copies of the project with each variant, the whole IP
with the extracted fb_core.
