* Flaband wake: EN after a long power-down, then again after a 200 ns EN-low pulse
.param t_release = 3u
.param t_en1 = 30u
.param t_off = 45u
.param t_en2 = {t_off + 200n}
.param t_end = {t_en2 + 15u}
* CLK stays low: EN wakes the core without it, and the top bench runs it
.param t_clock = {t_end + 1u}
.csparam t_en1_s = {t_en1}
.csparam t_off_s = {t_off}
.csparam t_en2_s = {t_en2}
.csparam t_end_s = {t_end}

.include $ROOT/benches/enable.inc
.include $ROOT/benches/probes.inc
Ven en_src 0 pwl(0 0 {t_en1} 0 {t_en1 + edge} {vddd} {t_off} {vddd} {t_off + edge} 0 {t_en2} 0 {t_en2 + edge} {vddd})

* trtol=1: with the cell netlist and fb_pwr in the IP, the default of 7 took steps of
* 50 ns into the start-up's VOKD edge and stopped at an HBT with 'timestep too small'.
.options method=gear trtol=1
.control
set num_threads=1
set wr_singlescale
* 15 digits: at nine, two close time points near a breakpoint can print as one
set numdgt=15
save vref vdda vce_max vce_min kick mg_over run
tran 5n $&t_end_s 0 20n
wrdata wake.txt v(vref) v(vce_max) v(vce_min) v(vdda) v(kick) v(mg_over) v(run)
* each wake's window: its EN rise and the end of its power-up
echo $&t_en1_s $&t_off_s > windows.txt
echo $&t_en2_s $&t_end_s >> windows.txt
.endc
.end
