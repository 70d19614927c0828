* Flaband supply current: enabled and powered down from transient averages, inputs static
.include $ROOT/spice/flaband.spice

.param vddd_on=1
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd*vddd_on}
Ven en_src 0 pwl(0 0 60u 0 60.002u {vddd*vddd_on})
Ren en_src en 1k
Vt3 t3_src 0 {vddd*vddd_on}
Rt3 t3_src t3 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k

Xdut vdda vddd 0 vref en t3 t2 t1 t0 core_ok flaband
Cload vref 0 5p
Cok core_ok 0 5f

.options method=gear reltol=1e-4
.control
set num_threads=1
save vref i(vdda) i(vddd)
tran 10n 150u
meas tran vdda_off avg i(vdda) from=30u to=60u
meas tran vddd_off avg i(vddd) from=30u to=60u
meas tran vdda_on avg i(vdda) from=110u to=150u
meas tran vddd_on avg i(vddd) from=110u to=150u
meas tran vref_on avg v(vref) from=140u to=150u
let on_ua = -(vdda_on + vddd_on) * 1e6
let off_na = -(vdda_off + vddd_off) * 1e9
let off_vdda_na = -vdda_off * 1e9
let off_vddd_na = -vddd_off * 1e9
let on_vdda_ua = -vdda_on * 1e6
echo "on_ua = $&on_ua"
echo "on_vdda_ua = $&on_vdda_ua"
echo "off_na = $&off_na"
echo "off_vdda_na = $&off_vdda_na"
echo "off_vddd_na = $&off_vddd_na"
echo "vref_on_v = $&vref_on"

* power-down with VDDD absent
alterparam vddd_on=0
reset
tran 10n 60u
meas tran vdda_absent avg i(vdda) from=30u to=60u
meas tran vref_absent max v(vref) from=30u to=60u
let off_novddd_na = -vdda_absent * 1e9
echo "off_novddd_na = $&off_novddd_na"
echo "vref_novddd_v = $&vref_absent"
.endc
.end
