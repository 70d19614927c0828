Collector voltage on fast ramps at 3.6 V
========================================

ramp_1us at ss_m40c_3v0 with VDDA at 3.6 V and VDDD at 1.32 V gave an HBT
collector-emitter voltage of 1.510 V, and a 0.5 us ramp 1.541 V. The VC
clamp then held VC within two diode drops of VREF, but VREF is only 0.4 to
0.8 V while the kick runs, and Q2's emitter is still near VSS, so MN2 lifted
C2 to 1.5 V.

The clamp now sits in fb_startup and is switched on only while KICK is
high: MCK ties VC to two diode-connected NMOS, about 1.6 V, so the cascodes
hold every collector near 1 V however low VREF and the emitters are. When the
kick lets go, the clamp opens and VC rises to its replica level. The old
clamp from VC to VREF is gone, and with it a leakage path into VREF.

The same ramp at 3.6 V now gives 1.28 V at ss and 1.14 V at tt (first
extracted fb_core). The case is the project's row ramp_vce.
