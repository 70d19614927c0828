* fb_core alone: capacitance from MG to VSS and VREF, which the mirror copies into Cdd
* Every port sits on its operating voltage at typical, and MG carries the AC drive.
* Current into VSS and VREF from MG is j w C; the devices between MG and those
* nodes are all PMOS gates on MG, so no transconductance adds to it.
Vdda vdda 0 {vdd}
Vmg mg 0 {vdd - 1.6} ac 1
Vvref vref 0 1.2
Vb b 0 0.99
Vbdiv bdiv 0 0.99
Vc1 c1 0 0.9
Vc2 c2 0 0.9
Vt3 t3 0 0.047
Vt2 t2 0 0.035
Vt1 t1 0 0.023
Vt0 t0 0 0.012
Vvss vss 0 0
Xcore vdda vss vref mg b bdiv c1 c2 t3 t2 t1 t0 fb_core

.control
set num_threads=1
ac lin 1 1meg 1meg
let quiet = i(vvss) + i(vvref)
let mg_quiet_ff = imag(quiet) / (2 * pi * 1e6) * 1e15
let mg_vss_ff = imag(i(vvss)) / (2 * pi * 1e6) * 1e15
let mg_vref_ff = imag(i(vvref)) / (2 * pi * 1e6) * 1e15
echo "mg_vss_ff = $&mg_vss_ff"
echo "mg_vref_ff = $&mg_vref_ff"
echo "mg_quiet_ff = $&mg_quiet_ff"
.endc
.end
