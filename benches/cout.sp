* Flaband output capacitance: capacitance at VREF of the unpowered IP
.include $ROOT/spice/flaband.spice

* every supply and input at 0 V
Vdda vdda 0 0
Vddd vddd 0 0
Ren en 0 1k
Rt3 t3 0 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k

Xdut vdda vddd 0 vref en t3 t2 t1 t0 core_ok flaband
Cok core_ok 0 5f
Vprobe vref 0 dc 0 ac 1

.control
set num_threads=1
op
ac lin 1 100k 100k
let c = imag(-i(vprobe)) / (2 * pi * 100k)
let c_pf = c * 1e12
echo "c_pf = $&c_pf"
.endc
.end
