v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=pd spiceprefix=X"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDDA dir=inout}
T {VDDA} 0 -56 0 0 0.2 0.2 {hcenter=true}
L 4 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {VSS} 0 46 0 0 0.2 0.2 {hcenter=true}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=MG dir=inout}
T {MG} 75 -20 0 1 0.2 0.2 {vcenter=true}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=VC dir=inout}
T {VC} 75 0 0 1 0.2 0.2 {vcenter=true}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=VREF dir=inout}
T {VREF} 75 20 0 1 0.2 0.2 {vcenter=true}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=EN_HV dir=in}
T {EN_HV} -75 -10 0 0 0.2 0.2 {vcenter=true}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=ENB_HV dir=in}
T {ENB_HV} -75 10 0 0 0.2 0.2 {vcenter=true}
T {@symname} 0 0 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} -80 -78 0 0 0.2 0.2 {}
