* Flaband top: the IP as delivered, with its logic's cell netlist, wakes from EN at code 8
* CLK stays low: EN wakes the core without it. READY's count at 50 MHz runs in the
* ready bench with the logic in d_cosim, because 300 clocks of the cell netlist beside
* the analog core take ngspice over 40 minutes at the slow corner.
.param t_release = 3u
.param t_en = 12u
.param t_end = {t_en + 8u}
.param t_clock = {t_end + 1u}
.csparam t_en_s = {t_en}
.csparam t_end_s = {t_end}
.csparam half_vddd = {vddd / 2}

.include $ROOT/benches/enable.inc
.include $ROOT/benches/probes.inc
Ven en_src 0 pwl(0 0 {t_en} 0 {t_en + edge} {vddd})

* trtol=1: with the cell netlist and fb_pwr in the IP, the default of 7 took steps of
* 50 ns into the start-up's VOKD edge and stopped at an HBT with 'timestep too small'.
.options method=gear trtol=1
.control
set num_threads=1
save vref xdut.core_ok xdut.core_en xdut.trimq3 xdut.trimq2 xdut.trimq1 xdut.trimq0 vce_min
tran 5n $&t_end_s 0 50n
let t_final = t_end_s - 1u
meas tran vref_v avg v(vref) from=$&t_final to=$&t_end_s
let vref_error_mv = abs(vref_v - 1.2) * 1e3
echo "vref_error_mv = $&vref_error_mv"

* CORE_OK from the shifter, and the code that the cells latched
meas tran ok_at when v(xdut.core_ok)=$&half_vddd rise=1
let core_ok_us = (ok_at - t_en_s) * 1e6
echo "core_ok_us = $&core_ok_us"
meas tran q3 avg v(xdut.trimq3) from=$&t_final to=$&t_end_s
meas tran q2 avg v(xdut.trimq2) from=$&t_final to=$&t_end_s
meas tran q1 avg v(xdut.trimq1) from=$&t_final to=$&t_end_s
meas tran q0 avg v(xdut.trimq0) from=$&t_final to=$&t_end_s
let code = 8 * (q3 gt half_vddd) + 4 * (q2 gt half_vddd) + 2 * (q1 gt half_vddd) + (q0 gt half_vddd)
echo "latched_code = $&code"

* smallest collector-emitter voltage of Q1, Q2 and Q3, settled
meas tran vce_min_v avg v(vce_min) from=$&t_final to=$&t_end_s
echo "vce_min_v = $&vce_min_v"
.endc
.end
