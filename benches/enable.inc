* Flaband as delivered, with the supplies settling while EN is low: reset
* released at t_release, code 8, CLK at 50 MHz from t_clock. The deck gives Ven.
.include $ROOT/spice/flaband.spice
.include $ROOT/spice/flaband_ctrl_cells.spice
.include $ROOT/spice/flaband_top.spice

.param period = 20n
.param edge = 200p

Vdda vdda 0 pwl(0 0 2u {vdd})
Vddd vddd 0 pwl(0 0 1u {vddd})

* pins through 1k
Vrst rst_src 0 pwl(0 0 {t_release} 0 {t_release + edge} {vddd})
Rrst rst_src rst_n 1k
Ren en_src en 1k
Vclk clk_src 0 pulse(0 {vddd} {t_clock} {edge} {edge} {period / 2 - edge} {period})
Rclk clk_src clk 1k
Vt3 t3_src 0 pwl(0 0 1u {vddd})
Rt3 t3_src trim3 1k
Rt2 trim2 0 1k
Rt1 trim1 0 1k
Rt0 trim0 0 1k

Xdut vdda vddd 0 vref clk rst_n en trim3 trim2 trim1 trim0 ready flaband_top

* loads
Cload vref 0 5p
Cready ready 0 20f
