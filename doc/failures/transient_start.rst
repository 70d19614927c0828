Transients with uic and nodesets
================================

The top bench stopped at 50 ps with "timestep too small" at Q1 once the
IP carried ``.nodeset`` lines. With ``uic`` ngspice took the nodesets as the
starting state, so the core began with MG at 2.4 V and VDDA at 0 V.

Benches that start from zero now run their transient without ``uic``. The
supplies start at 0 V, so the initial operating point is the unpowered
circuit, and every node really starts at zero.
