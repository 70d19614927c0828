# Flaband

Flaband is a 1.2 V Brokaw bandgap reference, delivered as hard IP for an
image-sensor chip on IHP SG13G2. It runs from VDDA = 3.0 to 3.6 V between
-40 and 85 C, drives 5 pF of column-converter input and wakes within 10 us
of EN. Its output capacitor CC is sized by pole-zero cancellation: the pole
that CC forms at VREF sits on the zero that the mirror's drain coupling puts
into the supply-to-output gain, so the rejection stays flat at its DC value
of about 59 dB past 1 MHz. The core, fb_core, is drawn in Magic, and every
bench simulates its extracted netlist. The IP is delivered as the SPICE
subcircuit flaband_top, with the control logic's routed cells inside, and
doc/datasheet.rst describes it for the chip team that integrates it.

```
        VDDA                                                   VDDD
         |                                                      |
 +-------+-------------------------------------------+   +------+--------+
 | fb_core    MP2 <------ MG ------> MP1 (8 units)   |   | fb_pwr: header|<- EN RST_N
 |             |                      |              |   | to VDDL, core |-> READY
 | fb_cascode MN2 <------ VC ------> MN1             |   | enable, READY |
 |             |                      +-- VREF --+-- CC  | isolation     |
 |             |                      |          +-- 5 pF+--+--VDDL--+---+
 |             |                      |          R3     |  | flaband_ctrl |<- CLK
 |           8 x Q2 ------ B -------- Q1 --------+      |  | (cells)      |<- TRIM[3:0]
 |             R2                     |          R4     |  +--+-------^---+
 |             +---------- E ---------+          |  core_en  trim_q  CORE_OK
 |                  R1a + 8/4/2/1 Ru <-----------+  fb_ls     |      fb_lsdn
 |                                               +-- fb_trim <+        |
 | fb_startup: resistor-biased kick on MG, VC clamp, CORE_OK ----------+
 | fb_pd: MG to VDDA, VC and VREF to VSS, from EN_HV |
 +------------------------+--------------------------+
                         VSS
```
## Results

Every figure is from the whole IP with fb_core's extracted netlist (C only,
from `make extracted`) and the other blocks as schematics, at the three
corners tt_27c_3v3, ss_m40c_3v0 (-40 C, 3.0 V) and ff_85c_3v6 (85 C, 3.6 V);
the worst corner is given. Two sets of runs give them. Benches of the analog
IP alone, whose circuit has not changed since, come from the whole `signoff
run` by `.ci/run` on a clean clone of commit ee120aa (CI ee120aa below).
Benches of READY, CC sizing, the model, the logic and the flow come from
`signoff sim` runs of commit 5e42ffc, one bench at every corner (sim
5e42ffc), the top and wake benches of the delivered top from runs of commit
accfea7, which added the pull-down on VDDL (sim accfea7), and its current
bench from runs of commit b9c1ffe (sim b9c1ffe).
Logic and flow rows run once, at tt_27c_3v3.

| Row | Limit | Worst | Corner | Run | Status |
|---|---|---|---|---|---|
| \|VREF - 1.200 V\| at code 8, typical, delivered top | at most 10 mV | 0.79 mV | tt | sim accfea7 | met |
| \|VREF - 1.200 V\| at code 8, every corner, delivered top | at most 30 mV | 6.15 mV | ff | sim accfea7 | met |
| Trim accuracy, 30 mismatch samples | at most 4 mV | 2.59 mV | tt, sample 25 | CI ee120aa | met |
| Untrimmed offset, mean and 3 sigma, within the trim range | -39 to +45 mV | -32.3 to +33.8 mV | tt | CI ee120aa | met |
| Box-method drift after trim | at most 60 ppm/C | 12.96 ppm/C | ss | CI ee120aa | met |
| Drift after trim at typical (stretch) | at most 35 ppm/C | 6.13 ppm/C | tt | CI ee120aa | met |
| Largest trim step | at most 6 mV | 5.78 mV | tt | CI ee120aa | met |
| Trim range about code 8 | at least 25 mV | 38.7 mV | ss | CI ee120aa | met |
| Least supply rejection, DC to 1 MHz | at least 38 dB | 58.7 dB | ff | CI ee120aa | met |
| Supply rejection at 20 MHz (stretch) | at least 30 dB | 58.2 dB | ff | CI ee120aa | met |
| Capacitance at VREF | at most 20 pF | 16.6 pF | ss | CI ee120aa | met |
| Output pole over ripple zero | 0.8 to 1.25 | 0.96 to 1.04 | all | sim 5e42ffc | met |
| \|model - transistors\| rejection at 1 MHz | at most 2 dB | 0.063 dB | ff | sim 5e42ffc | met |
| Model's least rejection, DC to 1 MHz | at least 38 dB | 58.7 dB | ff | sim 5e42ffc | met |
| Settling from EN, delivered top | at most 10 us | 4.41 us | ss | sim accfea7 | met |
| Settling after a 1 us ramp | at most 10 us | 4.06 us | ss | CI ee120aa | met |
| Settling after a 10 us ramp | at most 10 us | 1.82 us | ss | CI ee120aa | met |
| Settling after a 100 us and a 1 ms ramp | at most 10 us | 0 us | all | CI ee120aa | met |
| Largest HBT VCE, 1 us ramp | at most 1.5 V | 1.16 V | ss | CI ee120aa | met |
| Largest HBT VCE, 1 us ramp to 3.6 V | at most 1.5 V | 1.12 V | ss at 3.6 V | CI ee120aa | met |
| Largest HBT VCE, wake at 3.6 V, delivered top | at most 1.5 V | 1.13 V | ss at 3.6 V | sim accfea7 | met |
| Smallest HBT VCE, settled | at least 0.4 V | 0.451 V | ff | sim accfea7 | met |
| Enabled supply current, tt, CLK at 50 MHz, READY's count running | at most 60 uA | 54.5 uA | tt | sim b9c1ffe | met |
| Power-down current, ff 85 C, logic included, before and after a wake | at most 200 nA | 38.1 nA | ff | sim b9c1ffe | met |
| Power-down current, VDDD absent | at most 200 nA | 1.07 nA | ff | sim b9c1ffe | met |
| Loop phase margin | at least 45 deg | 91.8 deg | ff | CI ee120aa | met |
| VREF after start-up from zero | at least 1.1 V | 1.194 V | ff | CI ee120aa | met |
| Kick once the core conducts | at most 1% | 1.3e-5 % | ss | CI ee120aa | met |
| VREF where the kick lets go, every ramp and wake | at least 0.85 V | 1.17 V | ff | CI ee120aa, sim accfea7 | met |
| MG above VDDA, every ramp and wake | at most 0.2 V | 0.038 V | ff, wake | sim accfea7 | met |
| VREF above its final value, every ramp and wake | at most 10 mV | 0.035 mV | ss, 100 us ramp | CI ee120aa | met |
| CORE_OK early, every ramp | 0 | 0 | all | CI ee120aa | met |
| VDDA where CORE_OK rises, 1 ms ramp | 2.5 to 2.9 V | 2.82 to 2.83 V | all | CI ee120aa | met |
| VDDA where DOK lets CORE_OK rise, 100 mismatch samples at each corner | 2.5 to 3.0 V | 2.77 to 2.90 V | ff, sample 84 | CI ee120aa | met |
| READY after EN, 50 MHz, logic in d_cosim | at most 10 us | 9.40 us | ss | sim 5e42ffc | met |
| \|VREF - final\| when READY rises | at most 1.2 mV | 0.001 mV | tt | sim 5e42ffc | met |
| VREF error where READY would rise, 1 ms ramp | at most 1.2 mV | 1.18 mV | ff | CI ee120aa | met |
| Code latched with VDDD last, pins tied | 8 | 8 | all | sim 5e42ffc | met |
| Code held through a loss of CORE_OK with EN high | 14 | 5 | all | sim 5e42ffc | missed, listed |
| Failed checks of the logic's self-checking bench | 0 | 0 of 50 | | sim 5e42ffc | met |
| Unknown outputs after reset in Icarus | 0 | 0 | | sim 5e42ffc | met |
| Worst setup slack, slow and fast, 5% derate | at least 0 ns | 4.53 ns | slow | sim 5e42ffc | met |
| Worst hold slack, slow and fast, 5% derate | at least 0 ns | 0.118 ns | fast | sim 5e42ffc | met |
| Router violations | 0 | 0 | | sim 5e42ffc | met |

The schematic of fb_core (`make schematic-results`, commit 848c2f4) misses
the untrimmed-offset row (-48.0 to +51.5 mV): its 30 draws land on the
devices in another order there, and the three-sigma figure moves by more
than its margin between the two netlists. signoff marks every row of
flaband.toml "on the schematic", because the blocks other than fb_core are
not drawn yet, although fb_core is extracted in every run
(`signoff/pending`, extracted_rows). Every row that is not met, and every
part not yet built, stands in `signoff/pending` with its reason, and CI
prints that list.

The top, wake and current benches run the IP as delivered, with the logic's
routed netlist at transistor level. The top and wake benches keep CLK low,
because EN wakes the core without it; the current bench starts CLK once the
core is up and averages 4 clocks, one period of the prescaler, while READY's
count runs, the logic's busiest state. READY's own timing comes from the
ready bench, with the RTL in d_cosim beside the analog IP, because 300 clocks
of the cell netlist beside the analog core would take ngspice about an hour.
The failure note on transients with the cell netlist has the details.

The drawn core also has a configuration of its own, signoff/fb_core.toml,
which ends SIGNOFF PASS in the same CI run: the kit's DRC finds nothing, LVS
matches 191 devices and 12 ports, and the planted layout fault (a dummy HBT
wired into Q2) fails LVS.

| fb_core row | Limit | Extracted |
|---|---|---|
| MG to VSS capacitance | at most 0.5 fF | 0.081 fF |
| LU.b: farthest N+ from a substrate tie | at most 20 um | 2.1 um |
| Spaces beside wide lines below the kit's rule | 0 | 0 |

doc/fb_core_layout.png shows the drawn core (243.7 x 92.8 um). The HBT
array sits in the middle with Q1 at its centre, the mirror row at the bottom
edge, the interdigitated rppd row along the top and the eleven 30 um
cap_cmim units on either side. MG runs in a slot of a VDDA plate between
VDDA lines, because the mirror copies any MG-to-VSS or MG-to-VREF
capacitance eight times into Cdd; the failure note on the first core's Cdd
tells why.

doc/crossings.rst holds the short benches run once at the crossings of the
ranges (`make crossings`), misses included.

## Blocks

| Block | Kind | Holds | Ports |
|---|---|---|---|
| fb_core | xschem (typed out by gen_fb_core.py), drawn in Magic (layout/fb_core.tcl) | Q1, 8 x Q2, R1a and the 8/4/2/1 Ru segments, R2, R3, R4, MP1, MP2, CC | VDDA VSS VREF MG B BDIV C1 C2 T3 T2 T1 T0 |
| fb_cascode | xschem | MN1, MN2 and the VC replica leg | VDDA VSS MG VREF C1 C2 VC |
| fb_startup | xschem (typed out by gen_fb_startup.py) | rhigh bias, kick and VC clamp, VREF and VDDA detectors, run latch, CORE_OK | VDDA VSS MG VC VREF ENB_HV CORE_OK_HV |
| fb_trim | xschem (typed out by gen_fb_trim.py) | four lv NMOS switches and their drivers | VDDD VSS T3 T2 T1 T0 TRIM3 TRIM2 TRIM1 TRIM0 |
| fb_ls | xschem | ratioed level shifter, VDDD up to VDDA | VDDD VDDA VSS IN OUT OUTB |
| fb_lsdn | xschem | level shifter, VDDA down to VDDD | VDDA VDDD VSS IN OUT |
| fb_pd | xschem | power-down switches | VDDA VSS MG VC VREF EN_HV ENB_HV |
| fb_pwr | xschem (typed out by gen_fb_pwr.py) | always-on core enable, thick-oxide header from VDDD to the logic's VDDL, VDDL pulled to VSS in power-down, 5.4 pF on VDDL, READY isolation | VDDD VSS VDDL EN RST_N READY_IN CORE_EN READY |
| flaband | hand-written SPICE | the analog IP | VDDA VDDD VSS VREF EN_CORE TRIM3 TRIM2 TRIM1 TRIM0 CORE_OK |
| flaband_ctrl | SystemVerilog | enable, trim latch, wake counter | clk rst_n en trim[3:0] core_ok core_en trim_q[3:0] ready |
| flaband_ctrl_cells | SPICE typed out by flow/to_spice.py from the stock flow's routed netlist | flaband_ctrl over the kit's standard cells | VDDD VSS CLK RST_N EN TRIM3..0 CORE_OK CORE_EN TRIMQ3..0 READY |
| flaband_top | hand-written SPICE, xschem symbol (typed out by gen_flaband_top_sym.py) | the IP as delivered: flaband, fb_pwr and the cell netlist on VDDL | VDDA VDDD VSS VREF CLK RST_N EN TRIM3 TRIM2 TRIM1 TRIM0 READY |

BDIV is the divider tap. `flaband` ties it to B; the loop bench breaks the
loop between the two. Every leaf cell has an xschem symbol beside its
schematic.

| Pin | Domain | Direction | Use |
|---|---|---|---|
| VDDA | 3.0 to 3.6 V | supply | analog supply |
| VDDD | 1.08 to 1.32 V | supply | logic, shifters, trim switch drivers |
| VSS | 0 V | ground | ground and substrate |
| VREF | analog | output | reference, 5 pF, no DC load |
| CLK | VDDD | input | READY's clock, up to 50 MHz; must be static while EN is low |
| RST_N | VDDD | input | asynchronous reset, active low; holds the core powered down |
| EN | VDDD | input | enable, asynchronous; wakes the core without CLK |
| TRIM[3:0] | VDDD | input | trim code, followed while the enabled core is not reporting CORE_OK; keep it static while EN is high |
| READY | VDDD | output | high once CORE_OK has been seen for 300 clocks |

A higher code gives a higher VREF, and code 8 is the middle. The trim target
is the typical circuit's VREF at 27 C at the code nearest 1.200 V (code 8,
1.2008 V), and every part takes the code whose VREF at 27 C lies nearest
that target.

When EN rises, the start-up kicks MG with a copy of its own bias and clamps
VC to two diode drops, so no collector can rise 1.5 V above an emitter that
is still at VSS. The kick pauses whenever VREF is above VOK (about 0.93 V,
above the level where the core holds itself up) and lets go for good when
the RUN latch sets. RUN and CORE_OK wait until VOK has held for 0.2 to
1.3 us and VDDA is above 2.33 times VREF (2.77 to 2.90 V over mismatch), so
READY cannot rise while the supply is still below regulation. The
detector has no hysteresis yet, so ripple on a slow ramp at the trip can
restart READY's count (signoff/pending). During a slow supply ramp VREF
still follows VDDA by about 1.4 mV/V until the ramp ends.

The trim latch stays open until CORE_OK, so pins tied to VDDD are taken
even when VDDD comes up last. It opens again if CORE_OK drops with EN high,
as on a VDDA dip, and READY then drops and counts again. Keep TRIM static
while EN is high, because a change is taken at the next loss of CORE_OK,
or just before READY's count begins.

The design notes are in doc/: the review table in doc/design_review.rst, the
crossings in doc/crossings.rst and one note for each design failure met on
the way in doc/failures/. doc/rejection_cc.png shows the rejection with and
without CC, from the extracted core at tt (the cc_sizing bench, by `make
plots`).

## Behavioural model

model/flaband.va is a Verilog-A model of the analog IP for system simulation,
compiled with OpenVAF. Its pins are VDDA, VSS, VREF and EN, where EN is the
core enable at VDDD levels (EN_CORE of `flaband`, without the logic). VREF is
a real node: the model holds it at its level through Gm and puts Cout on it,
so whatever the integrator hangs on VREF (the 5 pF of the converters, say)
joins the output pole as it does on silicon.

| Parameter | Unit | Meaning |
|---|---|---|
| vref27, tc1, tc2 | V, V/K, V/K^2 | VREF at 27 C at the part's trim code, and its first and second temperature terms about 27 C |
| vdda_nominal | V | supply at which the level holds; VREF moves by 1/(Gm ro) of any difference |
| gm, ro | S, ohm | VREF's closed-loop conductance, and MP1's output resistance that lets ripple in |
| cdd, cout | F | VREF's coupling to VDDA, and the on-chip capacitance at VREF without the load |
| gate_pole, gate_zero, base_pole, base_zero | Hz | the mirror gate's and B's pole-zero pairs in the ripple current |
| islew, start_delay, rpd | A, s, ohm | the core's slew current, the start-up's delay from EN, and the power-down pull on VREF |
| en_threshold | V | EN's switching level, half of VDDD |

Ripple reaches VREF as a current v_dd (1/ro + s Cdd), shaped by the two
pairs, which are RC nodes inside the model. With Cout = Gm ro Cdd the zero and
the output pole cancel and the rejection stays at Gm ro, as on the
transistors. A wake-up is continuous: an RC on EN gives the start-up's delay,
then a tanh-limited Gm slews VREF at islew and settles it with Cout/Gm. The
model is continuous-time only, so it carries no events or timers.

The model bench (`signoff sim signoff/flaband.toml model --corner NAME`)
takes every parameter from the blocks at that corner and leaves them in
model_parameters.txt. Gm, ro, Cdd and Cout come from the ripple and the
admittance at VREF, the two pairs from a fit of the ripple current above
1 MHz (seeded where MG stops following VDDA and where B starts to pick up
ripple), the level and its terms from the drift sweep at the code the part
takes, and the wake-up terms from a transient from EN. It then runs the
rejection deck on the model and on the transistors and prints both. The
real pairs cannot follow the 1 dB dip near 20 MHz, so above 10 MHz the model
can read up to 1.7 dB high, while it agrees to 0.1 dB at 1 MHz. The model
also settles from EN 0.1 to 0.3 us later than the transistors, because the
tanh hands over from slewing sooner than the core does.

`make model-records` runs the model alone at typical for 10 ms with 50 mV of
ripple at 30 kHz and at 1 MHz on VDDA, and through five 1 ms frames with EN
low for the first 50 us of each, and draws doc/model_records.png.

## Set-up and tests

The machine must have ngspice 45, xschem, Icarus Verilog, Magic, Yosys,
OpenROAD with OpenROAD-flow-scripts at FLOW_HOME (default /opt/orfs/flow),
OpenVAF, a Python with the klayout module at PYTHON_EXE (default
/opt/eda/bin/python3), the IHP SG13G2 kit under PDK_ROOT and `signoff`, the
project's sign-off command. signoff is a
tool that the project needs and does not contain. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in signoff/pending.

```
make run     # the whole IP at typical: top, wake and rejection benches
make test    # draws and extracts fb_core, runs the logic's flow, unit tests, then signoff run on every configuration in signoff/
```

`make test` needs numpy, matplotlib and pytest for python3 (`.ci/run` installs
them). The specification names scipy as well, but no measurement needs it yet.
CI took 8.5 minutes on 8 cores at commit 815742f, before the delivered top.
Its cell netlist makes the current bench the longest one. Alone on one core,
`signoff sim` of commit b9c1ffe took 3.7 minutes at tt, 3.3 at ff and 4.5 at
ss for it. `make logic-netlist` runs the stock flow and types its netlist
out into build/logic, which CI compares with the committed spice/flaband_ctrl_cells.spice.
Outside CI, `make plots` remakes the datasheet's plots in doc/ from the
cc_sizing and model benches, `make layout-png` draws doc/fb_core_layout.png
from the GDS, `make crossings` writes doc/crossings.rst, `make
model-records` draws doc/model_records.png, and `make schematic-results`
runs every bench on fb_core's schematic.

| Folder | Holds |
|---|---|
| xschem/ | leaf cells and the scripts that type out the regular ones |
| spice/ | the IP above its cells, the delivered top, the logic's cell netlist and its d_cosim wrapper |
| rtl/ | flaband_ctrl.sv and its clock gate |
| flow/ | the stock OpenROAD flow's configuration and SDC, its run script, and the script that types its netlist out as SPICE |
| layout/ | fb_core.tcl (Magic), the EXTBlock and extracted-model scripts, the rule check |
| crossings/ | the configuration of the crossings, which adds corners to the sign-off one |
| model/ | flaband.va, the behavioural model |
| benches/ | ngspice decks, the command benches (trim_mc, drift, cc_sizing, model, logic) and the logic's SystemVerilog testbenches |
| flaband/ | measurements (drift, rejection, settling, loop gain, model fits), post-processing, plots and the model's records |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest cases, and the planted faults as patches |
