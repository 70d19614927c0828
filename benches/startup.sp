* Flaband start-up: every node at zero, VDDA ramps in 1 ms with EN high
.include $ROOT/spice/flaband.spice

Vdda vdda 0 pwl(0 0 1m {vdd})
Vddd vddd 0 pwl(0 0 10u {vddd})
Ren vddd en 1k
Rt3 vddd t3 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k

Xdut vdda vddd 0 vref en t3 t2 t1 t0 core_ok mg mgs b b flaband_probe
Cload vref 0 5p
Cok core_ok 0 5f

* the start-up's pull on MG, measured through a probe
Vkick mg mgs 0

* Every source starts at 0 V, so the operating point at t = 0 is the all-zero state.
* uic is left out because it stalls the HBT models on the first step, and the step is
* held to 0.2 us because longer steps fail where the core latches on.
.options method=gear reltol=1e-4
.control
set num_threads=1
save vref i(vdda) i(vkick)
tran 100n 1.2m 0 0.2u
meas tran vref_end avg v(vref) from=1.15m to=1.2m
meas tran kick_end avg i(vkick) from=1.15m to=1.2m
meas tran vdda_end avg i(vdda) from=1.15m to=1.2m
let residue_na = abs(kick_end) * 1e9
let core_ua = -vdda_end * 1e6
let kick_pct = 100 * abs(kick_end) / -vdda_end
echo "vref_v = $&vref_end"
echo "residue_na = $&residue_na"
echo "kick_pct = $&kick_pct"
echo "core_ua = $&core_ua"
.endc
.end
