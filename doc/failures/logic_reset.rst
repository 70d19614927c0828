Logic reset in Icarus
=====================

With every input at 0 from time 0 and the clock stopped, Icarus saw no
falling edge on clear_n, so the synchroniser, the wake count and READY stayed
unknown once the clock started. Silicon flops hold their clear while it is
low, so this was a simulation artefact, but it hid any real reset fault.

The wake counter is now cleared from clear_n and held clear on every clock
until the synchroniser releases, written so an unknown synchroniser takes
the clearing branch. clear_n comes from an always_comb block, whose run at
time zero gives the clears their falling edge when the pins start low. The
reset test then reads no unknown output at any step.
