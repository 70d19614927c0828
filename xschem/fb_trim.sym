v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=trim spiceprefix=X"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 0 -90 0 -70 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDDD dir=inout}
T {VDDD} 0 -66 0 0 0.2 0.2 {hcenter=true}
L 4 0 70 0 90 {}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
T {VSS} 0 56 0 0 0.2 0.2 {hcenter=true}
L 4 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=T3 dir=inout}
T {T3} 75 -30 0 1 0.2 0.2 {vcenter=true}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=T2 dir=inout}
T {T2} 75 -10 0 1 0.2 0.2 {vcenter=true}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=T1 dir=inout}
T {T1} 75 10 0 1 0.2 0.2 {vcenter=true}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=T0 dir=inout}
T {T0} 75 30 0 1 0.2 0.2 {vcenter=true}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=TRIM3 dir=in}
T {TRIM3} -75 -30 0 0 0.2 0.2 {vcenter=true}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=TRIM2 dir=in}
T {TRIM2} -75 -10 0 0 0.2 0.2 {vcenter=true}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=TRIM1 dir=in}
T {TRIM1} -75 10 0 0 0.2 0.2 {vcenter=true}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=TRIM0 dir=in}
T {TRIM0} -75 30 0 0 0.2 0.2 {vcenter=true}
T {@symname} 0 0 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} -80 -88 0 0 0.2 0.2 {}
