Transients with the logic's cell netlist
========================================

The delivered top puts the logic's routed netlist beside the analog core at
transistor level. Three problems showed up in the first runs.

READY's full count is too slow. Each edge of the 50 MHz clock costs about
100 Newton iterations over the cells' PSP transistors, so the cell netlist
alone ran 1 us of clock a minute, and beside the analog core about 0.25 us
a minute. The 300 clocks to READY would take over 40 minutes at the slow
corner. The top and wake benches therefore keep CLK low (EN wakes the core
without it), READY's timing comes from the ready bench with the logic in
d_cosim, and the current bench starts CLK once the core is up and averages
1 us while READY's count runs.

The cells stopped ngspice with 'timestep too small' at clock edges: at
15.4 us in the top bench at ss and at 16.1 us at tt with 200 ps edges, and
in a logic-only deck with a smooth clock. In the current bench a 1 ns edge
on CLK, as from a long 1.2 V clock line, ran through.

With fb_pwr in the IP, every bench stopped at an HBT as the start-up's VOKD
rose, just before CORE_OK, where the default trtol of 7 had let ngspice take
50 ns steps into the edge. KLU and a larger pivrel did not help; trtol=1 in
the top, wake and current decks did, at every corner tried.

The current bench at tt still stopped at an HBT 1.2 us into its clocked
window with steps of up to 10 ns, with and without the routed wire loads,
and at the CORE_OK edge with reltol at 1e-3. A 2 ns limit on the step ran
through, so the current bench uses it. The logic's netlist now carries each
net's wire load from the flow's SPEF, as the routed block has.

Not fixed: on the machine of 26 December 2026 the current bench did not
finish within its 25 minutes at any corner, in CI on a clean clone of
commit f1e18c6 (whose circuits and benches are those of 22aa801, where it
finished), nor alone at tt under ``signoff sim`` on one core, as committed
or with itl4=100. So supply_current, powerdown_current and
powerdown_no_vddd had no figure there, and CI failed on them. With EN at 3
us in place of 20 us, KLU also ran out the 25 minutes, and every other
variant run at tt stopped with 'timestep too small' part way through a CLK
edge, 0.7 to 380 ns after CLK started, naming Q1, another HBT of fb_core or
RST_N: steps of up to 2, 10 or 20 ns, CLK edges of 1 or 2 ns, itl4=100,
trapezoidal integration, and abstol 10 pA with vntol 10 uV. None of these
variants is committed.
