* Flaband model: wake from EN through 1k, then power-down, 5 pF on VREF
Vdda vdda_src 0 {vdd}
Rsrc vdda_src vdda 10
Ven en_src 0 pwl(0 0 {t_en} 0 {t_en + 200p} {vddd} {t_off} {vddd} {t_off + 200p} 0)
Ren en_src en 1k
Nref vdda 0 vref en flaband_model
Cload vref 0 5p

.csparam t_end_s = {t_end}
.control
pre_osdi $OSDI
set num_threads=1
set wr_singlescale
set numdgt=15
tran 5n $&t_end_s 0 20n
wrdata enable.txt v(vref)
.endc
.end
