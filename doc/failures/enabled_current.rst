Enabled current with the clocked logic
======================================

With the logic's routed netlist in the current bench, CLK at 50 MHz and
READY's count running, the IP drew 60.06 uA at tt and 27 C, 37.88 uA from
VDDA and 22.19 uA from VDDD, over the specification's 60 uA. The twelve flops
saw every clock edge, and the flow's clock tree used sg13g2_buf_4, which drew
2.7 uA more than sg13g2_buf_1.

The count now runs as a two-bit prescaler and a tick count at a quarter of
the clock rate, and three of the kit's latch-based clock gates
(sg13g2_lgcp_1) stop the synchroniser once it has released and the counter
outside its count. The tree uses sg13g2_buf_1. READY still rises on the same
clock edge (the logic bench checks it), and the same window now gives
55.10 uA, 17.22 uA of it from VDDD. Once READY is up only the three gates'
latches see the clock.
