* Flaband temperature sweep at one trim code
.include $ROOT/spice/flaband.spice

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Ven en_src 0 {vddd}
Ren en_src en 1k
Vt3 t3_src 0 {code_bit3 * vddd}
Vt2 t2_src 0 {code_bit2 * vddd}
Vt1 t1_src 0 {code_bit1 * vddd}
Vt0 t0_src 0 {code_bit0 * vddd}
Rt3 t3_src t3 1k
Rt2 t2_src t2 1k
Rt1 t1_src t1 1k
Rt0 t0_src t0 1k

Xdut vdda vddd 0 vref en t3 t2 t1 t0 core_ok flaband
Cload vref 0 5p
Cok core_ok 0 5f

* a fresh operating point at every temperature, from the nodesets of the IP
.control
set num_threads=1
foreach t -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 27 30 35 40 45 50 55 60 65 70 75 80 85
 option temp=$t
 op
 echo "temp $t vref $&v(vref) b $&v(xdut.b)"
end
.endc
.end
