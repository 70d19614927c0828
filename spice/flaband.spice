* Flaband: the analog IP above its leaf cells

* The IP with two nets brought out: the start-up's MG pin (MGS) and the divider tap
* (BDIV). flaband joins them to MG and B; benches may probe between them.
.subckt flaband_probe VDDA VDDD VSS VREF EN_CORE TRIM3 TRIM2 TRIM1 TRIM0 CORE_OK MG MGS B BDIV

* core loop
Xcore VDDA VSS VREF MG B BDIV C1 C2 T3 T2 T1 T0 fb_core
Xcascode VDDA VSS MG VREF C1 C2 VC fb_cascode
Xstartup VDDA VSS MGS VC VREF ENB_HV CORE_OK_HV fb_startup
Xpd VDDA VSS MG VC VREF EN_HV ENB_HV fb_pd

* trim
Xtrim VDDD VSS T3 T2 T1 T0 TRIM3 TRIM2 TRIM1 TRIM0 fb_trim

* domain crossings
Xls VDDD VDDA VSS EN_CORE EN_HV ENB_HV fb_ls
Xlsdn VDDA VDDD VSS CORE_OK_HV CORE_OK fb_lsdn

* wiring between the cells
XCW_EN EN_HV VSS cparasitic C=4f
XCW_ENB ENB_HV VSS cparasitic C=4f
XCW_OK CORE_OK_HV VSS cparasitic C=3f
XCW_VC VC VSS cparasitic C=2f
XCW_T3 T3 VSS cparasitic C=2f
XCW_T2 T2 VSS cparasitic C=2f
XCW_T1 T1 VSS cparasitic C=2f
XCW_T0 T0 VSS cparasitic C=2f

* Guides every operating point to the conducting state. A cold .op of the whole IP
* otherwise fails or lands in the zero-current state. Start-up itself is proven by transients.
.nodeset v(MG)=1.71 v(VC)=2.14 v(VREF)=1.2 v(B)=0.99 v(C1)=0.9 v(C2)=0.9
.nodeset v(EN_HV)={vdd} v(ENB_HV)=0 v(CORE_OK_HV)={vdd}

.ends flaband_probe

.subckt flaband VDDA VDDD VSS VREF EN_CORE TRIM3 TRIM2 TRIM1 TRIM0 CORE_OK
Xip VDDA VDDD VSS VREF EN_CORE TRIM3 TRIM2 TRIM1 TRIM0 CORE_OK MG MG B B flaband_probe
.ends flaband
