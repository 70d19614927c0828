v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=lsdn spiceprefix=X"
}
V {}
S {}
E {}
L 4 -100 -40 100 -40 {}
L 4 100 -40 100 40 {}
L 4 -100 40 100 40 {}
L 4 -100 -40 -100 40 {}
L 4 -30 -60 -30 -40 {}
B 5 -32.5 -62.5 -27.5 -57.5 {name=VDDA dir=inout}
T {VDDA} -30 -36 0 0 0.2 0.2 {hcenter=true}
L 4 30 -60 30 -40 {}
B 5 27.5 -62.5 32.5 -57.5 {name=VDDD dir=inout}
T {VDDD} 30 -36 0 0 0.2 0.2 {hcenter=true}
L 4 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {VSS} 0 26 0 0 0.2 0.2 {hcenter=true}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=IN dir=in}
T {IN} -95 0 0 0 0.2 0.2 {vcenter=true}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=OUT dir=out}
T {OUT} 95 0 0 1 0.2 0.2 {vcenter=true}
T {@symname} 0 0 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} -100 -58 0 0 0.2 0.2 {}
