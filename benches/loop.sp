* Flaband core loop gain by Tian's two runs, broken between the divider tap and the bases
.include $ROOT/spice/flaband.spice

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Ven en_src 0 {vddd}
Ren en_src en 1k
Vt3 t3_src 0 {vddd}
Rt3 t3_src t3 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k

Xdut vdda vddd 0 vref en t3 t2 t1 t0 core_ok mg mg b bdiv flaband_probe
Cload vref 0 5p
Cok core_ok 0 5f

* break: the tap drives, the bases take the loop's input
Vbreak bdiv b dc 0 ac 1
Ibreak 0 bdiv dc 0 ac 0

.control
set num_threads=1
op
echo "vref_op_v = $&v(vref)"
ac dec 20 10 1g
let driven = v(bdiv)
wrdata loop_voltage.txt driven
alter vbreak acmag=0
alter ibreak acmag=1
ac dec 20 10 1g
let probe = i(vbreak)
wrdata loop_current.txt probe
.endc
.end
