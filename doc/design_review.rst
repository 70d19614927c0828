Design review
=============

The plan was reviewed before any design work by reading it against the
specification and the kit's model cards, working concrete cases through it
by hand. A second reading of the revised plan added cases 11 to 16. Each
finding below names the failing case, how serious it was, what was changed
and the row or run that now covers it. Figures are from the schematic, in
the whole ``signoff run`` of commit a013033 unless a case names an earlier
run. Rows are those of ``signoff/flaband.toml`` and its locked limits.

Cases 17 to 24 come from a review of the landed design, which ran its
benches at the crossings of the ranges and through fast ramps and power
sequences. Their figures before the fix are that review's, and after it
they are from the benches named, with the first extracted fb_core. The
start-up and the trim latch changed the architecture, so the changed parts
went to a reviewer who had no part in them; cases 25 to 27 are its
findings, and cases 28 to 30 come from a second review of the logic alone.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - 1
     - npn13G2 (EA 1.056 eV, XIS 2.3) has its zero-TC sum near 1.09 V. With
       the bases at VREF = 1.200 V the box drift would be 300 to 400 ppm/C
       and code 8 about 110 mV low.
     - serious
     - A divider R3/R4 from VREF sets the bases at about 0.99 V. Its current
       joins the mirror balance and is sized in.
     - drift, function_typical, function_corners. The drift bench logs B
       alone against temperature.
   * - 2
     - The kit gives every npn13G2 instance a 10% area sigma whatever its
       size. With equal currents VREF would spread about 23 mV (sigma), past
       the trim range.
     - serious
     - Mirror ratio 8 halves the PTAT gain. Trim step 5.2 mV with a range
       of -41/+36 mV about code 8. The mirror's own mismatch turned out as
       large as the HBTs' (see the note "Trim accuracy and mirror mismatch"),
       so its units now run in strong inversion and the spread is 18 mV (sigma). Every
       fixed-seed sample trims to within 2.6 mV.
     - trim_accuracy (30 samples, each prints its untrimmed offset)
   * - 3
     - A start-up residue of 1 uA on MG moves VREF by about 50 mV.
     - serious
     - The kick is released by a latch once the core conducts and VREF has
       passed a level where the core holds itself on. The residue is a few
       picoamperes.
     - startup_release, startup_residue
   * - 4
     - A running clock in power-down draws the whole 200 nA budget.
     - serious
     - EN and RST_N power the core up and down without CLK, TRIM is held in
       a latch, and CLK must be static while EN is low. Power-down current is
       measured with static inputs.
     - powerdown_current. The logic's own leakage at ff and 85 C waits for
       its synthesised netlist (third step).
   * - 5
     - READY counted only core_en, so it could rise with VDDA absent.
     - serious
     - fb_startup raises CORE_OK once the core conducts, fb_lsdn brings it
       down to VDDD (low with VDDA absent), and the count runs only while
       core_en and the synchronised CORE_OK are high.
     - ready_time, ready_settled; the ramp benches report CORE_OK and where
       READY would rise.
   * - 6
     - A short EN-low pulse could leave the core dead for 6 to 16 us with a
       VREF-sensing kick.
     - serious
     - The kick senses the core current and fires whenever the core is
       enabled without current.
     - settle_enable takes the worse of a long and a 200 ns power-down.
   * - 7
     - The carry step from code 7 to 8 reached 6.0 mV with equal switches,
       and rppd head resistance moves Ru/R2 by 3% at bcs.
     - minor
     - Switch widths in proportion to their segments, every resistor built
       from one rppd unit.
     - trim_step, trim_range at every corner
   * - 8
     - With the bases at VREF, Q2's VCE fell to 0.28 V at 85 C.
     - minor
     - VREF sits 0.2 V above B and the collectors about 0.1 V under B.
     - vce_min at every corner
   * - 9
     - READY rose 10.06 us after EN (500 cycles).
     - minor
     - WAKE_CYCLES = 350, so READY follows EN by about 8 us.
     - ready_time
   * - 10
     - The wake budget had only 0.9 us of margin at the slow corner.
     - minor
     - Mirror ratio 8 raises Gm to 53 to 66 uS, so tau is about 0.3 us.
     - settle_enable, settle_ramp_1us, settle_ramp_1ms
   * - 11
     - Rows that the specification states after extraction are judged on
       the schematic core. 20 fF of layout capacitance from MG to VSS adds
       160 fF to Cdd through the mirror and could take the rejection at
       1 MHz below 38 dB.
     - serious
     - Not built yet. Once fb_core is drawn, every such row is to run on the
       whole IP with fb_core's extracted netlist, and the run must fail if
       that netlist is missing. CC is then resized from the extracted Cdd.
     - Listed in signoff/pending (extracted_core).
   * - 12
     - Releasing RST_N with EN high locked code 8 into the trim latch.
     - serious
     - The code-8 reset was removed. The latch follows TRIM while core_en is
       low, reset included, and until the enabled core reports CORE_OK
       (case 20).
     - reset_release_code (TRIM = 14, EN high, RST_N released)
   * - 13
     - During a slow supply ramp CORE_OK rose at about 1.8 V of VDDA, so
       READY rose more than 100 us before VREF was settled.
     - serious
     - CORE_OK now also needs VDDA above 2.6 to 2.8 V. A residue remains:
       with 53 dB of rejection at DC, VREF still moves about 2 mV per volt
       of VDDA, so at READY during a 1 ms ramp it is up to 2.7 mV (ff) from
       its final value. This part is still open.
     - core_ok_supply; ramp_ready_settled (listed in signoff/pending)
   * - 14
     - The kick could charge C1 to 1.6 V with E at 0 V when EN wakes the
       core at 3.6 V.
     - serious
     - The case held: the first wake at 3.6 V gave 1.54 V on Q2. The kick is
       limited to about 2.5 uA by one long NMOS, and two diodes from VC to
       VREF clamp VC while the kick runs (1.46 V at ss, -40 C, 3.6 V).
     - wake_vce, run at 3.6 V at every corner
   * - 15
     - A clock stopped in power-down could leave a full count, so READY
       returned early.
     - serious
     - core_en low or CORE_OK low clears the synchroniser and the counter
       asynchronously.
     - stale_count (the clock stops as EN falls)
   * - 16
     - Enabled supply current is measured with the clock stopped, and the
       budget had no entry for clocked logic.
     - minor
     - Not built yet. The logic runs in d_cosim, which draws no supply
       current. The clocked current is to be measured on the synthesised
       netlist at transistor level with CLK at 50 MHz.
     - Listed in signoff/pending (clocked_current).
   * - 17
     - ramp_1us at ss, -40 C, VDDA 3.6 V, VDDD 1.32 V: largest VCE 1.510 V
       (0.5 us ramp 1.541 V). The VC clamp followed VREF, which is 0.4 to
       0.8 V while the kick runs.
     - serious
     - The clamp ties VC to two diode drops only while KICK is high, so it
       no longer depends on VREF. 1.28 V at ss and 3.6 V.
     - ramp_vce (ramp_1us at 3.6 V and 1.32 V, every corner)
   * - 18
     - ramp_1us at tt: RUN latched at 0.94 us with VREF at 0.25 V while
       the bias NB was 0.06 V, a 0.3u/200u bias device pumped its drain to
       -14 V, and a second kick lifted MG 0.6 V above VDDA.
     - serious
     - rhigh bias root, valid within about 50 ns; kick copied from the bias
       and switched at its source; RUN needs DOK as well as SNS and VOK. The
       long devices now in the start-up were rerun with rfmode=1; two of
       those runs abort at CORE_OK's rise, which is still open.
     - release_1us, release_10us, release_100us, release_1ms, release_wake;
       mg_peak_* on the same benches
   * - 19
     - CORE_OK high at VDDA 1.56 V on a 100 us ramp at ff, and with VREF at
       0.15 V on a 1 us ramp at ff, 85 C, 3.0 V.
     - serious
     - DOK compares 6/14 of VDDA on an rhigh divider with VREF, and CORE_OK
       also waits for VREF to be held (case 25); every detector's sink is
       alive before its pull-up.
     - core_ok_early_1us, _10us, _100us, _1ms; core_ok_supply
   * - 20
     - VDDD rising 5 us after VDDA with EN, RST_N and TRIM3 tied to it:
       code 0 latched at every corner, VREF 29 to 50 mV low.
     - serious
     - The trim latch stays open until the enabled core reports CORE_OK.
     - vddd_last_code and held_code in logic_cases
   * - 21
     - ramp_1us at ff, -40 C, 3.6 V stopped with 'timestep too small' under
       trapezoidal integration.
     - serious
     - Every transient bench sets method=gear; ramp_1us takes 5 ns steps.
     - the crossings table (doc/crossings.rst)
   * - 22
     - Untrimmed sigma 13.5 to 15.4 mV, typical on code 9, two sigma of
       upward range.
     - serious
     - Mirror at L = 2.4 um, step 5.8 mV, zero TC on code 8. Sigma 13.9 mV,
       mean and three sigma from -38.7 to +44.4 mV against a range of
       -39.4/+45.5 mV.
     - trim_spread (trim_mc, 30 samples)
   * - 23
     - cc_small cannot fail the rejection row (48.6 dB at 1 MHz without CC).
     - minor
     - Kept as a listed miss. CC's bottom plate on VDDA is planted as a
       second CC slip, in the schematic and the layout together.
     - the cc_bottom_on_vdda fault on spec:rejection
   * - 24
     - VREF peaked at 1.40 V on the tt wake and 1.505 V on a ramp at ff,
       -40 C, 3.6 V, as KICK fell and MG dipped through MK's gate.
     - minor
     - The kick's switch sits at its source, so KICK's edges miss MG.
       VREF's peak is under 0.01 mV above its final value.
     - vref_peak_1us, _10us, _100us, _1ms, _wake
   * - 25
     - DOK's ratio detector (5/15 divider) spread with mismatch by a sigma
       of about 91 mV, so at ss_m40c_3v0 one or two parts in a hundred
       would never raise CORE_OK at VDDA = 3.0 V.
     - serious
     - DOK is a 1u/1u pair comparing 6/14 of VDDA with VREF, judged once
       VREF is held. Rising trip 2.77 to 2.90 V, sigma 23 mV, over 100
       samples at each corner (CI run of commit 7c38001).
     - dok_trip (100 samples at each corner)
   * - 26
     - With EN high, a loss of CORE_OK (a VDDA dip) reopened the trim latch,
       so a TRIM change during the frame moved VREF by 28 to 39 mV.
     - serious
     - Not fixed. A second latch that held the code until core_en fell was
       tried and withdrawn (case 28). The reload happens only while READY
       is low and recounting, and TRIM must be static while EN is high.
     - reload_code in logic_cases, a listed miss in signoff/pending
   * - 27
     - DOK had no hysteresis, so ripple on a slow ramp at the trip could
       toggle CORE_OK and restart READY's count.
     - minor
     - Not fixed. Three hysteresis circuits were tried; the first let DOK
       latch high early in a fast ramp, and the other two broke operating
       points in the trim and drift benches (failure note on the supply
       detector's hysteresis).
     - Listed in signoff/pending (core_ok_hysteresis).

   * - 28
     - The held trim latch of case 26 (trim_held, cleared only by core_en):
       with EN and RST_N tied to VDDD, core_en never falls after VDDD comes
       up, so trim_held keeps its power-up state. Icarus latched X, or code 0
       with trim_held powered up set, and READY rose.
     - serious
     - trim_held was withdrawn and the single latch restored; case 26 stays
       open.
     - vddd_last_code in logic_cases; the Icarus cases of the review were not
       kept in the project
   * - 29
     - READY comes 302 clocks (6.04 us at 50 MHz) after CORE_OK, so the
       10 us limit holds only while CORE_OK rises within 3.96 us of EN.
     - minor
     - No change. The slowest corner raises CORE_OK 3.37 us after EN (top
       at ss_m40c_3v0, CI run of commit 7c38001).
     - ready_time (9.40 us at ss_m40c_3v0)
   * - 30
     - In Icarus, with every input at 0 from time 0 and the clock stopped,
       clear_n never has a falling edge, so count and READY stay X once the
       clock starts. Real flops hold their clear while it is low.
     - minor
     - The wake counter is cleared from clear_n, and clear_n comes from an
       always_comb block, whose run at time zero gives the clears their
       falling edge (failure note on the logic's reset).
     - logic_reset: benches/logic/reset_tb.sv drives this sequence and reads
       no unknown output

   * - 31
     - Power-down after a wake, ff and 85 C, code 8, EN high from 12 to
       22 us: VDDL fell only through the logic's leakage, TRIMQ followed it
       through mid-supply into fb_trim's VDDD inverters, and VDDD drew
       15.2 uA on average from 25 to 35 us (34.9 uA peak, above 200 nA for
       13 us; at tt for 0.7 ms). The current bench measured power-down only
       before the first wake.
     - serious
     - fb_pwr pulls VDDL to VSS with an lv NMOS while CORE_EN is low. The
       current bench adds a power-down window from 2 us after EN falls, and
       its off_na is the worse of the two windows.
     - powerdown_current (current bench, off_after_na)
   * - 32
     - The current bench stopped at tt with 'timestep too small' at an HBT
       0.48 us into its clocked window (commit 06876d7, steps of up to
       10 ns), so supply_current had no figure at its only corner. A deck of
       fb_pwr and the cells alone stopped the same way at tt.
     - serious
     - Steps of at most 2 ns in the current bench (commit 5e42ffc), which
       ran through at every corner; the failure note on transients with the
       cell netlist says so.
     - supply_current at tt_27c_3v3
   * - 33
     - No CI run shows READY coming from the routed cells through fb_pwr:
       top and wake hold CLK low, ready runs the RTL in d_cosim, and current
       clocks 1.5 us. The review's own runs found no fault there (0
       mismatches between the RTL and the cells in about 150,000 clock
       checks in Icarus at zero delay, and READY 302 clocks after CORE_OK
       for fb_pwr and the cells at transistor level at ss, 49 minutes).
     - minor
     - Not done in this step: a gate-level run of the committed netlist
       against the RTL in the logic bench.
     - Listed in signoff/pending (logic_netlist_count)
   * - 34
     - The error budget summed the typical part's drift: trim_mc sample 25,
       trimmed to code 7, lay 5.78 mV below the target at 85 C (tt, run
       outside CI).
     - minor
     - Datasheet states the budget is no bound over temperature.
     - None

Cases 28 to 30 come from a second review, of the logic alone after the
held latch of case 26, which drove its own Icarus benches through enable,
reset, CORE_OK and power sequences and found nothing else wrong. It also
checked that trim_held's latch, once mapped to the kit's cells, kept its
hold margin (37 ps at the fast corner), a figure that no timing check
covers.

The first review saw two more things. On slow, cold ramps the kick pauses
and restarts at VOK while VDDA is still below the DOK level. That is safe:
ramp_1ms at ff_85c_3v6 with -40 C paused it 166 times, and no collector
rose above 0.86 V. That run had earlier stopped in its post-processing on a
repeated time point, because wrdata printed time to nine significant
digits, so two close time points could print as one. The ramp and wake
benches now print 15 digits, and ramp_1us, ramp_10us, ramp_100us, ramp_1ms
and wake run to their ends at that crossing with every row met. The
reviewer's own 1 to 10 ms decks, which also aborted there, were not rerun.

Cases 31 to 33 come from a review of the third step's changes to the
architecture: the delivered top with the logic's routed cells, fb_pwr's
switched supply, the clock-gated wake counter and the arrangement of the top,
wake, ready and current benches. The reviewer ran its own decks from commit
06876d7 and found the rest held: READY on the same clock edge from the old
RTL, the new RTL and the cells; VDDL's droop on clock edges (lowest 1.032 V
at ss with 1.08 V); VDDD last with EN, RST_N and TRIM3 tied to it (code 8
at ss and ff, 200 us and 1 us ramps); leakage before the first wake (37.4 nA
at ff and 85 C); READY's isolation while VDDL decays; and VDDL's power-up
(1.1 mA peak at ff, settled within 200 ns). VDDA dips with EN high and
RST_N pulses were not run on the new top.

