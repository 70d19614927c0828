Trim accuracy and mirror mismatch
=================================

The first fixed-seed run left sample 25 at 8.55 mV after trim. Its
untrimmed offset was +55.8 mV, past the -41 mV that the codes below 8 can
reach, and the spread of the 30 samples was 20 mV (sigma). Runs with one
kind of mismatch at a time gave 12.5 mV from the npn13G2 area (10% per
instance, whatever its size) and 10.9 mV from the sg13_hv PMOS mirror. The
lv trim switches, the cascodes and the start-up added nothing measurable.

The mirror error enters as a current at VREF: a 1% ratio error between MP1
and MP2 moves 1% of the 25 uA into a node of Gm = 59 uS, which is 3.6 mV at
VREF. The 2u/0.8u units ran in weak inversion (gm/Id near 30/V), so their
3.6 mV VT spread became a 10% ratio spread.

Attempt 1 moved the mirror to 0.6u/1.2u units (gm/Id about 3.5/V). The
mirror's share fell to 7.9 mV and the whole spread to 17.9 mV. The longer
units raise ro, so PSR(0) rose from 46 to 53.6 dB, and Cout = PSR(0) Cdd
would have needed 23 pF. Narrowing the cascodes MN1, MN2 and MN3 fourfold
took MN2's drain capacitance off MG, where the mirror multiplies it by 8,
and Cdd fell from 72 fF to 33 fF, so Cout needs 16 pF (CC of six units).
With this core the typical part trims to code 9, nine steps above code 0,
and every sample lands within 4 mV of the trimmed typical output.

Every figure here is from the schematic: the trim_mc bench in whole
sign-off runs before and after the change, and single-kind mismatch runs
of the same 30 seeds at code 8.

Attempt 2 followed a review that found the untrimmed spread at 13.5 to 15.4
mV (sigma) over three draws of 30 samples, with the typical part trimming to
code 9 and so only about two sigma of upward range left. One sample of
another draw needed code 15 with 0.04 mV to spare.

The mirror's ratio error goes as 1/L in strong inversion, so its units went
to 0.6u/2.4u. In 30-sample runs with only the MOS mismatch sections, the
mirror's share fell from 8.0 to 4.1 mV; the npn13G2 share is 12.9 mV and is
set by the kit's 10% per instance and the one-against-eight core. The longer
mirror raised PSR(0) to 59 dB, and so the output capacitor that cancels the
zero, but narrower cascodes and MG wired over VDDA keep Cdd and CC within
their budgets. R2 went from eleven to ten units, which raised the step to
5.8 mV, and R1a to 2 U + U/4 with R4 of 96 units put the zero-TC level on
code 8 at 1.2008 V.

The trim_mc bench at tt with the first extracted fb_core then gave a sigma
of 13.9 mV, offsets from -26.3 to +30.6 mV, and a mean plus or minus three
sigma of -38.7 and +44.4 mV, inside the 39.4 mV upward and 45.5 mV downward
ranges of the typical part. The margin is thin, so the row trim_spread keeps
it.

The three-sigma figure of 30 samples depends on which draw lands on which
device, and the extracted netlist orders its devices differently from the
schematic. With the same seeds, the CI run on the extracted core gave
-32.3 to +33.8 mV, and ``make schematic-results`` on fb_core's schematic
gave -48.0 to +51.5 mV, which misses the row. The row is judged on the
extracted core, but its margin is no larger than the spread between draws.
