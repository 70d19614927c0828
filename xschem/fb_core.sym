v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=core spiceprefix=X"
}
V {}
S {}
E {}
L 4 -70 -90 70 -90 {}
L 4 70 -90 70 90 {}
L 4 -70 90 70 90 {}
L 4 -70 -90 -70 90 {}
L 4 0 -110 0 -90 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDDA dir=inout}
T {VDDA} 0 -86 0 0 0.2 0.2 {hcenter=true}
L 4 0 90 0 110 {}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
T {VSS} 0 76 0 0 0.2 0.2 {hcenter=true}
L 4 70 -50 90 -50 {}
B 5 87.5 -52.5 92.5 -47.5 {name=VREF dir=out}
T {VREF} 65 -50 0 1 0.2 0.2 {vcenter=true}
L 4 70 -30 90 -30 {}
B 5 87.5 -32.5 92.5 -27.5 {name=MG dir=inout}
T {MG} 65 -30 0 1 0.2 0.2 {vcenter=true}
L 4 70 -10 90 -10 {}
B 5 87.5 -12.5 92.5 -7.5 {name=B dir=inout}
T {B} 65 -10 0 1 0.2 0.2 {vcenter=true}
L 4 70 10 90 10 {}
B 5 87.5 7.5 92.5 12.5 {name=BDIV dir=inout}
T {BDIV} 65 10 0 1 0.2 0.2 {vcenter=true}
L 4 70 30 90 30 {}
B 5 87.5 27.5 92.5 32.5 {name=C1 dir=inout}
T {C1} 65 30 0 1 0.2 0.2 {vcenter=true}
L 4 70 50 90 50 {}
B 5 87.5 47.5 92.5 52.5 {name=C2 dir=inout}
T {C2} 65 50 0 1 0.2 0.2 {vcenter=true}
L 4 -90 -30 -70 -30 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=T3 dir=inout}
T {T3} -65 -30 0 0 0.2 0.2 {vcenter=true}
L 4 -90 -10 -70 -10 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=T2 dir=inout}
T {T2} -65 -10 0 0 0.2 0.2 {vcenter=true}
L 4 -90 10 -70 10 {}
B 5 -92.5 7.5 -87.5 12.5 {name=T1 dir=inout}
T {T1} -65 10 0 0 0.2 0.2 {vcenter=true}
L 4 -90 30 -70 30 {}
B 5 -92.5 27.5 -87.5 32.5 {name=T0 dir=inout}
T {T0} -65 30 0 0 0.2 0.2 {vcenter=true}
T {@symname} 0 0 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} -70 -108 0 0 0.2 0.2 {}
