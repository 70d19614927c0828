Collector voltage on a wake at 3.6 V
====================================

After the mirror moved to strong inversion, the wake bench at ss, -40 C and
VDDA = 3.6 V gave Q2 a collector-emitter voltage of 1.54 V, 0.5 us after the
wake from the short EN-low pulse. While the kick holds MG low, MP3 copies
the large mirror current into the replica leg and VC rose to 2.85 V. Q2 is
still off at that moment (B follows VREF, which is only at 0.8 V), so MN2
lifts C2 to VC less a threshold with E2 near 0 V.

Two diode-connected sg13_hv NMOS devices from VC to VREF now clamp VC at
about 1.4 V above VREF during the kick. Once settled, VC sits about 0.8 V
above VREF and the clamp is off. The same wake gives 1.46 V.

Both figures are from the schematic, in the wake bench of whole sign-off
runs before and after the clamp.
