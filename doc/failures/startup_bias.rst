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
  bench gives a rising trip of 2.77 to 2.90 V over 100 mismatch samples at
  each of the three corners (sigma 23 mV, CI run of commit 7c38001).
- With a resistor root the bias is weak while VDDA is low, and VOK trips
  lower. On a 1 ms ramp at ff_85c_3v6 the kick let go at VDDA = 0.95 V with
  VREF at 0.665 V. RUN now also needs DOK, and below that level the kick only
  pauses at VOK, so it neither lets go for good nor drives VREF past its
  final value. The same ramp now sets RUN with VREF at 1.19 V.

DOK compares against VREF, so it can read high early while the kick is
still lifting VREF, and only VOKD's delay keeps RUN and CORE_OK back then.
On ramp_10us at tt_27c_3v3, 6/14 of VDDA stood up to 0.15 V above VREF
below 2.5 V, yet RUN set at VDDA = 2.90 V with VREF at 1.196 V (CI run of
commit 7c38001). Decks like ramp_10us with ramps of 3, 20, 40 and 60 us
(scratch runs, not kept as benches) at the three corners, ss_m40c_3v0 at
85 C and ff_85c_3v6 at -40 C all set RUN with VREF at 1.14 V or more and
raised CORE_OK at VDDA = 2.83 V or more.

The first VOK detector ran on about 0.1 uA, and with VREF rising at 1 V/us
it lagged by 0.15 V: the kick let go at 1.06 to 1.14 V. Three times the
current brought the release down to 1.02 to 1.12 V on the 1 us ramp.

The eight start-up devices of 3 um or longer (MNB, MPSN, MNSS, MNV, MNYS,
MNDC, MNT and MNDS) were rerun with the kit's non-quasi-static model
(rfmode=1, set on each in a scratch copy of the netlist). ramp_1us gives
the same settling as without it at tt_27c_3v3 (2.48 us) and at ff_85c_3v6
(1.50 us), both also at 3.6 V on the ff corner, and lets go at the same VREF.
Two runs abort with 'timestep too small' at an HBT of the extracted core,
each within a few nanoseconds of CORE_OK's rise: ss_m40c_3v0 at 4.02 us and
tt_27c_3v3 at 3.6 V at 2.41 us. The wake bench at ss_m40c_3v0 settles in
4.42 us (4.41 us without), but its run at 3.6 V stopped on a time reversal
in d_cosim. The same runs with rfmode=0 finish, and on
a scratch variant with DOK hysteresis the abort came with MPSN alone under
rfmode=1 and also with the other seven together, though never with smaller
sets. That points at the solver rather than at one device, but it is not
settled, so it stands in signoff/pending (nqs_sense).

DOK still has no hysteresis: the failure note on the supply detector's
hysteresis has the three attempts.

Every figure is from signoff sim runs of the ramp, wake and dok_trip benches
on the schematic (before fb_core was drawn) or with the extracted fb_core, at
the corners named. fb_startup itself is not drawn yet.
