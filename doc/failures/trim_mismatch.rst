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
