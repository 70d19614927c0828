Ripple current into a held VREF
===============================

The first CC sizing deck held VREF with 1 F behind a switch resistor, which
it stepped from 1 teraohm to 1 milliohm with ``alter`` between two AC runs. The
operating point of the second run came back NaN on every node.

The sizing script now takes the Norton current from two runs that need no
hold: the open-circuit rejection times the output admittance. This is the
same v_dd (1/ro + s Cdd) without changing the circuit between runs.
