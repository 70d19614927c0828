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

That fix closes the latch on core_en and CORE_OK together, so it opens
again whenever CORE_OK falls with EN still high, as on a VDDA dip. A TRIM
change made during the frame is then taken, and VREF moved by 28 to 39 mV
in the review's runs, while READY was low and recounting. A second latch,
trim_held, was tried: set when the enabled core reports CORE_OK and cleared
only with core_en, with the trim latch following TRIM only while it is
clear. It held code 14 through a 200 ns loss of CORE_OK in logic_cases
(reload_code), but its review found that with EN and RST_N tied to VDDD,
core_en never falls after VDDD comes up, so trim_held keeps whatever state
it powered up in. An Icarus run of that case latched no code at all (X), or
code 0 when trim_held powered up set, where the old latch takes code 8. The
logic is back to the single latch, and reload_code stands in
signoff/pending as a listed miss (code 5 where 14 was set). Holding the
code through a dip needs a state that is defined at power-up, such as a
power-on reset on VDDD or the core's RUN latch brought into the logic.

Two bench faults met on the way: a second d_cosim instance of the same vvp
in one deck stopped with mismatched input counts, so the case runs on the one
instance after a VDDD drop, and a 200 ps drop of VDDD and every pin at once
gave d_cosim a time reversal, so the drop takes 100 ns.
