* Flaband model parameters: supply ripple at VREF, MG and B, then VREF's admittance, code 8
.include $ROOT/spice/flaband.spice

Vdda vdda_src 0 {vdd} ac 1
Rsrc vdda_src vdda 10
Vddd vddd 0 {vddd}
Ven en_src 0 {vddd}
Ren en_src en 1k
Vt3 t3_src 0 {vddd}
Rt3 t3_src t3 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k

Xdut vdda vddd 0 vref en t3 t2 t1 t0 core_ok mg mg b b flaband_probe
Cload vref 0 5p
Cok core_ok 0 5f

Iprobe 0 vref dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
op
echo "vref_op_v = $&v(vref)"

* ripple through 10 ohm, output open
ac dec 20 1k 100meg
let vref = v(vref)
let vdda = v(vdda)
let mg = v(mg)
let b = v(b)
wrdata supply.txt vref vdda mg b

* admittance with the supply quiet
alter vdda acmag = 0
alter iprobe acmag = 1
ac dec 20 1k 100meg
let impedance = v(vref)
wrdata impedance.txt impedance
.endc
.end
