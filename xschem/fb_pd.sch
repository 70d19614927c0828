v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -300 -280 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -260 0 0 {name=p3 lab=MG}
C {devices/iopin.sym} -300 -240 0 0 {name=p4 lab=VC}
C {devices/iopin.sym} -300 -220 0 0 {name=p5 lab=VREF}
C {devices/ipin.sym} -300 -200 0 0 {name=p6 lab=EN_HV}
C {devices/ipin.sym} -300 -180 0 0 {name=p7 lab=ENB_HV}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MPD1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l1 lab=MG}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=EN_HV}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDDA}
T {MG to VDDA: small, nothing fights it in power-down; its drain sits on the VDDA well} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MPD2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=VC}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=ENB_HV}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=VSS}
T {VC to VSS: turns the cascodes off} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MPD3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l9 lab=VREF}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=ENB_HV}
C {devices/lab_pin.sym} 20 230 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 lab=VSS}
T {VREF to VSS: empties Cout in about 0.1 us, leaks pA when enabled} 60 180 0 0 0.2 0.2 {}
