* Flaband start-up: VDDA at which DOK trips, rising and falling, fb_startup alone
Vdda vdda 0 {vdd}
Venb enb 0 0
Vmg mg 0 1
Vvc vc 0 2.1
Vref vref 0 1.2
Xsu vdda 0 mg vc vref enb ok fb_startup
Bhalf half 0 v = v(vdda) / 2

* DC sweeps both ways
.control
set num_threads=1
dc vdda 1.5 3.6 2m
meas dc dok_rise_v find v(vdda) when v(xsu.dok)=v(half) rise=1
dc vdda 3.6 1.5 -2m
meas dc dok_fall_v find v(vdda) when v(xsu.dok)=v(half) fall=1
.endc
.end
