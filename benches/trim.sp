* Flaband trim: VREF at all 16 codes
.include $ROOT/spice/flaband.spice

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Ven en_src 0 {vddd}
Ren en_src en 1k

* the code as a voltage, split into bits that drive the TRIM pins through 1k
Vcode code 0 0
Bt3 t3_src 0 v = {vddd} * floor((v(code) + 0.5) / 8)
Bt2 t2_src 0 v = {vddd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Bt1 t1_src 0 v = {vddd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Bt0 t0_src 0 v = {vddd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
Rt3 t3_src t3 1k
Rt2 t2_src t2 1k
Rt1 t1_src t1 1k
Rt0 t0_src t0 1k

Xdut vdda vddd 0 vref en t3 t2 t1 t0 core_ok flaband
Cload vref 0 5p
Cok core_ok 0 5f

* a fresh operating point for every code: a long .dc sweep carries a slightly
* different solution from one code to the next
.control
set num_threads=1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
 alter vcode dc = $code
 op
 set level$code = "$&v(vref)"
 echo "code $code vref $&v(vref)"
end
compose vref_code values $level0 $level1 $level2 $level3 $level4 $level5 $level6 $level7 $level8 $level9 $level10 $level11 $level12 $level13 $level14 $level15

* steps and range about code 8
let steps = vref_code[1,15] - vref_code[0,14]
let step_mv = vecmax(abs(steps)) * 1e3
let step_min_mv = vecmin(steps) * 1e3
let down_mv = (vref_code[8] - vref_code[0]) * 1e3
let up_mv = (vref_code[15] - vref_code[8]) * 1e3
let range_mv = down_mv
if up_mv < down_mv
 let range_mv = up_mv
end
let code8_v = vref_code[8]
echo "step_mv = $&step_mv"
echo "step_min_mv = $&step_min_mv"
echo "range_mv = $&range_mv"
echo "range_down_mv = $&down_mv"
echo "range_up_mv = $&up_mv"
echo "code8_v = $&code8_v"
.endc
.end
