Logic leakage in power-down
===========================

The first delivered top ran the control logic's routed netlist (87 kit cells)
straight from VDDD. With every pin static and the core powered down, the
current bench at ff, 85 C gave 684 nA, 683 nA of it from VDDD, against the
specification's 200 nA. A DC operating point of one cell of each kind at
ff, 85 C and 1.32 V showed why: a sg13g2_dfrbpq_1 leaks 20 nA, a latch 16 nA
and a sg13g2_buf_4 21 nA, so the twelve flops alone need 240 nA. No choice
of cells or clock tree gets the kit's lv cells under the limit.

Nothing in the logic has to hold state while EN is low: the trim latch is
open and the wake counter is cleared. fb_pwr now switches the logic's
supply (VDDL) with a thick-oxide PMOS header that leaks picoamps, and gives
the core enable and READY from a few always-on lv gates. The logic powers
up with EN, takes TRIM through its open latch and is cleared by clear_n
until CORE_OK, as on a cold start.

The first fb_pwr left VDDL to fall through the logic's own leakage once EN
fell. That took 13 us at ff and 85 C and 0.7 ms at tt, and meanwhile the
latched TRIMQ lines passed through mid-supply into fb_trim's VDDD inverters,
which drew up to 35 uA. An lv NMOS now pulls VDDL to VSS while CORE_EN is
low, and the current bench measures power-down after a wake as well as
before the first one.
