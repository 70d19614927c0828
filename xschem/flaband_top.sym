v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -140 -110 140 -110 {}
L 4 140 -110 140 110 {}
L 4 -140 110 140 110 {}
L 4 -140 -110 -140 110 {}
L 4 -40 -130 -40 -110 {}
B 5 -42.5 -132.5 -37.5 -127.5 {name=VDDA dir=inout}
T {VDDA} -40 -106 0 0 0.2 0.2 {hcenter=true}
L 4 40 -130 40 -110 {}
B 5 37.5 -132.5 42.5 -127.5 {name=VDDD dir=inout}
T {VDDD} 40 -106 0 0 0.2 0.2 {hcenter=true}
L 4 0 110 0 130 {}
B 5 -2.5 127.5 2.5 132.5 {name=VSS dir=inout}
T {VSS} 0 94 0 0 0.2 0.2 {hcenter=true}
L 4 140 -40 160 -40 {}
B 5 157.5 -42.5 162.5 -37.5 {name=VREF dir=out}
T {VREF} 135 -40 0 1 0.2 0.2 {vcenter=true}
L 4 -160 -80 -140 -80 {}
B 5 -162.5 -82.5 -157.5 -77.5 {name=CLK dir=in}
T {CLK} -135 -80 0 0 0.2 0.2 {vcenter=true}
L 4 -160 -55 -140 -55 {}
B 5 -162.5 -57.5 -157.5 -52.5 {name=RST_N dir=in}
T {RST_N} -135 -55 0 0 0.2 0.2 {vcenter=true}
L 4 -160 -30 -140 -30 {}
B 5 -162.5 -32.5 -157.5 -27.5 {name=EN dir=in}
T {EN} -135 -30 0 0 0.2 0.2 {vcenter=true}
L 4 -160 -5 -140 -5 {}
B 5 -162.5 -7.5 -157.5 -2.5 {name=TRIM3 dir=in}
T {TRIM3} -135 -5 0 0 0.2 0.2 {vcenter=true}
L 4 -160 20 -140 20 {}
B 5 -162.5 17.5 -157.5 22.5 {name=TRIM2 dir=in}
T {TRIM2} -135 20 0 0 0.2 0.2 {vcenter=true}
L 4 -160 45 -140 45 {}
B 5 -162.5 42.5 -157.5 47.5 {name=TRIM1 dir=in}
T {TRIM1} -135 45 0 0 0.2 0.2 {vcenter=true}
L 4 -160 70 -140 70 {}
B 5 -162.5 67.5 -157.5 72.5 {name=TRIM0 dir=in}
T {TRIM0} -135 70 0 0 0.2 0.2 {vcenter=true}
L 4 140 40 160 40 {}
B 5 157.5 37.5 162.5 42.5 {name=READY dir=out}
T {READY} 135 40 0 1 0.2 0.2 {vcenter=true}
T {@symname} 0 0 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} -140 -128 0 0 0.2 0.2 {}
