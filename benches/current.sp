* Flaband supply current as delivered: powered down before and after a wake, enabled with CLK at 50 MHz
* CLK starts once the core is up at every corner and runs 6 clocks: 2 while the logic takes
* CORE_OK in, then 4, one whole period of the prescaler, averaged while READY's count runs.
* Each clock of the cell netlist costs ngspice about 300 time points, so a longer window
* would take this bench past its 5 minutes.
.include $ROOT/spice/flaband.spice
.include $ROOT/spice/flaband_ctrl_cells.spice
.include $ROOT/spice/flaband_top.spice

.param vddd_on = 1
* CORE_OK rises at most 3.4 us after EN (ss)
.param t_en = 2u
.param t_clock = {t_en + 4.5u}
.param period = 20n

* the count ticks on the fifth clock and every fourth after it; six pulses below
.param lead = 2
.param window = 4
.param clocks = {lead + window}
.param t_off = {t_clock + clocks * period}
.param t_end = {t_off + 7u}
.param edge = 200p
* CLK's own edges: 1 ns, as from a long 1.2 V clock line. With 200 ps edges the cell
* netlist's transistors stopped ngspice with 'timestep too small' while clocked.
.param clock_edge = 1n
.csparam t_en_s = {t_en}
.csparam t_off_s = {t_off}
.csparam t_end_s = {t_end}
.csparam t_window_s = {window * period}
.csparam half_vddd = {vddd / 2}

* One CLK pulse, each ramp drawn in ten straight pieces. ngspice restarts with a short step at
* every corner of a source's waveform; on a plain ramp the step doubled to 300 ps into the
* first clock buffer's switching and ngspice stopped with 'timestep too small'.
* its level, ramps and width are the bench's VDDD, clock_edge and half period
.subckt clock_pulse p n t0=0 high={vddd * vddd_on} ramp={clock_edge} width={period / 2}
Vpulse p n pwl(0 0 {t0} 0
+ {t0 + 0.1 * ramp} {0.1 * high} {t0 + 0.2 * ramp} {0.2 * high} {t0 + 0.3 * ramp} {0.3 * high}
+ {t0 + 0.4 * ramp} {0.4 * high} {t0 + 0.5 * ramp} {0.5 * high} {t0 + 0.6 * ramp} {0.6 * high}
+ {t0 + 0.7 * ramp} {0.7 * high} {t0 + 0.8 * ramp} {0.8 * high} {t0 + 0.9 * ramp} {0.9 * high}
+ {t0 + ramp} {high} {t0 + width} {high}
+ {t0 + width + 0.1 * ramp} {0.9 * high} {t0 + width + 0.2 * ramp} {0.8 * high} {t0 + width + 0.3 * ramp} {0.7 * high}
+ {t0 + width + 0.4 * ramp} {0.6 * high} {t0 + width + 0.5 * ramp} {0.5 * high} {t0 + width + 0.6 * ramp} {0.4 * high}
+ {t0 + width + 0.7 * ramp} {0.3 * high} {t0 + width + 0.8 * ramp} {0.2 * high} {t0 + width + 0.9 * ramp} {0.1 * high}
+ {t0 + width + ramp} 0)
.ends clock_pulse

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd * vddd_on}

* pins through 1k: reset released, code 8, CLK static until the core is up and again
* once EN has fallen
Vrst rst_src 0 {vddd * vddd_on}
Rrst rst_src rst_n 1k
Ven en_src 0 pwl(0 0 {t_en} 0 {t_en + edge} {vddd * vddd_on} {t_off} {vddd * vddd_on} {t_off + edge} 0)
Ren en_src en 1k
Xclk0 clk_src clk_1 clock_pulse t0={t_clock + 0 * period}
Xclk1 clk_1 clk_2 clock_pulse t0={t_clock + 1 * period}
Xclk2 clk_2 clk_3 clock_pulse t0={t_clock + 2 * period}
Xclk3 clk_3 clk_4 clock_pulse t0={t_clock + 3 * period}
Xclk4 clk_4 clk_5 clock_pulse t0={t_clock + 4 * period}
Xclk5 clk_5 0 clock_pulse t0={t_clock + 5 * period}
Rclk clk_src clk 1k
Vt3 t3_src 0 {vddd * vddd_on}
Rt3 t3_src trim3 1k
Rt2 trim2 0 1k
Rt1 trim1 0 1k
Rt0 trim0 0 1k

Xdut vdda vddd 0 vref clk rst_n en trim3 trim2 trim1 trim0 ready flaband_top
Cload vref 0 5p
Cready ready 0 20f

* trtol=1: with the default of 7 this deck stopped with 'timestep too small' at EN's edge or
* the start-up's VOKD edge at every corner. KLU ran further into a long clocked window than
* the default solver.
.options method=gear reltol=1e-4 trtol=1 klu
.control
set num_threads=1
save vref xdut.vddl i(vdda) i(vddd)
tran 2n $&t_end_s 0 20n

* powered down before the first wake, every pin static
let t_before_from = t_en_s - 1u
meas tran vdda_before avg i(vdda) from=$&t_before_from to=$&t_en_s
meas tran vddd_before avg i(vddd) from=$&t_before_from to=$&t_en_s

* enabled, 50 MHz: the last 4 clocks before EN falls
let t_on_from = t_off_s - t_window_s
meas tran vdda_on avg i(vdda) from=$&t_on_from to=$&t_off_s
meas tran vddd_on avg i(vddd) from=$&t_on_from to=$&t_off_s
meas tran vref_on avg v(vref) from=$&t_on_from to=$&t_off_s

* powered down again after the wake, from 2 us after EN falls
let t_after_from = t_off_s + 2u
meas tran vdda_after avg i(vdda) from=$&t_after_from to=$&t_end_s
meas tran vddd_after avg i(vddd) from=$&t_after_from to=$&t_end_s
meas tran vddd_after_peak min i(vddd) from=$&t_after_from to=$&t_end_s

let on_ua = -(vdda_on + vddd_on) * 1e6
let on_vdda_ua = -vdda_on * 1e6
let on_vddd_ua = -vddd_on * 1e6
let off_before_na = -(vdda_before + vddd_before) * 1e9
let off_after_na = -(vdda_after + vddd_after) * 1e9
let off_after_peak_na = -vddd_after_peak * 1e9
let off_na = off_before_na
if off_after_na gt off_before_na
 let off_na = off_after_na
end
let off_vdda_na = -vdda_before * 1e9
let off_vddd_na = -vddd_before * 1e9
echo "on_ua = $&on_ua"
echo "on_vdda_ua = $&on_vdda_ua"
echo "on_vddd_ua = $&on_vddd_ua"
echo "off_na = $&off_na"
echo "off_before_na = $&off_before_na"
echo "off_after_na = $&off_after_na"
echo "off_after_vddd_peak_na = $&off_after_peak_na"
echo "off_vdda_na = $&off_vdda_na"
echo "off_vddd_na = $&off_vddd_na"
echo "vref_on_v = $&vref_on"

* the logic's switched supply: low while powered down, its droop while clocked
meas tran vddl_before avg v(xdut.vddl) from=$&t_before_from to=$&t_en_s
meas tran vddl_min min v(xdut.vddl) from=$&t_on_from to=$&t_off_s
meas tran vddl_after max v(xdut.vddl) from=$&t_after_from to=$&t_end_s
echo "vddl_off_v = $&vddl_before"
echo "vddl_min_v = $&vddl_min"
echo "vddl_after_v = $&vddl_after"

* power-down with VDDD absent, every pin at 0
alterparam vddd_on = 0
reset
tran 10n 30u 0 1u
meas tran vdda_absent avg i(vdda) from=15u to=30u
meas tran vref_absent max v(vref) from=15u to=30u
let off_novddd_na = -vdda_absent * 1e9
echo "off_novddd_na = $&off_novddd_na"
echo "vref_novddd_v = $&vref_absent"
.endc
.end
