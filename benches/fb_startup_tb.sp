* Flaband start-up: wake from EN, a 200 ns EN-low pulse and a 1 us VDDA ramp, whole IP
.include $ROOT/spice/flaband.spice

* wake: supplies settle in 1 us with EN low, EN rises at 10 us and drops from 30 to 30.2 us
Vdda vdda 0 pwl(0 0 1u {vdd})
Vddd vddd 0 pwl(0 0 1u {vddd})
Ven en_src 0 pwl(0 0 10u 0 10.005u {vddd} 30u {vddd} 30.005u 0 30.2u 0 30.205u {vddd})
Ren en_src en 1k
Rt3 vddd t3 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k
Xdut vdda vddd 0 vref en t3 t2 t1 t0 core_ok mg mgs b b flaband_probe
Vkick mg mgs 0
Cload vref 0 5p
Cok core_ok 0 5f

* A second start-up on its own supply follows MG, VREF and ENB_HV of the first, so its
* supply current is the block's own current with the kick left out.
Vdda_st vdda_st 0 pwl(0 0 1u {vdd})
Emg_st mg_st 0 mg 0 1
Evref_st vref_st 0 vref 0 1
Eenb_st enb_st 0 xdut.enb_hv 0 1
Rvc_st vc_st 0 1g
Xst vdda_st 0 mg_st vc_st vref_st enb_st ok_st fb_startup

* 1 us ramp of both supplies with EN high
Vdda_r vdda_r 0 pwl(0 0 1u {vdd})
Vddd_r vddd_r 0 pwl(0 0 1u {vddd})
Ren_r vddd_r en_r 1k
Rt3_r vddd_r t3_r 1k
Rt2_r t2_r 0 1k
Rt1_r t1_r 0 1k
Rt0_r t0_r 0 1k
Xr vdda_r vddd_r 0 vref_r en_r t3_r t2_r t1_r t0_r core_ok_r mg_r mgs_r b_r b_r flaband_probe
Vkick_r mg_r mgs_r 0
Cload_r vref_r 0 5p
Cok_r core_ok_r 0 5f

Ehalf half 0 vddd 0 0.5

* Every source starts at 0 V, so the operating point at t = 0 is the all-zero state.
* uic is left out because it stalls the HBT models on the first step.
.options method=gear reltol=1e-4
.control
set num_threads=1
save vref mg core_ok half i(vdda) i(vkick) i(vdda_st)
+ xdut.c1 xdut.xcore.e xdut.c2 xdut.xcore.e2 xdut.xcascode.q3c
+ vref_r mg_r core_ok_r i(vdda_r) i(vkick_r)
+ xr.c1 xr.xcore.e xr.c2 xr.xcore.e2 xr.xcascode.q3c
tran 1n 50u 0 10n
let t = time

* start from zero
meas tran vref0 find v(vref) at=0
meas tran mg0 find v(mg) at=0
meas tran vrefr0 find v(vref_r) at=0
meas tran mgr0 find v(mg_r) at=0
let start_v = abs(vref0) + abs(mg0) + abs(vrefr0) + abs(mgr0)
echo "start_v = $&start_v"

* wake from EN
meas tran t09 when v(vref)=0.9 rise=1 from=10u
meas tran vref_wake avg v(vref) from=28u to=30u
let late = t * (abs(v(vref) - vref_wake) gt 1.2m) * (t lt 30u)
let wake_t09_us = (t09 - 10u) * 1e6
let wake_settle_us = (vecmax(late) - 10u) * 1e6
meas tran tok when v(core_ok)=v(half) rise=1 from=10u
let cok_rise_us = (tok - 10u) * 1e6
echo "vref_v = $&vref_wake"
echo "wake_t09_us = $&wake_t09_us"
echo "wake_settle_us = $&wake_settle_us"
echo "cok_rise_us = $&cok_rise_us"

* settled currents
meas tran mg_on avg i(vkick) from=25u to=30u
meas tran ip_on avg i(vdda) from=25u to=30u
meas tran st_on avg i(vdda_st) from=25u to=30u
let residue_na = abs(mg_on) * 1e9
let core_ua = -ip_on * 1e6
let kick_pct = 100 * abs(mg_on) / -ip_on
let st_on_na = -st_on * 1e9
echo "residue_na = $&residue_na"
echo "kick_pct = $&kick_pct"
echo "core_ua = $&core_ua"
echo "st_on_na = $&st_on_na"

* power-down, supplies settled
meas tran st_off avg i(vdda_st) from=5u to=10u
meas tran ip_off avg i(vdda) from=5u to=10u
meas tran kick_off max i(vkick) from=5u to=10u
meas tran cok_off max v(core_ok) from=5u to=10u
let st_off_na = -st_off * 1e9
let ip_off_na = -ip_off * 1e9
let kick_off_na = kick_off * 1e9
echo "st_off_na = $&st_off_na"
echo "ip_off_na = $&ip_off_na"
echo "kick_off_na = $&kick_off_na"
echo "cok_off_v = $&cok_off"

* largest collector-emitter voltage through the wake and the pulse
let vce1 = v(xdut.c1) - v(xdut.xcore.e)
let vce2 = v(xdut.c2) - v(xdut.xcore.e2)
let q1 = vecmax(vce1)
let q2 = vecmax(vce2)
let q3 = vecmax(v(xdut.xcascode.q3c))
let q12 = (q1 + q2 + abs(q1 - q2)) / 2
let wake_vce_max_v = (q12 + q3 + abs(q12 - q3)) / 2
echo "wake_vce_q1_v = $&q1"
echo "wake_vce_q2_v = $&q2"
echo "wake_vce_q3_v = $&q3"
echo "wake_vce_max_v = $&wake_vce_max_v"

* 200 ns EN-low pulse at 30 us
meas tran pulse_min min v(vref) from=30u to=31u
meas tran vref_pulse avg v(vref) from=48u to=50u
let gone = t * (abs(v(vref) - vref_pulse) gt 1.2m) * (t lt 50u)
let pulse_settle_us = (vecmax(gone) - 30.2u) * 1e6
meas tran mg_pulse avg i(vkick) from=45u to=50u
let pulse_residue_na = abs(mg_pulse) * 1e9
echo "pulse_vref_min_v = $&pulse_min"
echo "pulse_vref_v = $&vref_pulse"
echo "pulse_settle_us = $&pulse_settle_us"
echo "pulse_residue_na = $&pulse_residue_na"

* 1 us ramp
meas tran r09 when v(vref_r)=0.9 rise=1
meas tran vref_ramp avg v(vref_r) from=45u to=50u
let late_r = t * (abs(v(vref_r) - vref_ramp) gt 1.2m)
let ramp1u_t09_us = (r09 - 1u) * 1e6
let ramp1u_settle_us = (vecmax(late_r) - 1u) * 1e6
meas tran mg_r avg i(vkick_r) from=45u to=50u
let ramp1u_residue_na = abs(mg_r) * 1e9
let vce1 = v(xr.c1) - v(xr.xcore.e)
let vce2 = v(xr.c2) - v(xr.xcore.e2)
let q1 = vecmax(vce1)
let q2 = vecmax(vce2)
let q3 = vecmax(v(xr.xcascode.q3c))
let q12 = (q1 + q2 + abs(q1 - q2)) / 2
let ramp1u_vce_max_v = (q12 + q3 + abs(q12 - q3)) / 2
echo "ramp1u_vref_v = $&vref_ramp"
echo "ramp1u_t09_us = $&ramp1u_t09_us"
echo "ramp1u_settle_us = $&ramp1u_settle_us"
echo "ramp1u_residue_na = $&ramp1u_residue_na"
echo "ramp1u_vce_q1_v = $&q1"
echo "ramp1u_vce_q2_v = $&q2"
echo "ramp1u_vce_q3_v = $&q3"
echo "ramp1u_vce_max_v = $&ramp1u_vce_max_v"
.endc
.end
