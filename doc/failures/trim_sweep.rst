Trim sweep carried a wrong solution
===================================

The first trim bench stepped the code in one ``.dc`` sweep. Codes with
TRIM0 and TRIM3 both high came out a few millivolts low, so steps read from
1 mV to 19 mV and two were negative. Each point started from the last
point's solution, and with the start-up's picoampere nodes the iteration met
its tolerances before it had settled. A fresh operating point at codes 8 and
9 gave 1.20068 V and 1.20581 V, a normal step.

The bench now takes a fresh operating point for every code, which gives
steps of 4.9 to 5.2 mV at typical.

All figures here are from the schematic trim bench at tt_27c_3v3.
