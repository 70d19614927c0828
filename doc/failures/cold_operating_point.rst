Cold operating point of the whole IP
====================================

A plain ``.op`` of the whole IP failed gmin and source stepping, and the
transient fallback either failed or settled in the zero-current state, with
VREF near 0 V. An ``op`` after a ``uic`` transient did no better, because
ngspice starts every new operating point from the junction guesses again,
not from the transient's last point.

Two changes fixed it. ``.nodeset`` lines inside ``flaband_probe`` steer every
operating point towards the conducting state (MG, VC, VREF, B, the
collectors and the enable lines), and ``rshunt=1e12`` in the project's
simulator options gives every node a 1 Tohm path to ground, which stopped a
NaN in the first Newton step at -40 C. Each shunt draws at most 3.6 pA, so
the few hundred nodes of the IP add about 1 nA, against the 200 nA
power-down limit. Start-up is still proven only by transients from zero: the
startup, ramp, wake and top benches.

The shunt current is an estimate from the node count of the schematic
netlist at 3.6 V a node, not a simulated figure.
