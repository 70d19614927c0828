Kick edges coupled into MG
==========================

The first kick was a 0.3u/40u NMOS from MG to VSS with KICK on its gate. Its
gate capacitance coupled each KICK edge into MG: a second kick on a 1 us
ramp lifted MG to 3.89 V, 0.6 V above VDDA (4.18 V at ss, -40 C and 3.6 V),
and the falling edge at release pulled MG down, so MP1 surged and VREF
overshot to 1.40 V on the tt wake and to 1.505 V on a ramp at ff, -40 C and
3.6 V.

The kick is now a copy of the start-up bias (MK, gate on NB) switched at its
source by MKS. KICK's edges land on the node between the two, and MK's
narrow drain is all the kick puts on MG. MG stays within 0.05 V of VDDA and
VREF's peak is below 0.01 mV above its final value in every ramp and wake
bench at the three corners.

Figures are from the ramp and wake benches, first on the schematic, then
with the first extracted fb_core.
