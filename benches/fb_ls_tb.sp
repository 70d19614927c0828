fb_ls testbench: up shifter delay, static current, power-down without VDDD

.options method=gear reltol=1e-4

* levels for the measurements
Vref_dd refdd 0 {vddd}
Vref_da refda 0 {vdd}

* main instance: IN toggles with VDDD present
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vin in_src 0 pwl(0 0 2u 0 2.002u {vddd} 4u {vddd} 4.002u 0)
Rin in_src in 1k
Xdut vddd vdda 0 in out outb fb_ls
Cout out 0 20f
Coutb outb 0 20f

* VDDA ramps in 1 us with VDDD absent
Vdda_r1 vdda_r1 0 pwl(0 0 1u {vdd})
Xramp_off 0 vdda_r1 0 0 out_r1 outb_r1 fb_ls
Cout_r1 out_r1 0 20f
Coutb_r1 outb_r1 0 20f

* VDDA ramps in 1 us with VDDD present and IN high
Vdda_r2 vdda_r2 0 pwl(0 0 1u {vdd})
Vin_r2 in_r2_src 0 {vddd}
Rin_r2 in_r2_src in_r2 1k
Xramp_on vddd vdda_r2 0 in_r2 out_r2 outb_r2 fb_ls
Cout_r2 out_r2 0 20f
Coutb_r2 outb_r2 0 20f

* VDDA ramps in 1 us with VDDD present and IN low
Vdda_r3 vdda_r3 0 pwl(0 0 1u {vdd})
Xramp_dis vddd vdda_r3 0 0 out_r3 outb_r3 fb_ls
Cout_r3 out_r3 0 20f
Coutb_r3 outb_r3 0 20f

* VDDD collapses while enabled, IN follows it down
Vdda_b vdda_b 0 {vdd}
Vddd_b vddd_b 0 pwl(0 {vddd} 1u {vddd} 2u 0)
Rin_b vddd_b in_b 1k
Xbrown vddd_b vdda_b 0 in_b out_b outb_b fb_ls
Cout_b out_b 0 20f
Coutb_b outb_b 0 20f

.control
set num_threads=1
save v(in) v(out) v(outb) i(vdda) i(vddd) v(refdd) v(refda)
+ v(out_r1) v(outb_r1) v(out_r2) v(outb_r2) v(out_r3) v(outb_r3) i(vdda_r1)
+ v(out_b) v(outb_b) i(vdda_b) i(vddd_b)
tran 0.2n 6u 0 5n
let hd = v(refdd)[0]/2
let ha = v(refda)[0]/2

meas tran t_in_rise when v(in)=$&hd rise=1
meas tran t_out_rise when v(out)=$&ha rise=1
meas tran t_outb_fall when v(outb)=$&ha fall=1
meas tran t_in_fall when v(in)=$&hd fall=1
meas tran t_out_fall when v(out)=$&ha fall=1
meas tran t_outb_rise when v(outb)=$&ha rise=1
let delay_rise_ns = (t_out_rise - t_in_rise)*1e9
let delay_fall_ns = (t_out_fall - t_in_fall)*1e9
let delay_outb_fall_ns = (t_outb_fall - t_in_rise)*1e9
let delay_outb_rise_ns = (t_outb_rise - t_in_fall)*1e9
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_outb_fall_ns = $&delay_outb_fall_ns"
echo "delay_outb_rise_ns = $&delay_outb_rise_ns"

meas tran avg_idda_off avg i(vdda) from=1u to=1.9u
meas tran avg_iddd_off avg i(vddd) from=1u to=1.9u
meas tran avg_idda_on avg i(vdda) from=3u to=3.9u
meas tran avg_iddd_on avg i(vddd) from=3u to=3.9u
let idda_off_na = -avg_idda_off*1e9
let iddd_off_na = -avg_iddd_off*1e9
let idda_on_na = -avg_idda_on*1e9
let iddd_on_na = -avg_iddd_on*1e9
let off_total_na = idda_off_na + iddd_off_na
echo "idda_off_na = $&idda_off_na"
echo "iddd_off_na = $&iddd_off_na"
echo "idda_on_na = $&idda_on_na"
echo "iddd_on_na = $&iddd_on_na"
echo "off_total_na = $&off_total_na"

meas tran vout_ramp_off find v(out_r1) at=3u
meas tran voutb_ramp_off find v(outb_r1) at=3u
meas tran avg_idda_ramp_off avg i(vdda_r1) from=2u to=3u
let idda_absent_na = -avg_idda_ramp_off*1e9
echo "out_ramp_off_v = $&vout_ramp_off"
echo "outb_ramp_off_v = $&voutb_ramp_off"
echo "idda_absent_na = $&idda_absent_na"
meas tran vout_ramp_on find v(out_r2) at=3u
meas tran voutb_ramp_on find v(outb_r2) at=3u
meas tran vout_ramp_dis find v(out_r3) at=3u
meas tran voutb_ramp_dis find v(outb_r3) at=3u
echo "out_ramp_on_v = $&vout_ramp_on"
echo "outb_ramp_on_v = $&voutb_ramp_on"
echo "out_ramp_dis_v = $&vout_ramp_dis"
echo "outb_ramp_dis_v = $&voutb_ramp_dis"

* brown-out: the VDDD-absent clear must bring the latch down
tran 10n 100u 0 100n
let ha_long = v(refda)[0]/2
meas tran t_brown when v(out_b)=$&ha_long fall=1
let brownout_settle_us = (t_brown - 2u)*1e6
echo "brownout_settle_us = $&brownout_settle_us"
meas tran vout_brown find v(out_b) at=100u
meas tran voutb_brown find v(outb_b) at=100u
meas tran avg_idda_brown avg i(vdda_b) from=80u to=100u
meas tran avg_iddd_brown avg i(vddd_b) from=80u to=100u
let idda_brown_na = -avg_idda_brown*1e9
let iddd_brown_na = -avg_iddd_brown*1e9
echo "out_brownout_v = $&vout_brown"
echo "outb_brownout_v = $&voutb_brown"
echo "idda_brownout_na = $&idda_brown_na"
echo "iddd_brownout_na = $&iddd_brown_na"
.endc
.end
