Transients that stopped short
=============================

ramp_1us at ff, -40 C and 3.6 V stopped with 'timestep too small' at Q1 at
0.84 us under trapezoidal integration. Every transient bench of the IP now
sets ``method=gear``.

After the start-up change, ramp_1us at tt_27c_3v3 stopped the same way at
1.87 us, where the kick lets go and the VC clamp opens: VC jumps from 1.85 to
2.38 V in a few nanoseconds and Q1 leaves its shallow saturation. A 5 ns
maximum step, in place of 10 ns, runs it to the end at every corner.

ramp_1ms at ff, -40 C ran to its end but its post-processing stopped on a
repeated time point. wrdata prints time to nine significant digits by
default, and at about 1 ms two close time points could print as one. The
ramp and wake benches set numdgt to 15 before they write their data.
