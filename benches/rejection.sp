* Flaband supply rejection: VDDA ripple through 10 ohm, 5 pF on VREF, code 8
.include $ROOT/spice/flaband.spice

* supplies
Vdda vdda_src 0 {vdd} ac 1
Rsrc vdda_src vdda 10
Vddd vddd 0 {vddd}

* controls: enabled, code 8
Ven en_src 0 {vddd}
Ren en_src en 1k
Vt3 t3_src 0 {vddd}
Vt2 t2_src 0 0
Vt1 t1_src 0 0
Vt0 t0_src 0 0
Rt3 t3_src t3 1k
Rt2 t2_src t2 1k
Rt1 t1_src t1 1k
Rt0 t0_src t0 1k

Xdut vdda vddd 0 vref en t3 t2 t1 t0 core_ok flaband
Cload vref 0 5p
Cok core_ok 0 5f

.control
set num_threads=1
op
echo "vref_op_v = $&v(vref)"
ac dec 20 1 100meg
let gain = v(vref)
wrdata rejection.txt gain
.endc
.end
