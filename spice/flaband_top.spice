* Flaband as delivered: the analog IP, its control logic's cell netlist and the logic's switched supply

* Pins as in the README's pin table; TRIM[3:0] is TRIM3 to TRIM0
.subckt flaband_top VDDA VDDD VSS VREF CLK RST_N EN TRIM3 TRIM2 TRIM1 TRIM0 READY

* The logic runs from VDDL, which fb_pwr switches off in power-down, because its
* flops and latches leak about 0.6 uA at ff and 85 C. CORE_EN and READY come from
* fb_pwr's always-on gates, so the logic's own core_en output is left open.
Xpwr VDDD VSS VDDL EN RST_N READY_L CORE_EN READY fb_pwr
Xlogic VDDL VSS CLK RST_N EN TRIM3 TRIM2 TRIM1 TRIM0 CORE_OK
+ CORE_EN_L TRIMQ3 TRIMQ2 TRIMQ1 TRIMQ0 READY_L flaband_ctrl_cells
Xip VDDA VDDD VSS VREF CORE_EN TRIMQ3 TRIMQ2 TRIMQ1 TRIMQ0 CORE_OK MG MG B B flaband_probe

* wiring between the logic's block, fb_pwr and the analog cells
XCW_EN CORE_EN VSS cparasitic C=5f
XCW_OK CORE_OK VSS cparasitic C=5f
XCW_RDY READY_L VSS cparasitic C=3f
XCW_Q3 TRIMQ3 VSS cparasitic C=5f
XCW_Q2 TRIMQ2 VSS cparasitic C=5f
XCW_Q1 TRIMQ1 VSS cparasitic C=5f
XCW_Q0 TRIMQ0 VSS cparasitic C=5f

.ends flaband_top
