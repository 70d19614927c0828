Logic bench
===========

The first stale-count sequence restarted CLK together with EN, so a counter
cleared only on a clock edge passed it. The clock now stops as EN falls and
restarts only after CORE_OK rises again.

Measures that failed printed stale values from earlier runs as figures. The
bench now takes its crossings from the sample vectors, with -1 for none.

A vvp file that d_cosim could not load left ngspice reporting mismatched
input counts or waiting forever. The Makefile builds the vvp before any run
and stops on an iverilog error.
