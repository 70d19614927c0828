v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=pwr spiceprefix=X"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 -30 -80 -30 -60 {}
B 5 -32.5 -82.5 -27.5 -77.5 {name=VDDD dir=inout}
T {VDDD} -30 -56 0 0 0.2 0.2 {hcenter=true}
L 4 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {VSS} 0 46 0 0 0.2 0.2 {hcenter=true}
L 4 30 -80 30 -60 {}
B 5 27.5 -82.5 32.5 -77.5 {name=VDDL dir=inout}
T {VDDL} 30 -56 0 0 0.2 0.2 {hcenter=true}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=EN dir=in}
T {EN} -75 -20 0 0 0.2 0.2 {vcenter=true}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=RST_N dir=in}
T {RST_N} -75 0 0 0 0.2 0.2 {vcenter=true}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=READY_IN dir=in}
T {READY_IN} -75 20 0 0 0.2 0.2 {vcenter=true}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=CORE_EN dir=out}
T {CORE_EN} 75 -20 0 1 0.2 0.2 {vcenter=true}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=READY dir=out}
T {READY} 75 20 0 1 0.2 0.2 {vcenter=true}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} -80 -78 0 0 0.2 0.2 {}
