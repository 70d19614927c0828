v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=ls spiceprefix=X"
}
V {}
S {}
E {}
L 4 -100 -50 100 -50 {}
L 4 100 -50 100 50 {}
L 4 -100 50 100 50 {}
L 4 -100 -50 -100 50 {}
L 4 -30 -70 -30 -50 {}
B 5 -32.5 -72.5 -27.5 -67.5 {name=VDDD dir=inout}
T {VDDD} -30 -46 0 0 0.2 0.2 {hcenter=true}
L 4 30 -70 30 -50 {}
B 5 27.5 -72.5 32.5 -67.5 {name=VDDA dir=inout}
T {VDDA} 30 -46 0 0 0.2 0.2 {hcenter=true}
L 4 0 50 0 70 {}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {VSS} 0 36 0 0 0.2 0.2 {hcenter=true}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=IN dir=in}
T {IN} -95 0 0 0 0.2 0.2 {vcenter=true}
L 4 100 -10 120 -10 {}
B 5 117.5 -12.5 122.5 -7.5 {name=OUT dir=out}
T {OUT} 95 -10 0 1 0.2 0.2 {vcenter=true}
L 4 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=OUTB dir=out}
T {OUTB} 95 10 0 1 0.2 0.2 {vcenter=true}
T {@symname} 0 0 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} -100 -68 0 0 0.2 0.2 {}
