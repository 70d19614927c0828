v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fb_ls} -220 -720 0 0 0.3 0.3 {}
T {VDDD is only the domain that drives IN: nothing here holds state, so X returns to power-down
whenever IN is low, VDDD absent included} -160 -612 0 0 0.15 0.15 {}
T {wide: beats the pull-up twentyfold
with 1.08 V of gate drive} -10 60 0 0 0.15 0.15 {}
T {pull-up of about 0.8 uA,
drawn only while enabled} 300 -420 0 0 0.15 0.15 {}
T {drives EN_HV and OUTB} 550 -165 0 0 0.15 0.15 {}
T {weak and long: trips low on the slow rise of X,
so power-down is not delayed} 560 100 0 0 0.15 0.15 {}
T {output driver for 20 fF} 1060 -190 0 0 0.15 0.15 {}
T {output driver for 20 fF} 1040 100 0 0 0.15 0.15 {}
T {short net} 355 25 0 0 0.15 0.15 {}
T {output route} 795 25 0 0 0.15 0.15 {}
T {output route} 1195 25 0 0 0.15 0.15 {}
N -200 40 180 40 {lab=IN}
N 220 70 220 90 {lab=VSS}
N 220 90 220 200 {lab=VSS}
N 220 40 230 40 {lab=VSS}
N 230 40 230 90 {lab=VSS}
N 230 90 220 90 {lab=VSS}
N 140 -400 180 -400 {lab=VSS}
N 220 -400 230 -400 {lab=VDDA}
N 220 -370 220 -350 {lab=U1}
N 220 -350 220 -330 {lab=U1}
N 140 -300 180 -300 {lab=VSS}
N 220 -300 230 -300 {lab=VDDA}
N 220 -270 220 -250 {lab=U2}
N 220 -250 220 -230 {lab=U2}
N 140 -200 180 -200 {lab=VSS}
N 220 -200 230 -200 {lab=VDDA}
N 220 -170 220 -150 {lab=U3}
N 220 -150 220 -130 {lab=U3}
N 140 -100 180 -100 {lab=VSS}
N 220 -100 230 -100 {lab=VDDA}
N 220 -430 220 -500 {lab=VDDA}
N 230 -100 230 -200 {lab=VDDA}
N 230 -200 230 -300 {lab=VDDA}
N 230 -300 230 -400 {lab=VDDA}
N 230 -400 230 -500 {lab=VDDA}
N 140 -400 140 -300 {lab=VSS}
N 140 -300 140 -200 {lab=VSS}
N 140 -200 140 -100 {lab=VSS}
N 140 -100 140 200 {lab=VSS}
N 220 -70 220 -30 {lab=X}
N 220 -30 220 10 {lab=X}
N 220 -30 280 -30 {lab=X}
N 280 -30 340 -30 {lab=X}
N 340 -30 440 -30 {lab=X}
N 520 -130 520 -160 {lab=VDDA}
N 520 -160 520 -500 {lab=VDDA}
N 520 -100 530 -100 {lab=VDDA}
N 530 -100 530 -160 {lab=VDDA}
N 530 -160 520 -160 {lab=VDDA}
N 520 70 520 90 {lab=VSS}
N 520 90 520 200 {lab=VSS}
N 520 40 530 40 {lab=VSS}
N 530 40 530 90 {lab=VSS}
N 530 90 520 90 {lab=VSS}
N 480 -100 440 -100 {lab=X}
N 440 -100 440 -30 {lab=X}
N 440 -30 440 40 {lab=X}
N 440 40 480 40 {lab=X}
N 520 -70 520 -30 {lab=OUT}
N 520 -30 520 10 {lab=OUT}
N 520 -30 780 -30 {lab=OUT}
N 780 -30 940 -30 {lab=OUT}
N 1020 -130 1020 -160 {lab=VDDA}
N 1020 -160 1020 -500 {lab=VDDA}
N 1020 -100 1030 -100 {lab=VDDA}
N 1030 -100 1030 -160 {lab=VDDA}
N 1030 -160 1020 -160 {lab=VDDA}
N 1020 70 1020 90 {lab=VSS}
N 1020 90 1020 200 {lab=VSS}
N 1020 40 1030 40 {lab=VSS}
N 1030 40 1030 90 {lab=VSS}
N 1030 90 1020 90 {lab=VSS}
N 980 -100 940 -100 {lab=OUT}
N 940 -100 940 -30 {lab=OUT}
N 940 -30 940 40 {lab=OUT}
N 940 40 980 40 {lab=OUT}
N 940 -100 940 -220 {lab=OUT}
N 940 -220 1340 -220 {lab=OUT}
N 1020 -70 1020 -30 {lab=OUTB}
N 1020 -30 1020 10 {lab=OUTB}
N 1020 -30 1180 -30 {lab=OUTB}
N 1180 -30 1340 -30 {lab=OUTB}
N 340 30 340 200 {lab=VSS}
N 780 30 780 200 {lab=VSS}
N 1180 30 1180 200 {lab=VSS}
N -200 -500 220 -500 {lab=VDDA}
N 220 -500 230 -500 {lab=VDDA}
N 230 -500 520 -500 {lab=VDDA}
N 520 -500 1020 -500 {lab=VDDA}
N -200 200 140 200 {lab=VSS}
N 140 200 220 200 {lab=VSS}
N 220 200 340 200 {lab=VSS}
N 340 200 520 200 {lab=VSS}
N 520 200 780 200 {lab=VSS}
N 780 200 1020 200 {lab=VSS}
N 1020 200 1180 200 {lab=VSS}
C {devices/iopin.sym} -200 -600 0 1 {name=p_vddd lab=VDDD}
C {devices/iopin.sym} -200 -500 0 1 {name=p_vdda lab=VDDA}
C {devices/iopin.sym} -200 200 0 1 {name=p_vss lab=VSS}
C {devices/ipin.sym} -200 40 0 0 {name=p_in lab=IN}
C {devices/opin.sym} 1340 -220 0 0 {name=p_out lab=OUT}
C {devices/opin.sym} 1340 -30 0 0 {name=p_outb lab=OUTB}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 40 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=MPU1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -350 0 0 {name=l_u1 lab=U1}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=MPU2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -250 0 0 {name=l_u2 lab=U2}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MPU3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l_u3 lab=U3}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=MPU4 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_wire.sym} 280 -30 0 0 {name=l_x lab=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -100 0 0 {name=MPO l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 40 0 0 {name=MNO l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -100 0 0 {name=MPOB l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 40 0 0 {name=MNOB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 340 0 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 780 0 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1180 0 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
