v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fb_lsdn} -220 -480 0 0 0.3 0.3 {}
T {thick oxide, its gate sees VDDA} 320 -110 0 0 0.15 0.15 {}
T {in series with MN1, so NB is only
pulled low while VDDA is up} 320 10 0 0 0.15 0.15 {}
T {only 1.08 V of gate drive
at the slow corner} 310 -255 0 0 0.15 0.15 {}
T {holds NB high while VDDA
is absent, minimum} 610 -255 0 0 0.15 0.15 {}
T {thick oxide to keep the
85 C leakage low} 950 -250 0 0 0.15 0.15 {}
T {thick oxide to keep the
85 C leakage low} 880 0 0 0 0.15 0.15 {}
T {short net} 635 -105 0 0 0.15 0.15 {}
T {stack node} 15 15 0 0 0.15 0.15 {}
T {output route} 1055 -105 0 0 0.15 0.15 {}
N 220 -70 220 -40 {lab=NS}
N 220 -40 220 -10 {lab=NS}
N 220 -40 160 -40 {lab=NS}
N 160 -40 0 -40 {lab=NS}
N 220 -100 230 -100 {lab=VSS}
N 230 -100 230 20 {lab=VSS}
N 230 20 230 80 {lab=VSS}
N 230 80 220 80 {lab=VSS}
N 220 20 230 20 {lab=VSS}
N 220 50 220 80 {lab=VSS}
N 220 80 220 120 {lab=VSS}
N 180 20 140 20 {lab=VDDA}
N 220 -270 220 -300 {lab=VDDD}
N 220 -300 220 -320 {lab=VDDD}
N 220 -240 230 -240 {lab=VDDD}
N 230 -240 230 -300 {lab=VDDD}
N 230 -300 220 -300 {lab=VDDD}
N 520 -270 520 -300 {lab=VDDD}
N 520 -300 520 -320 {lab=VDDD}
N 520 -240 530 -240 {lab=VDDD}
N 530 -240 530 -300 {lab=VDDD}
N 530 -300 520 -300 {lab=VDDD}
N -200 -170 120 -170 {lab=IN}
N 180 -240 120 -240 {lab=IN}
N 120 -240 120 -170 {lab=IN}
N 120 -170 120 -100 {lab=IN}
N 120 -100 180 -100 {lab=IN}
N -200 -400 460 -400 {lab=VDDA}
N 460 -400 460 -240 {lab=VDDA}
N 460 -240 480 -240 {lab=VDDA}
N 220 -210 220 -160 {lab=NB}
N 220 -160 220 -130 {lab=NB}
N 520 -210 520 -160 {lab=NB}
N 220 -160 380 -160 {lab=NB}
N 380 -160 520 -160 {lab=NB}
N 520 -160 620 -160 {lab=NB}
N 620 -160 780 -160 {lab=NB}
N 860 -270 860 -300 {lab=VDDD}
N 860 -300 860 -320 {lab=VDDD}
N 860 -240 870 -240 {lab=VDDD}
N 870 -240 870 -300 {lab=VDDD}
N 870 -300 860 -300 {lab=VDDD}
N 860 -50 860 -30 {lab=VSS}
N 860 -30 860 120 {lab=VSS}
N 860 -80 870 -80 {lab=VSS}
N 870 -80 870 -30 {lab=VSS}
N 870 -30 860 -30 {lab=VSS}
N 820 -240 780 -240 {lab=NB}
N 780 -240 780 -160 {lab=NB}
N 780 -160 780 -80 {lab=NB}
N 780 -80 820 -80 {lab=NB}
N 860 -210 860 -160 {lab=OUT}
N 860 -160 860 -110 {lab=OUT}
N 860 -160 1040 -160 {lab=OUT}
N 1040 -160 1180 -160 {lab=OUT}
N 620 -100 620 120 {lab=VSS}
N 0 20 0 120 {lab=VSS}
N 1040 -100 1040 120 {lab=VSS}
N -200 -320 220 -320 {lab=VDDD}
N 220 -320 520 -320 {lab=VDDD}
N 520 -320 860 -320 {lab=VDDD}
N -200 120 0 120 {lab=VSS}
N 0 120 220 120 {lab=VSS}
N 220 120 620 120 {lab=VSS}
N 620 120 860 120 {lab=VSS}
N 860 120 1040 120 {lab=VSS}
C {devices/iopin.sym} -200 -400 0 1 {name=p_vdda lab=VDDA}
C {devices/iopin.sym} -200 -320 0 1 {name=p_vddd lab=VDDD}
C {devices/iopin.sym} -200 120 0 1 {name=p_vss lab=VSS}
C {devices/ipin.sym} -200 -170 0 0 {name=p_in lab=IN}
C {devices/opin.sym} 1180 -160 0 0 {name=p_out lab=OUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 20 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 160 -40 0 0 {name=l_ns lab=NS}
C {devices/lab_pin.sym} 140 20 0 0 {name=l_vdda lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -240 0 0 {name=MP1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -240 0 0 {name=MP2 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_wire.sym} 380 -160 0 0 {name=l_nb lab=NB}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -240 0 0 {name=MPO l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -80 0 0 {name=MNO l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 620 -130 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 -10 0 0 {name=C2 model=cparasitic C=0.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1040 -130 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
