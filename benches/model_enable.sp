* Flaband wake from EN through 1k with the supplies settled, code 8, then power-down
.include $ROOT/spice/flaband.spice

Vdda vdda_src 0 {vdd}
Rsrc vdda_src vdda 10
Vddd vddd 0 {vddd}
Ven en_src 0 pwl(0 0 {t_en} 0 {t_en + 200p} {vddd} {t_off} {vddd} {t_off + 200p} 0)
Ren en_src en 1k
Vt3 t3_src 0 {vddd}
Rt3 t3_src t3 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k

Xdut vdda vddd 0 vref en t3 t2 t1 t0 core_ok flaband
Cload vref 0 5p
Cok core_ok 0 5f

.options method=gear
.csparam t_end_s = {t_end}
.control
set num_threads=1
set wr_singlescale
set numdgt=15
save vref
tran 5n $&t_end_s 0 20n
wrdata enable.txt v(vref)
.endc
.end
