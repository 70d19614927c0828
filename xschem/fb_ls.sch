v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p_vddd lab=VDDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p_vdda lab=VDDA}
C {devices/iopin.sym} -400 -320 0 0 {name=p_vss lab=VSS}
C {devices/ipin.sym} -400 -280 0 0 {name=p_in lab=IN}
C {devices/opin.sym} -400 -240 0 0 {name=p_out lab=OUT}
C {devices/opin.sym} -400 -200 0 0 {name=p_outb lab=OUTB}
T {fb_ls} -420 -480 0 0 0.3 0.3 {}
T {VDDD is only the domain that drives IN: nothing here holds state, so X returns to power-down
whenever IN is low, VDDD absent included} -420 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -300 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l1 lab=X}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l4 lab=VSS}
T {wide: beats the pull-up twentyfold with 1.08 V of gate drive} 260 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=MPU1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l5 lab=VDDA}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l7 lab=U1}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l8 lab=VDDA}
T {pull-up of about 0.8 uA, drawn only while enabled} 660 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=MPU2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l9 lab=U1}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l11 lab=U2}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -300 0 0 {name=MPU3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l13 lab=U2}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l15 lab=U3}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l16 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -300 0 0 {name=MPU4 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l17 lab=U3}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l19 lab=X}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l20 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=MPO l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l33 lab=VDDA}
C {devices/lab_pin.sym} 180 200 0 0 {name=l34 lab=X}
C {devices/lab_pin.sym} 220 230 0 1 {name=l35 lab=OUT}
C {devices/lab_pin.sym} 220 200 0 1 {name=l36 lab=VDDA}
T {drives EN_HV and OUTB} 260 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MNO l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l37 lab=OUT}
C {devices/lab_pin.sym} 580 200 0 0 {name=l38 lab=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 620 200 0 1 {name=l40 lab=VSS}
T {weak and long: trips low on the slow rise of X, so power-down is not delayed} 660 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 200 0 0 {name=MPOB l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l41 lab=VDDA}
C {devices/lab_pin.sym} 980 200 0 0 {name=l42 lab=OUT}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l43 lab=OUTB}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l44 lab=VDDA}
T {output driver for 20 fF} 1060 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=MNOB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l45 lab=OUTB}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l46 lab=OUT}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l48 lab=VSS}
T {output driver for 20 fF} 1460 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 200 500 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 200 470 0 1 {name=l51 lab=X}
C {devices/lab_pin.sym} 200 530 0 1 {name=l52 lab=VSS}
T {short net} 240 490 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 500 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 600 470 0 1 {name=l55 lab=OUT}
C {devices/lab_pin.sym} 600 530 0 1 {name=l56 lab=VSS}
T {output route} 640 490 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1000 500 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1000 470 0 1 {name=l57 lab=OUTB}
C {devices/lab_pin.sym} 1000 530 0 1 {name=l58 lab=VSS}
T {output route} 1040 490 0 0 0.15 0.15 {}
