v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p_vdda lab=VDDA}
C {devices/iopin.sym} -400 -360 0 0 {name=p_vddd lab=VDDD}
C {devices/iopin.sym} -400 -320 0 0 {name=p_vss lab=VSS}
C {devices/ipin.sym} -400 -280 0 0 {name=p_in lab=IN}
C {devices/opin.sym} -400 -240 0 0 {name=p_out lab=OUT}
T {fb_lsdn} -420 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -300 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l1 lab=NB}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l3 lab=NS}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l4 lab=VSS}
T {thick oxide, its gate sees VDDA} 260 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -300 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l5 lab=NS}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l6 lab=VDDA}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l8 lab=VSS}
T {in series with MN1, so NB is only pulled low while VDDA is up} 660 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=MP1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l9 lab=VDDD}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l10 lab=IN}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l11 lab=NB}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l12 lab=VDDD}
T {only 1.08 V of gate drive at the slow corner} 1060 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -300 0 0 {name=MP2 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l13 lab=VDDD}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l14 lab=VDDA}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l15 lab=NB}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l16 lab=VDDD}
T {holds NB high while VDDA is absent, minimum} 1460 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -50 0 0 {name=MPO l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -80 0 1 {name=l17 lab=VDDD}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l18 lab=NB}
C {devices/lab_pin.sym} 220 -20 0 1 {name=l19 lab=OUT}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l20 lab=VDDD}
T {thick oxide to keep the 85 C leakage low} 260 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -50 0 0 {name=MNO l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l21 lab=OUT}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l22 lab=NB}
C {devices/lab_pin.sym} 620 -20 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l24 lab=VSS}
T {thick oxide to keep the 85 C leakage low} 660 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 200 250 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 200 220 0 1 {name=l25 lab=NB}
C {devices/lab_pin.sym} 200 280 0 1 {name=l26 lab=VSS}
T {short net} 240 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 250 0 0 {name=C2 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 600 220 0 1 {name=l27 lab=NS}
C {devices/lab_pin.sym} 600 280 0 1 {name=l28 lab=VSS}
T {stack node} 640 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1000 250 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1000 220 0 1 {name=l29 lab=OUT}
C {devices/lab_pin.sym} 1000 280 0 1 {name=l30 lab=VSS}
T {output route} 1040 240 0 0 0.15 0.15 {}
