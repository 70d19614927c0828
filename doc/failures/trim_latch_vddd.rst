Trim code latched as VDDD came up
=================================

With EN, RST_N and TRIM3 tied to VDDD and VDDD rising 5 us after VDDA had
settled, the trim latch took code 0 at every corner and VREF came up 29 to
50 mV below code 8 while READY rose as usual. EN and TRIM cross the input
threshold together, and the latch closed on core_en before TRIM3 arrived.

The latch now stays open until the enabled core first reports CORE_OK,
which follows core_en by a microsecond or more, so the tied code is taken.
logic_cases keeps the case (vddd_last_code), and with the old latch it reads
code 0 (run of logic_cases at tt_27c_3v3 with the old flaband_ctrl.sv).

That first fix closed the latch on core_en and CORE_OK together, so it opened
again whenever CORE_OK fell with EN still high, as on a VDDA dip. A TRIM
change made during the frame was then taken, and VREF moved by 28 to 39 mV
in the review's runs. A second latch, trim_held, now sets when the enabled
core reports CORE_OK and clears only with core_en, and the trim latch follows
TRIM only while trim_held is low. logic_cases drops CORE_OK for 200 ns with
EN high after TRIM has changed (reload_code): the new logic holds code 14,
and the previous one took code 5 (runs of logic_cases at tt_27c_3v3).

Two bench faults met on the way: a second d_cosim instance of the same vvp
in one deck stopped with mismatched input counts, so the case runs on the one
instance after a VDDD drop, and a 200 ps drop of VDDD and every pin at once
gave d_cosim a time reversal, so the drop takes 100 ns.
