* Flaband control logic: trim latch codes and stale wake count

.include $ROOT/spice/flaband_ctrl.spice

* Timeline
* wake_cycles must match WAKE_CYCLES in rtl/flaband_ctrl.sv, because the
* stale-count check is judged against it.
.param wake_cycles = 300
.param period = 20n
.param edge = 200p
.param t_release = 200n
.param t_read = {t_release + 200n}
.param t_ok_first = {t_release + 500n}
.param t_trim_change = {t_ok_first + 100n}
.param t_hold = {t_trim_change + 200n}
.param t_glitch = {t_hold + 100n}
.param t_reload = {t_glitch + 500n}
.param t_stop = {period * ceil((t_ok_first + (wake_cycles + 2) * period + 1u) / period)}
.param t_ok_drop = {t_stop + 100n}
.param t_wake = {t_stop + 2u}
.param t_ok_second = {t_wake + 2u}
.param t_down = {t_ok_second + (wake_cycles + 2) * period + 1u}
.param t_up = {t_down + 1u}
.param t_ok_last = {t_up + 3u}
.param t_end = {t_ok_last + 1u}
.csparam wake_s = {wake_cycles * period}
.csparam read_s = {t_read}
.csparam hold_s = {t_hold}
.csparam reload_s = {t_reload}
.csparam end_s = {t_end}
.csparam down_s = {t_down}
.csparam stop_s = {t_stop}
.csparam wake_on_s = {t_wake}
.csparam half_vddd = {vddd / 2}

* Supply
* VDDD falls at t_down and comes back last, from t_up to t_up + 1 us, with EN,
* RST_N and TRIM3 following it as if tied to it, so every tied pin crosses its
* threshold at the same instant.
vvddd VDDD 0 pwl(0 {vddd} {t_down} {vddd} {t_down + 100n} 0 {t_up} 0 {t_up + 1u} {vddd})
vvss VSS 0 0

* Clock, 50 MHz
* Two stacked sources make the clock. The first stops after its last pulse at
* t_stop, and the second starts only when core_ok rises again, so the counter
* gets no clock edge to clear itself in between.
vclk_first clk_mid 0 pulse(0 {vddd} 0 {edge} {edge} {period / 2 - edge} {period} {t_stop / period})
vclk_second clk_src clk_mid pulse(0 {vddd} {t_ok_second} {edge} {edge} {period / 2 - edge} {period})
rclk clk_src CLK 1k

* Reset, enable and trim
vrst rst_src 0 pwl(0 0 {t_release} 0 {t_release + edge} {vddd} {t_down} {vddd} {t_down + 100n} 0
+ {t_up} 0 {t_up + 1u} {vddd})
rrst rst_src RST_N 1k
ven en_src 0 pwl(0 {vddd} {t_stop} {vddd} {t_stop + edge} 0 {t_wake} 0 {t_wake + edge} {vddd}
+ {t_down} {vddd} {t_down + 100n} 0 {t_up} 0 {t_up + 1u} {vddd})
ren en_src EN 1k

* Trim goes from 14 to 5 once the core is up, then to 9 in power-down, and is 8
* with TRIM3 tied to VDDD when VDDD comes back
vtrim3 trim3_src 0 pwl(0 {vddd} {t_trim_change} {vddd} {t_trim_change + edge} 0 {t_ok_drop} 0 {t_ok_drop + edge} {vddd}
+ {t_down} {vddd} {t_down + 100n} 0 {t_up} 0 {t_up + 1u} {vddd})
vtrim2 trim2_src 0 pwl(0 {vddd} {t_trim_change} {vddd} {t_trim_change + edge} {vddd} {t_ok_drop} {vddd} {t_ok_drop + edge} 0)
vtrim1 trim1_src 0 pwl(0 {vddd} {t_trim_change} {vddd} {t_trim_change + edge} 0)
vtrim0 trim0_src 0 pwl(0 0 {t_trim_change} 0 {t_trim_change + edge} {vddd} {t_ok_drop} {vddd} {t_ok_drop + edge} 0)
rtrim3 trim3_src TRIM3 1k
rtrim2 trim2_src TRIM2 1k
rtrim1 trim1_src TRIM1 1k
rtrim0 trim0_src TRIM0 1k

* CORE_OK stand-in, 10 ns RC. It drops for 200 ns at t_glitch with EN high, as on a
* VDDA dip, and after VDDD comes back it follows 2 us later, as the core wakes.
vok ok_src 0 pwl(0 0 {t_ok_first} 0 {t_ok_first + edge} {vddd} {t_glitch} {vddd} {t_glitch + edge} 0
+ {t_glitch + 200n} 0 {t_glitch + 200n + edge} {vddd} {t_ok_drop} {vddd} {t_ok_drop + edge} 0
+ {t_ok_second} 0 {t_ok_second + edge} {vddd} {t_down} {vddd} {t_down + 100n} 0 {t_ok_last} 0 {t_ok_last + edge} {vddd})
rok ok_src CORE_OK 1k
cok CORE_OK 0 10p

xdut VDDD VSS CLK RST_N EN TRIM3 TRIM2 TRIM1 TRIM0 CORE_OK
+ CORE_EN TRIMQ3 TRIMQ2 TRIMQ1 TRIMQ0 READY flaband_ctrl_cosim

* Loads
ccore_en CORE_EN 0 5f
ctrimq3 TRIMQ3 0 5f
ctrimq2 TRIMQ2 0 5f
ctrimq1 TRIMQ1 0 5f
ctrimq0 TRIMQ0 0 5f
cready READY 0 20f

* The logic alone needs no tight reltol. At 1e-4 ngspice backs up past an Icarus
* event as CORE_OK falls, and d_cosim stops with a time reversal error.
.options reltol=1e-3
.tran 0.2n {t_end} 0 2n

.control
set num_threads=1
run

* Latched codes
* A bit reads as 1 only if its pin stays above half VDDD over the whole window:
* after RST_N rises with EN high, after TRIM changes with the core up, after
* CORE_OK drops and returns with EN high, and at the end of the VDDD-last case.
define bit(pin, window) vecmin((pin gt half_vddd) * window + (1 - window))
define code(window) 8 * bit(v(TRIMQ3), window) + 4 * bit(v(TRIMQ2), window) + 2 * bit(v(TRIMQ1), window) + bit(v(TRIMQ0), window)
let read_window = (time ge read_s) * (time lt (read_s + 50n))
let hold_window = (time ge hold_s) * (time lt (hold_s + 50n))
let reload_window = (time ge reload_s) * (time lt (reload_s + 50n))
let last_window = time ge (end_s - 50n)
let reset_release_code = code(read_window)
let held_code = code(hold_window)
let reload_code = code(reload_window)
let vddd_last_code = code(last_window)

* Wake times
* Crossings are taken from the samples, with -1 standing for none, so that no
* measure can fail and leave an old value behind.
let ready_high = v(READY) gt half_vddd
let ok_high = v(CORE_OK) gt half_vddd
let never = 1
let first_window = time lt stop_s
let second_window = (time ge wake_on_s) * (time lt down_s)
let first_ok = vecmin(time * first_window * ok_high + never * (1 - first_window * ok_high))
let first_ready = vecmin(time * first_window * ready_high + never * (1 - first_window * ready_high))
let second_ok = vecmin(time * second_window * ok_high + never * (1 - second_window * ok_high))
let second_ready = vecmin(time * second_window * ready_high + never * (1 - second_window * ready_high))

let fresh_ready_ns = -1
if first_ok lt never and first_ready lt never
  let fresh_ready_ns = (first_ready - first_ok) * 1e9
end
let stale_ready_ns = -1
if second_ok lt never and second_ready lt never
  let stale_ready_ns = (second_ready - second_ok) * 1e9
end

* READY counts as early if it is high anywhere after en returns and before
* the full wake count from core_ok.
let early_window = second_window * (time lt (second_ok + wake_s))
let ready_early = vecmax(early_window * ready_high)

let failures = (reset_release_code ne 14) + (held_code ne 14) + (reload_code ne 14) + (vddd_last_code ne 8) + ready_early + (stale_ready_ns lt wake_s * 1e9)

print reset_release_code
print held_code
print reload_code
print vddd_last_code
print fresh_ready_ns
print stale_ready_ns
print ready_early
print failures
.endc

.end
