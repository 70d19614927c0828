v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -300 -280 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -260 0 0 {name=p3 lab=MG}
C {devices/iopin.sym} -300 -240 0 0 {name=p4 lab=VREF}
C {devices/iopin.sym} -300 -220 0 0 {name=p5 lab=C1}
C {devices/iopin.sym} -300 -200 0 0 {name=p6 lab=C2}
C {devices/iopin.sym} -300 -180 0 0 {name=p7 lab=VC}
T {VC replica leg} 0 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -250 0 0 {name=MP3 l=2.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l1 lab=VC}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l2 lab=MG}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l4 lab=VDDA}
T {one mirror unit: IC2, about 3.4 uA} 60 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MN3 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l5 lab=VC}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l6 lab=VC}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l7 lab=RT}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l8 lab=VSS}
T {same W/L and current as MN2, so VGS matches the cascodes} 60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 20 0 0 {name=R5A w=1u l=125u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l9 lab=RT}
C {devices/lab_pin.sym} 20 50 0 1 {name=l10 lab=RM}
C {sg13g2_pr/rppd.sym} 20 120 0 0 {name=R5B w=1u l=125u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 90 0 1 {name=l11 lab=RM}
C {devices/lab_pin.sym} 20 150 0 1 {name=l12 lab=Q3C}
T {R5 65 kohm: IC2 R5 lifts the collectors to about B - 0.1 V} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 240 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {devices/lab_pin.sym} 20 210 0 1 {name=l13 lab=Q3C}
C {devices/lab_pin.sym} -20 240 0 0 {name=l14 lab=Q3C}
C {devices/lab_pin.sym} 20 270 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 240 0 1 {name=l16 lab=VSS}
T {diode npn13G2: tracks VBE1 over temperature; self-heating off, as in fb_core} 60 220 0 0 0.2 0.2 {}
T {collector cascodes} 500 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -250 0 0 {name=MN2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l17 lab=MG}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l18 lab=VC}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l19 lab=C2}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l20 lab=VSS}
T {minimum width: its drain is on MG, where the mirror copies any cap to VSS eight times into Cdd} 560 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -100 0 0 {name=MN1 l=1u w=2.4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l21 lab=VREF}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l22 lab=VC}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l23 lab=C1}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l24 lab=VSS}
T {8 x MN2 for IC1, same VGS; VDS = VREF - C1, about 0.3 V} 560 -120 0 0 0.2 0.2 {}
T {estimated wire loads} 500 40 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 500 120 0 0 {name=CW_VC model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 500 90 0 1 {name=l25 lab=VC}
C {devices/lab_pin.sym} 500 150 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 120 0 0 {name=CW_RT model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 600 90 0 1 {name=l27 lab=RT}
C {devices/lab_pin.sym} 600 150 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 120 0 0 {name=CW_Q3C model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 700 90 0 1 {name=l29 lab=Q3C}
C {devices/lab_pin.sym} 700 150 0 1 {name=l30 lab=VSS}
