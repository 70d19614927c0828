* Flaband model: a wake-up every frame, EN low for a gap at the start of each, 5 pF on VREF
Vdda vdda_src 0 {vdd}
Rsrc vdda_src vdda 10
Ven en_src 0 pulse(0 {vddd} {gap} 200p 200p {frame - gap - 400p} {frame})
Ren en_src en 1k
Nref vdda 0 vref en flaband_model
Cload vref 0 5p

.csparam t_end_s = {frames * frame}
.control
pre_osdi $OSDI
set num_threads=1
set wr_singlescale
set numdgt=12
save vref en
tran 5n $&t_end_s 0 20n
wrdata frames.txt v(vref) v(en)
.endc
.end
