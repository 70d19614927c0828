* Flaband start-up: 1 ms VDDA ramp with EN high, CORE_OK threshold and HBT stress, whole IP
.include $ROOT/spice/flaband.spice

Vdda vdda 0 pwl(0 0 1m {vdd})
Vddd vddd 0 pwl(0 0 10u {vddd})
Ren vddd en 1k
Rt3 vddd t3 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k
Xdut vdda vddd 0 vref en t3 t2 t1 t0 core_ok mg mgs b b flaband_probe
Vkick mg mgs 0
Cload vref 0 5p
Cok core_ok 0 5f

Ehalf half 0 vdda 0 0.5

* Every source starts at 0 V, so the operating point at t = 0 is the all-zero state.
* uic is left out because it stalls the HBT models on the first step, and the step is
* held to 0.2 us because longer steps fail where the core latches on.
.options method=gear reltol=1e-4
.control
set num_threads=1
save vdda vref mg half i(vdda) i(vkick) xdut.core_ok_hv
+ xdut.c1 xdut.xcore.e xdut.c2 xdut.xcore.e2 xdut.xcascode.q3c
tran 100n 1.1m 0 0.2u
let t = time

meas tran vref0 find v(vref) at=0
meas tran mg0 find v(mg) at=0
let start_v = abs(vref0) + abs(mg0)
echo "start_v = $&start_v"

* settling after the ramp
meas tran vref_end avg v(vref) from=1.08m to=1.1m
let late = t * (abs(v(vref) - vref_end) gt 1.2m)
* zero when VREF is already within 1.2 mV before the ramp ends
let after = (vecmax(late) - 1m) * 1e6
let ramp1m_settle_us = (after + abs(after)) / 2
echo "ramp1m_vref_v = $&vref_end"
echo "ramp1m_settle_us = $&ramp1m_settle_us"

* CORE_OK threshold on the way up
meas tran cok_vdda find v(vdda) when v(xdut.core_ok_hv)=v(half) rise=last
echo "cok_vdda_v = $&cok_vdda"

* currents once settled
meas tran kick_end avg i(vkick) from=1.08m to=1.1m
meas tran ip_end avg i(vdda) from=1.08m to=1.1m
let ramp1m_residue_na = abs(kick_end) * 1e9
let ramp1m_kick_pct = 100 * abs(kick_end) / -ip_end
echo "ramp1m_residue_na = $&ramp1m_residue_na"
echo "ramp1m_kick_pct = $&ramp1m_kick_pct"

* largest collector-emitter voltage
let vce1 = v(xdut.c1) - v(xdut.xcore.e)
let vce2 = v(xdut.c2) - v(xdut.xcore.e2)
let q1 = vecmax(vce1)
let q2 = vecmax(vce2)
let q3 = vecmax(v(xdut.xcascode.q3c))
let q12 = (q1 + q2 + abs(q1 - q2)) / 2
let ramp1m_vce_max_v = (q12 + q3 + abs(q12 - q3)) / 2
echo "ramp1m_vce_max_v = $&ramp1m_vce_max_v"
.endc
.end
