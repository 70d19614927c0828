* Flaband model: supply rejection through 10 ohm, 5 pF on VREF
Vdda vdda_src 0 {vdd} ac 1
Rsrc vdda_src vdda 10
Ven en_src 0 {vddd}
Ren en_src en 1k
Nref vdda 0 vref en flaband_model
Cload vref 0 5p

.control
pre_osdi $OSDI
set num_threads=1
op
echo "vref_op_v = $&v(vref)"
ac dec 20 1 100meg
let gain = v(vref)
wrdata rejection.txt gain
.endc
.end
