* Flaband model: ripple at two frequencies on VDDA through 10 ohm, enabled, 5 pF on VREF
Vdda vdda_low 0 sin({vdd} {ripple} {low_hz})
Vhigh vdda_src vdda_low sin(0 {ripple} {high_hz})
Rsrc vdda_src vdda 10
Ven en_src 0 {vddd}
Ren en_src en 1k
Nref vdda 0 vref en flaband_model
Cload vref 0 5p

.csparam t_end_s = {t_end}
.csparam t_step_s = {t_step}
.control
pre_osdi $OSDI
set num_threads=1
set wr_singlescale
set numdgt=12
save vref vdda
tran $&t_step_s $&t_end_s 0 $&t_step_s
wrdata ripple.txt v(vref) v(vdda)
.endc
.end
