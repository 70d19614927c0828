v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fb_cascode} -280 -600 0 0 0.3 0.3 {}
T {VC replica leg} -60 -540 0 0 0.3 0.3 {}
T {collector cascodes} 420 -540 0 0 0.3 0.3 {}
T {one mirror unit: IC2, about 3.4 uA} 100 -430 0 0 0.15 0.15 {}
T {same W/L and current as MN2,
so VGS matches the cascodes} 170 -215 0 0 0.15 0.15 {}
T {R5 65 kohm: IC2 R5 lifts the collectors
to about B - 0.1 V} 140 -10 0 0 0.15 0.15 {}
T {diode npn13G2: tracks VBE1 over temperature;
self-heating off, as in fb_core} 120 215 0 0 0.15 0.15 {}
T {minimum width: its drain is on MG, where the mirror
copies any cap to VSS eight times into Cdd} 680 -245 0 0 0.15 0.15 {}
T {8 x MN2 for IC1, same VGS;
VDS = VREF - C1, about 0.3 V} 680 -75 0 0 0.15 0.15 {}
T {estimated
wire loads} -330 0 0 0 0.15 0.15 {}
N -260 -460 20 -460 {lab=VDDA}
N 20 -460 20 -440 {lab=VDDA}
N 20 -440 20 -410 {lab=VDDA}
N 20 -380 10 -380 {lab=VDDA}
N 10 -380 10 -440 {lab=VDDA}
N 10 -440 20 -440 {lab=VDDA}
N 20 -350 20 -310 {lab=VC}
N 20 -310 20 -270 {lab=VC}
N 20 -270 20 -220 {lab=VC}
N -20 -190 -40 -190 {lab=VC}
N -40 -190 -40 -270 {lab=VC}
N -40 -270 20 -270 {lab=VC}
N -260 -270 -200 -270 {lab=VC}
N -200 -270 -40 -270 {lab=VC}
N 20 -190 100 -190 {lab=VSS}
N 20 -160 20 -120 {lab=RT}
N 20 -120 20 -20 {lab=RT}
N 20 40 20 60 {lab=RM}
N 20 60 20 80 {lab=RM}
N 20 140 20 170 {lab=Q3C}
N 20 170 20 200 {lab=Q3C}
N -20 230 -40 230 {lab=Q3C}
N -40 230 -40 170 {lab=Q3C}
N -40 170 20 170 {lab=Q3C}
N 20 230 30 230 {lab=VSS}
N 30 230 30 280 {lab=VSS}
N 30 280 20 280 {lab=VSS}
N 20 260 20 280 {lab=VSS}
N 20 280 20 330 {lab=VSS}
N 60 -380 520 -380 {lab=MG}
N 520 -380 520 -250 {lab=MG}
N 520 -380 1100 -380 {lab=MG}
N 520 -190 520 -160 {lab=C2}
N 520 -160 1100 -160 {lab=C2}
N 520 -220 600 -220 {lab=VSS}
N 520 -80 520 -110 {lab=VREF}
N 520 -110 1100 -110 {lab=VREF}
N 520 -20 520 10 {lab=C1}
N 520 10 1100 10 {lab=C1}
N 520 -50 600 -50 {lab=VSS}
N 20 -310 440 -310 {lab=VC}
N 440 -310 440 -220 {lab=VC}
N 440 -220 440 -50 {lab=VC}
N 440 -220 480 -220 {lab=VC}
N 440 -50 480 -50 {lab=VC}
N 20 -120 -70 -120 {lab=RT}
N -70 -120 -160 -120 {lab=RT}
N -40 170 -60 170 {lab=Q3C}
N -60 170 -100 170 {lab=Q3C}
N -200 -210 -200 330 {lab=VSS}
N -160 -60 -160 330 {lab=VSS}
N -100 230 -100 330 {lab=VSS}
N -260 330 -200 330 {lab=VSS}
N -200 330 -160 330 {lab=VSS}
N -160 330 -100 330 {lab=VSS}
N -100 330 20 330 {lab=VSS}
C {devices/iopin.sym} -260 -460 0 1 {name=p1 lab=VDDA}
C {devices/iopin.sym} -260 330 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 1100 -380 0 0 {name=p3 lab=MG}
C {devices/iopin.sym} 1100 -110 0 0 {name=p4 lab=VREF}
C {devices/iopin.sym} 1100 10 0 0 {name=p5 lab=C1}
C {devices/iopin.sym} 1100 -160 0 0 {name=p6 lab=C2}
C {devices/iopin.sym} -260 -270 0 1 {name=p7 lab=VC}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -380 0 1 {name=MP3 l=2.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -190 0 0 {name=MN3 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 -190 0 1 {name=l_vss3 lab=VSS}
C {sg13g2_pr/rppd.sym} 20 10 0 0 {name=R5A w=1u l=125u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 20 110 0 0 {name=R5B w=1u l=125u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 60 0 0 {name=l_rm lab=RM}
C {sg13g2_pr/npn13G2.sym} 0 230 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -220 0 0 {name=MN2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 600 -220 0 1 {name=l_vss2 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -50 0 0 {name=MN1 l=1u w=2.4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 600 -50 0 1 {name=l_vss1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -200 -240 0 0 {name=CW_VC model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -160 -90 0 0 {name=CW_RT model=cparasitic C=1f spiceprefix=X}
C {devices/lab_wire.sym} -70 -120 0 0 {name=l_rt lab=RT}
C {sg13g2_pr/cap_cpara.sym} -100 200 0 0 {name=CW_Q3C model=cparasitic C=1f spiceprefix=X}
C {devices/lab_wire.sym} -60 170 0 0 {name=l_q3c lab=Q3C}
