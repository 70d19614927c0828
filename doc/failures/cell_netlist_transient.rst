Transients with the logic's cell netlist
========================================

The delivered top puts the logic's routed netlist beside the analog core at
transistor level. Its cells' PSP transistors set both the run time and the
robustness of every transient of the top, and each showed up as a failure.

READY's full count is too slow. Every time point costs ngspice about 30 to
45 ms on the machine of 26 December 2026, nearly all of it in the cells,
and every 50 MHz clock costs about 300 time points, most of them on CLK's two
ramps. The 300 clocks to READY would take about an hour. The top and wake
benches therefore keep CLK low (EN wakes the core without it),
READY's timing comes from the ready bench with the logic in d_cosim, and the
current bench runs 6 clocks once the core is up: 2 while the logic takes
CORE_OK in, then 4, one whole period of the prescaler, which it averages.
With 75 clocks and steps of at most 2 ns it had run past its 25 minutes at
every corner on that machine (CI on a clean clone of commit f1e18c6).

The other failures all stopped ngspice with 'timestep too small', naming an
HBT of fb_core, Q1, or RST_N. In each the step had grown into an edge, one
Newton solve failed, and every retry at an eighth of the step failed again,
down to 2.5e-21 s, with fb_core's rppd resistors warning of voltages beyond
their vmax. Our reading of ngspice's source is that its transient loop cuts
the step without going back to the last accepted solution, while the OSDI
models (the kit's PSP and r3_cmc) evaluate at the last Newton iterate, so a
retry starts from the diverged one. So no Newton solve may fail, and the
fixes keep the step short where the circuit switches:

- The start-up's VOKD edge, just before CORE_OK, where the default trtol
  of 7 let ngspice take 50 ns steps, and EN's edges. The top, wake and
  current decks use trtol=1. The current deck still stopped in the wake
  at every corner with trtol at 7, with chgtol at 1e-13 and with reltol at
  1e-3, in runs outside CI.
- CLK's rising ramp: after the ramp's first corner the step doubled at
  every point while nothing switched, reached 150 ps at 0.34 ns into the
  ramp (CLK near 0.4 V), and the next step, across the first clock buffer's
  switching, failed. The deck with 75 clocks stopped so at tt 0.9 us into
  its window, and at 0.26 us with EN at 3 us. With KLU, steps of up to
  20 ns and 32 clocks it stopped 22 clocks in. All were runs outside CI.
  The current bench draws each CLK ramp in ten straight pieces, so ngspice
  restarts with a short step every 100 ps on it. So drawn, 40 clocks ran
  through at tt and at ss outside CI, as does the bench's own window at
  every corner. KLU, which the bench also uses, ran 75 clocks at tt where
  the default solver stopped after 13.
- 200 ps CLK edges stopped ngspice at 15.4 us in the top bench at ss and at
  16.1 us at tt, and in a logic-only deck with a smooth clock. CLK's edges
  are 1 ns in every bench, as from a long 1.2 V clock line.

The logic's netlist carries each net's wire load from the flow's SPEF, as
the routed block has.
