# Flaband

Flaband is a 1.2 V Brokaw bandgap reference, delivered as hard IP for an
image-sensor chip on IHP SG13G2. It runs from VDDA = 3.0 to 3.6 V between
-40 and 85 C, drives 5 pF of column-converter input and wakes within 10 us
of EN. Its output capacitor CC is sized by pole-zero cancellation: the pole
that CC forms at VREF sits on the zero that the mirror's drain coupling puts
into the supply-to-output gain, so the rejection stays flat at its DC value
of about 53 dB past 1 MHz.

```
        VDDA                                                   VDDD
         |                                                      |
 +-------+-------------------------------------------+   +------+--------+
 | fb_core    MP2 <------ MG ------> MP1 (8 units)   |   | flaband_ctrl  |<- CLK RST_N EN
 |             |                      |              |   | trim latch,   |<- TRIM[3:0]
 | fb_cascode MN2 <------ VC ------> MN1             |   | wake counter  |-> READY
 |             |                      +-- VREF --+-- CC  +--+----+----^--+
 |             |                      |          +-- 5 pF   |    |    |
 |             |                      |          R3    core_en trim_q CORE_OK
 |           8 x Q2 ------ B -------- Q1 --------+         |    |    |
 |             R2                     |          R4     fb_ls    | fb_lsdn
 |             +---------- E ---------+          |         |    |    |
 |                  R1a + 8/4/2/1 Ru <-----------+-- fb_trim <---+    |
 | fb_startup: current-sensing kick on MG, CORE_OK ----------------------+
 | fb_pd: MG to VDDA, VC and VREF to VSS, from EN_HV |
 +------------------------+--------------------------+
                         VSS
```

## Results

Every figure below comes from one whole run of `signoff run
signoff/flaband.toml` by `.ci/run` on a clean clone of commit a013033, on
the schematic (no layout is drawn yet), over the
three corners tt_27c_3v3, ss_m40c_3v0 (-40 C, 3.0 V) and ff_85c_3v6
(85 C, 3.6 V). The worst corner is given.

| Row | Limit | Worst (schematic) | Corner | Status |
|---|---|---|---|---|
| \|VREF - 1.200 V\| at code 8, typical | at most 10 mV | 3.96 mV | tt | met |
| \|VREF - 1.200 V\| at code 8, every corner | at most 30 mV | 11.5 mV | ff | met |
| Trim accuracy, 30 mismatch samples | at most 4 mV | 2.56 mV | tt, sample 11 | met |
| Box-method drift after trim | at most 60 ppm/C | 7.21 ppm/C | ss | met |
| Drift after trim at typical (stretch) | at most 35 ppm/C | 6.39 ppm/C | tt | met |
| Largest trim step | at most 6 mV | 5.16 mV | tt | met |
| Trim range about code 8 | at least 25 mV | 34.5 mV | ss | met |
| Least supply rejection, DC to 1 MHz | at least 38 dB | 53.4 dB | ff | met |
| Supply rejection at 20 MHz (stretch) | at least 30 dB | 50.9 dB | ss | met |
| Capacitance at VREF | at most 20 pF | 13.0 pF | ss | met |
| Settling from EN | at most 10 us | 3.10 us | ss | met |
| Settling after a 1 us ramp | at most 10 us | 3.08 us | tt | met |
| Settling after a 1 ms ramp | at most 10 us | 0 us | all | met |
| Largest HBT VCE, 1 us ramp | at most 1.5 V | 1.32 V | ss | met |
| Enabled supply current, tt | at most 60 uA | 32.1 uA | tt | met |
| Power-down current, ff 85 C | at most 200 nA | 27.0 nA | ff | met |
| Loop phase margin | at least 45 deg | 92.2 deg | ff | met |
| VREF after start-up from zero | at least 1.1 V | 1.189 V | ff | met |
| Kick once the core conducts | at most 1% | 1.6e-5 % | ss | met |
| READY after EN, 50 MHz | at most 10 us | 8.50 us | ss | met |
| Smallest HBT VCE, settled | at least 0.4 V | 0.443 V | ff | met |
| Largest HBT VCE, wake at 3.6 V | at most 1.5 V | 1.46 V | ss at 3.6 V | met |
| Output pole over ripple zero | 0.8 to 1.25 | 0.95 to 1.01 | all | met |
| VDDA where CORE_OK rises, 1 ms ramp | 2.5 to 2.9 V | 2.59 to 2.80 V | all | met |
| VREF error where READY rises in a 1 ms ramp | at most 1.2 mV | 2.67 mV | ff | missed, pending |

The specification states trim accuracy, drift, rejection and settling
after extraction. Until fb_core is drawn these rows are judged on the
schematic core. Once it is drawn, each of them must run on the whole IP with
fb_core's extracted netlist, wiring capacitance included, and fail if that
netlist is missing. The behavioural model, the logic's self-checking bench,
reset test and OpenROAD flow, and the drawn core are not built yet. Every
row that is not met, and every part not yet built, stands in
`signoff/pending` with its reason, and CI prints that list.

## Blocks

| Block | Kind | Holds | Ports |
|---|---|---|---|
| fb_core | xschem (typed out by gen_fb_core.py) | Q1, 8 x Q2, R1a and the 8/4/2/1 Ru segments, R2, R3, R4, MP1, MP2, CC | VDDA VSS VREF MG B BDIV C1 C2 T3 T2 T1 T0 |
| fb_cascode | xschem | MN1, MN2 and the VC replica leg | VDDA VSS MG VREF C1 C2 VC |
| fb_startup | xschem (typed out by gen_fb_startup.py) | current-sensing kick, run latch, CORE_OK | VDDA VSS MG VC VREF ENB_HV CORE_OK_HV |
| fb_trim | xschem (typed out by gen_fb_trim.py) | four lv NMOS switches and their drivers | VDDD VSS T3 T2 T1 T0 TRIM3 TRIM2 TRIM1 TRIM0 |
| fb_ls | xschem | ratioed level shifter, VDDD up to VDDA | VDDD VDDA VSS IN OUT OUTB |
| fb_lsdn | xschem | level shifter, VDDA down to VDDD | VDDA VDDD VSS IN OUT |
| fb_pd | xschem | power-down switches | VDDA VSS MG VC VREF EN_HV ENB_HV |
| flaband | hand-written SPICE | the analog IP | VDDA VDDD VSS VREF EN_CORE TRIM3 TRIM2 TRIM1 TRIM0 CORE_OK |
| flaband_ctrl | SystemVerilog | enable, trim latch, wake counter | clk rst_n en trim[3:0] core_ok core_en trim_q[3:0] ready |

BDIV is the divider tap. `flaband` ties it to B; the loop bench breaks the
loop between the two.

| Pin | Domain | Direction | Use |
|---|---|---|---|
| VDDA | 3.0 to 3.6 V | supply | analog supply |
| VDDD | 1.08 to 1.32 V | supply | logic, shifters, trim switch drivers |
| VSS | 0 V | ground | ground and substrate |
| VREF | analog | output | reference, 5 pF, no DC load |
| CLK | VDDD | input | READY's clock, up to 50 MHz; must be static while EN is low |
| RST_N | VDDD | input | asynchronous reset, active low; holds the core powered down |
| EN | VDDD | input | enable, asynchronous; wakes the core without CLK |
| TRIM[3:0] | VDDD | input | trim code, followed while the core is off, held while it runs |
| READY | VDDD | output | high once CORE_OK has been seen for 350 clocks |

A higher code gives a higher VREF, and code 8 is the middle. The trim target
is the typical circuit's VREF at 27 C at the code nearest 1.200 V, and every
part takes the code whose VREF at 27 C lies nearest that target. CORE_OK
rises only once the core conducts and VDDA has passed about 2.6 to 2.8 V, so
READY cannot rise while the supply is still far below regulation. Note that
during a slow supply ramp VREF still follows VDDA by about 2 mV/V until the
ramp ends.

The design notes are in doc/: the review table in doc/design_review.rst and
one note for each design failure met on the way in doc/failures/.
doc/rejection_cc.png shows the rejection with and without CC, from the
schematic at tt (the cc_sizing bench, by `make plots`).

## Set-up and tests

The machine must have ngspice 45, xschem, Icarus Verilog, the IHP SG13G2 kit
under PDK_ROOT and `signoff`, the project's sign-off command. signoff is a
tool that the project needs and does not contain. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in signoff/pending.

```
make run     # the whole IP at typical: top, wake and rejection benches
make test    # unit tests, then signoff run on every configuration in signoff/
```

`make test` needs numpy, matplotlib and pytest for python3 (`.ci/run`
installs them). The specification names scipy as well, but no measurement
needs it yet. `make plots` remakes doc/rejection_cc.png from a typical run
of the CC sizing bench.

| Folder | Holds |
|---|---|
| xschem/ | leaf cells and the scripts that type out the regular ones |
| spice/ | the IP above its cells, and the logic's d_cosim wrapper |
| rtl/ | flaband_ctrl.sv |
| benches/ | ngspice decks and the command benches (trim_mc, drift, cc_sizing) |
| flaband/ | measurements (drift, rejection, settling, loop gain), post-processing and plots |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest cases, and the planted faults as patches |
