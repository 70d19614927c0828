v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MG to VDDA: small, nothing fights it in power-down;
its drain sits on the VDDA well} 230 -175 0 0 0.2 0.2 {}
T {VC to VSS: turns the cascodes off} 420 100 0 0 0.2 0.2 {}
T {VREF to VSS: empties Cout in about 0.1 us,
leaks pA when enabled} 820 100 0 0 0.2 0.2 {}
N -100 -260 120 -260 {lab=VDDA}
N 120 -260 120 -200 {lab=VDDA}
N 120 -200 120 -170 {lab=VDDA}
N 120 -140 130 -140 {lab=VDDA}
N 130 -140 130 -200 {lab=VDDA}
N 130 -200 120 -200 {lab=VDDA}
N -100 -140 80 -140 {lab=EN_HV}
N 120 -110 120 -20 {lab=MG}
N 120 -20 1100 -20 {lab=MG}
N 320 90 320 20 {lab=VC}
N 320 20 1100 20 {lab=VC}
N -100 120 240 120 {lab=ENB_HV}
N 240 120 280 120 {lab=ENB_HV}
N 320 150 320 170 {lab=VSS}
N 320 170 320 240 {lab=VSS}
N 320 120 330 120 {lab=VSS}
N 330 120 330 170 {lab=VSS}
N 330 170 320 170 {lab=VSS}
N 720 90 720 60 {lab=VREF}
N 720 60 1100 60 {lab=VREF}
N 240 120 240 200 {lab=ENB_HV}
N 240 200 640 200 {lab=ENB_HV}
N 640 200 640 120 {lab=ENB_HV}
N 640 120 680 120 {lab=ENB_HV}
N 720 150 720 170 {lab=VSS}
N 720 170 720 240 {lab=VSS}
N 720 120 730 120 {lab=VSS}
N 730 120 730 170 {lab=VSS}
N 730 170 720 170 {lab=VSS}
N -100 240 320 240 {lab=VSS}
N 320 240 720 240 {lab=VSS}
C {devices/iopin.sym} -100 -260 0 1 {name=p1 lab=VDDA}
C {devices/iopin.sym} -100 240 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 1100 -20 0 0 {name=p3 lab=MG}
C {devices/iopin.sym} 1100 20 0 0 {name=p4 lab=VC}
C {devices/iopin.sym} 1100 60 0 0 {name=p5 lab=VREF}
C {devices/ipin.sym} -100 -140 0 0 {name=p6 lab=EN_HV}
C {devices/ipin.sym} -100 120 0 0 {name=p7 lab=ENB_HV}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -140 0 0 {name=MPD1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 120 0 0 {name=MPD2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 120 0 0 {name=MPD3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
