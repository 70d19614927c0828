v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=startup spiceprefix=X"
}
V {}
S {}
E {}
L 4 -110 -60 110 -60 {}
L 4 110 -60 110 60 {}
L 4 -110 60 110 60 {}
L 4 -110 -60 -110 60 {}
L 4 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDDA dir=inout}
T {VDDA} 0 -56 0 0 0.2 0.2 {hcenter=true}
L 4 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {VSS} 0 46 0 0 0.2 0.2 {hcenter=true}
L 4 110 -20 130 -20 {}
B 5 127.5 -22.5 132.5 -17.5 {name=MG dir=inout}
T {MG} 105 -20 0 1 0.2 0.2 {vcenter=true}
L 4 110 0 130 0 {}
B 5 127.5 -2.5 132.5 2.5 {name=VC dir=inout}
T {VC} 105 0 0 1 0.2 0.2 {vcenter=true}
L 4 -130 -10 -110 -10 {}
B 5 -132.5 -12.5 -127.5 -7.5 {name=VREF dir=in}
T {VREF} -105 -10 0 0 0.2 0.2 {vcenter=true}
L 4 -130 10 -110 10 {}
B 5 -132.5 7.5 -127.5 12.5 {name=ENB_HV dir=in}
T {ENB_HV} -105 10 0 0 0.2 0.2 {vcenter=true}
L 4 110 20 130 20 {}
B 5 127.5 17.5 132.5 22.5 {name=CORE_OK_HV dir=out}
T {CORE_OK_HV} 105 20 0 1 0.2 0.2 {vcenter=true}
T {@symname} 0 0 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} -110 -78 0 0 0.2 0.2 {}
