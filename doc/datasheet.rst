Flaband 1.2 V bandgap reference
===============================

Flaband is a 1.2 V Brokaw bandgap reference for IHP SG13G2, delivered as hard
IP for an image sensor. It runs from VDDA = 3.0 to 3.6 V between -40 and
85 C, takes its controls from a 1.2 V logic supply (VDDD), drives the 5 pF
input of the column converters and keeps at least 38 dB of supply rejection
from DC to 1 MHz, where row clocks and readout logic put their ripple. It
wakes from EN within 10 us, so it can be powered down between frames without
a large filter capacitor.

.. image:: rejection_corners.png

How it works
------------

Q1 (one npn13G2) and Q2 (eight npn13G2) share their bases at B. A PMOS mirror
runs Q1 at eight times Q2's total current, so their base-emitter voltages
differ by UT ln 64 and R2 turns that difference into a PTAT current. R1, with
the trim segments at its foot, adds the PTAT voltage to Q1's VBE, which gives
a zero-TC voltage of about 1.09 V at B with this HBT. The divider R3/R4 from
VREF sets B, so VREF is B scaled up by about 1.10 and lands at 1.200 V at
code 8. VREF is the loop's only high-impedance node. NMOS cascodes keep every
collector-emitter voltage between 0.45 and 1.2 V, below the HBT's 1.5 V
limit, in every state including a supply ramp.

Ripple on VDDA reaches VREF as a current v_dd (1/ro + s Cdd), where ro is the
mirror output's resistance and Cdd is VREF's coupling to VDDA (mostly MP1's
drain and well, about 21 fF). VREF's closed-loop conductance is Gm and its
capacitance Cout, so the supply-to-output gain is

    A(s) = (1 / (Gm ro)) (1 + s ro Cdd) / (1 + s Cout / Gm)

up to the mirror gate's and B's poles at about 12 MHz. A plain Brokaw cell
with a small Cout has its zero 1/(2 pi ro Cdd) near 540 kHz and its pole far
above, so its rejection falls from PSR(0) = Gm ro at DC to Cout/Cdd. We size
the output capacitor CC so that the pole sits on the zero, Cout = Gm ro Cdd.
The two cancel and the rejection stays at PSR(0), about 59 dB, past 1 MHz.
At typical, Gm = 64.7 uS and ro = 14.3 Mohm give PSR(0) = 59.3 dB and need
Cout = 19.2 pF. CC is eleven 30 um cap_cmim units, so VREF carries 19.9 pF
with the 5 pF load and its wiring (cc_sizing, sim 5e42ffc).
doc/rejection_cc.png shows the same IP with CC removed, whose rejection
falls to 53.7 dB by 1 MHz.

CC also sets the loop's only dominant pole, at Gm/(2 pi Cout), about 520 kHz,
with the next poles more than a decade higher, so the phase margin is above
90 degrees at every corner. Wake-up is the core's current slewing Cout
(10 to 28 uA) and then settling with tau = Cout/Gm, about 0.3 us, so 20 pF is
the largest CC that still wakes well within 10 us at the slow corner.

A start-up kicks the mirror gate whenever the core is enabled and carries no
current, and lets go once VREF holds itself up. CORE_OK rises once the core
is up and VDDA is above about 2.8 V. The control logic counts 300 clocks of
CLK after CORE_OK and then raises READY.

The logic is the stock OpenROAD flow's routed netlist of 77 kit cells. Its
flops and latches would leak about 0.6 uA at ff and 85 C, three times the
power-down budget, so it runs from its own rail VDDL, which a thick-oxide
header in fb_pwr connects to VDDD only while the core is enabled (an NMOS
pulls it to VSS otherwise). The core enable itself and READY's isolation are
a few always-on gates in fb_pwr. To keep the clocked current small the count
runs as a two-bit prescaler and a tick count at a quarter of the clock rate,
and clock gates stop every flop that has nothing to do, so once READY is up
only three gating latches see CLK.

Pins
----

The delivered IP is the SPICE subcircuit ``flaband_top`` in
spice/flaband_top.spice with the symbol xschem/flaband_top.sym. It holds the
analog IP, fb_pwr and the logic's cell netlist. TRIM[3:0] is TRIM3 (MSB) to
TRIM0.

=========  ============  =========  ===================================================
Pin        Domain        Direction  Use
=========  ============  =========  ===================================================
VDDA       3.0 to 3.6 V  supply     analog supply
VDDD       1.08 to 1.32  supply     logic, level shifters, trim switch drivers
VSS        0 V           ground     ground and substrate
VREF       analog        output     reference, 5 pF of converter input, no DC load
CLK        VDDD          input      READY's clock, up to 50 MHz; static while EN is low
RST_N      VDDD          input      asynchronous reset, active low; powers the core down
EN         VDDD          input      enable, asynchronous; wakes the core without CLK
TRIM[3:0]  VDDD          input      trim code; keep it static while EN is high
READY      VDDD          output     high once CORE_OK has been seen for 300 clocks
=========  ============  =========  ===================================================

Power sequencing
----------------

VDDA and VDDD may come up in either order. While VDDD is absent, the level
shifter holds the core powered down and VREF at VSS, and the IP draws about
1 nA from VDDA. With EN low or RST_N low, the core is powered down, VREF is
pulled to VSS, the logic's rail VDDL is off and READY is held low. Raising
EN wakes the core at once and powers the logic up, with its trim latch open
and its counter cleared until CORE_OK. The core needs VDDA above its supply
detector's trip (2.77 to 2.90 V over mismatch and corners) before CORE_OK
rises, so READY never rises on a supply that is still ramping.

The trim latch follows TRIM until the enabled core reports CORE_OK, so a code
on pins that come up with VDDD is taken even when VDDD is the last supply.
It opens again when CORE_OK drops with EN high (a VDDA dip), while READY is
low and counting again. Keep TRIM static while EN is high, because a change
would be taken at the next loss of CORE_OK.

EN and READY timing
-------------------

EN rises, and after the start-up's delay (about 0.1 us) the core slews VREF
up and settles. CORE_OK rises 1.1 to 3.4 us after EN, synchronised by two
flops, and READY follows 302 clocks of CLK later. READY falls at once with
EN, RST_N or CORE_OK. At 50 MHz READY comes 7.2 to 9.4 us after EN, when
VREF is already within 1.2 mV of its final value (settling takes 1.9 to
4.4 us).

.. image:: wake.png

=================================  =======  =======  =======  ==========================
Timing (50 MHz CLK)                ff       tt       ss       Source (sim)
=================================  =======  =======  =======  ==========================
CORE_OK after EN                   1.14 us  1.93 us  3.37 us  top, delivered top
READY after EN                     7.18 us  7.96 us  9.40 us  ready, logic in d_cosim
VREF settled to 1.2 mV after EN    1.88 us  2.84 us  4.41 us  wake, delivered top
\|VREF - final\| when READY rises  0.001    0.001    0.000    mV, ready
=================================  =======  =======  =======  ==========================

READY's timing comes from the RTL in d_cosim beside the analog IP, because
300 clocks of the routed cells beside the analog core take ngspice too long
for every corner. The cells' own count was run at transistor level outside
CI: the routed cells of commit ca76daa alone at tt raised READY 302 clocks
after CORE_OK and drew 17.7 uA from VDDD while counting and 5.5 uA once
READY was up, and a review run of fb_pwr with the cells at ss gave the same
count.

Electrical characteristics
--------------------------

The three corners are ff, 85 C, VDDA 3.6 V, VDDD 1.32 V with the fast
passives and HBTs; tt, 27 C, 3.3 V, 1.2 V; and ss, -40 C, 3.0 V, 1.08 V with
the slow passives and HBTs. Every figure is from the whole IP with fb_core's extracted netlist
(capacitance only) and the other blocks as schematics with estimated wire
loads.

Figures marked CI come from the whole sign-off run by CI on a clean clone of
commit ee120aa, whose analog benches are unchanged since. Figures marked sim
come from ``signoff sim`` runs of commit 5e42ffc, those of the top and wake
benches, which run the delivered top (analog IP, fb_pwr and the logic's
routed cells), from runs of commit accfea7, and those of the current bench,
which runs it too, from runs of commit b9c1ffe.

===========================================  ========  ========  ========  ======  =========
Parameter                                    ff        tt        ss        Unit    Source
===========================================  ========  ========  ========  ======  =========
VREF at code 8, untrimmed                    1.1938    1.2008    1.2060    V       sim, top
Largest trim step at 27 C                    5.77      5.78      5.71      mV      CI, trim
Trim range about code 8, smaller side        39.5      39.4      38.7      mV      CI, trim
Drift of the typical part after trim, box    5.9       6.1       13.0      ppm/C   CI, drift
Least rejection, DC to 1 MHz                 58.7      59.3      60.0      dB      CI
Rejection at 20 MHz                          58.2      58.5      58.9      dB      CI
Capacitance at VREF, on chip                 13.6      15.1      16.6      pF      CI, cout
Output pole over ripple zero                 0.98      0.96      1.04      \-      sim
Loop phase margin                            91.8      91.9      92.0      deg     CI, loop
Settling to 1.2 mV from EN                   1.88      2.84      4.41      us      sim, wake
Settling after a 1 us supply ramp            1.50      2.48      4.06      us      CI
CORE_OK after EN                             1.14      1.93      3.37      us      sim, top
READY after EN, 50 MHz                       7.18      7.96      9.40      us      sim, ready
Enabled current, CLK 50 MHz, count running   71.5      54.5      41.1      uA      sim
Power-down current, before and after a wake  38.1      3.2       1.0       nA      sim
Power-down current, VDDD absent              1.07      0.76      0.69      nA      sim
VDDA at which CORE_OK rises, 1 ms ramp       2.821     2.827     2.834     V       CI
Largest HBT VCE, 1 us ramp                   0.96      1.05      1.16      V       CI
Smallest HBT VCE, settled                    0.451     0.556     0.673     V       sim
===========================================  ========  ========  ========  ======  =========

The specification states the enabled current at tt and 27 C (at most
60 uA) and the power-down current at ff and 85 C (at most 200 nA); the other
corners are given for information. The enabled figure is the average over
one period of the prescaler (4 clocks) while READY's count runs, the logic's
busiest state, and it is taken at the count's first tick. Later in the
count the logic draws up to about 0.6 uA more. At tt, runs outside CI with
more clocks gave 54.99 uA over the last 8 of 40 clocks (the bench's deck
of commit e7c03a3, which averages 8 clocks, with 30 more pulses) and
55.10 uA over 50 clocks from 25 clocks in (its earlier deck of 75 clocks,
with KLU). Once READY is up, the clock gates leave only their latches
clocked. The supply detector's trip over 100 mismatch samples at each corner
lies between 2.77 and 2.90 V (CI, dok_trip).

Error budget after trim
-----------------------

These are the terms by which a trimmed part's VREF departs from its trim
target (the typical part's VREF at 27 C, 1.2008 V).

==============================================================  ==========  =========================================
Term                                                            Worst       Source (extracted fb_core)
==============================================================  ==========  =========================================
Mismatch residue after the best code, 27 C                      2.59 mV     CI ee120aa, trim_mc, 30 samples
Trim quantisation (half the largest step)                       2.89 mV     CI ee120aa, trim, 5.78 mV step
Drift of the typical part over -40 to 85 C (box, 12.96 ppm/C)   1.94 mV     CI ee120aa, drift, ss
Ripple of 50 mV up to 1 MHz, at 58.7 dB                         0.06 mV     CI ee120aa, rejection, ff
Settling error when READY rises                                 0.001 mV    sim 5e42ffc, ready
==============================================================  ==========  =========================================

The ripple is an assumed 50 mV on VDDA behind 10 ohm, the row clock and
logic disturbance this IP is placed beside; the rejection scales any other
figure.

The mismatch residue already contains the quantisation of that sample's
code, so the two terms do not add: a part lands within 2.6 mV of the target
at 27 C (the specification's limit is 4 mV). The trim target itself is within
0.8 mV of 1.200 V.

The drift term is the typical part's. Trimming a mismatched part changes R1,
and with it that part's PTAT term and its drift. The terms are therefore no
bound over temperature: sample 25 of the trim_mc draw, 2.59 mV below the
target at 27 C on its code 7, lies 5.78 mV below it at 85 C, more than the
4.6 mV that the residue, drift, ripple and settling terms add up to (a run
outside CI at tt, design review case 34). The budget also leaves out VREF's
change over the VDDA and VDDD ranges, and its noise.

Trim procedure
--------------

Trim at 27 C with VDDA at 3.3 V, VREF loaded only by the tester's
high-impedance meter. One code step is 5.7 to 5.8 mV, and a higher code gives
a higher VREF.

1. Power up with EN low and TRIM = 8, raise EN and wait for READY.
2. Measure VREF at code 8. Because TRIM is latched while the core is up,
   every new code is applied with EN low: drop EN, set TRIM, raise EN and
   wait for READY.
3. Estimate the code as 8 + round((1.2008 V - VREF8) / 5.75 mV), clipped to
   0 to 15, and measure VREF there and at the codes on either side.
4. Keep the code whose VREF lies nearest 1.2008 V and store it in the chip's
   fuses; the chip drives TRIM from them.

Example: mismatch sample 8 of the trim_mc bench (CI run of commit ee120aa)
reads 1.2322 V at code 8, 31.4 mV high. The estimate is 8 + round(-31.4/5.75)
= 3. Codes 2, 3 and 4 read 1.1960, 1.2022 and 1.2082 V, so code 3 is kept, and
the part sits 1.4 mV above the target.

.. image:: vref_trim.png

.. image:: vref_temperature.png

Behavioural model
-----------------

model/flaband.va is a Verilog-A model for OpenVAF with the pins VDDA, VSS,
VREF and EN (the core enable, without the logic). Its parameters are the
circuit's own (Gm, ro, Cdd, Cout, the gate and B pole-zero pairs, the level
at 27 C with its first and second temperature terms, the slew current and the
start-up delay). The model bench takes them from the extracted IP at each
corner and compares the model's rejection at 1 MHz with the transistors'. The
table lists what that bench printed.

===========================================  ========  ========  ========  ======
Model bench (sim)                            ff        tt        ss        Unit
===========================================  ========  ========  ========  ======
Gm                                           72.0      64.7      57.9      uS
ro                                           12.0      14.3      17.9      Mohm
Cdd                                          20.9      20.7      21.4      fF
Cout on chip                                 13.4      14.9      16.3      pF
Rejection at 1 MHz, transistors              58.72     59.51     60.00     dB
Rejection at 1 MHz, model                    58.79     59.51     59.96     dB
Difference (specification: at most 2 dB)     0.063     0.001     0.041     dB
Settling from EN, transistors                1.88      2.84      4.41      us
Settling from EN, model                      2.17      3.05      4.50      us
===========================================  ========  ========  ========  ======

The model is good for system simulation of long records that the transistors
cannot run in reasonable time. doc/model_records.png shows two at typical
(`make model-records` with the model of commit a47c8d8 and the model bench's
tt parameters): 10 ms of 50 mV ripple at 30 kHz and at 1 MHz through
10 ohm, which gives 214 uV peak to peak on VREF, and five 1 ms frames with EN
low for 50 us each, each settling in 3.05 us. The model settles 0.1 to 0.3 us
later than the transistors and reads up to 1.7 dB high above 10 MHz.

.. image:: model_records.png

Layout
------

fb_core, the HBT array, resistors, mirror and CC, is drawn in Magic
(243.7 x 92.8 um), passes the kit's DRC and matches its schematic in LVS. The
HBT array sits in the middle with Q1 at its centre, the resistors are
interdigitated along the top and the eleven CC units sit on either side. The
other blocks are schematics so far.

.. image:: fb_core_layout.png

Open items
----------

These stand in signoff/pending with their reasons.

- A TRIM change made while EN is high is taken at the next loss of CORE_OK
  (reload_code). Keeping the code through the loss needs a power-on reset
  on VDDD.
- The supply detector behind CORE_OK has no hysteresis, so ripple at its
  2.8 V trip on a slow ramp can restart READY's count.
- At the crossings of passives against transistors, CC no longer sits on the
  zero everywhere (pole over zero 0.79 to 1.97), although the rejection holds
  at 49.3 dB or more.
- Only fb_core is drawn. The rows are marked as schematic results in the
  sign-off report, although fb_core is extracted in every run.
- With the kit's non-quasi-static MOS model on the start-up's long devices,
  the 1 us ramp stops ngspice at CORE_OK's rise at ss and at tt with 3.6 V,
  so those corners are checked with the quasi-static model only.

READY's 300-clock count is simulated in CI with the RTL beside the analog
IP; the routed cells' count was run at transistor level outside CI (logic
alone, see the timing section).
