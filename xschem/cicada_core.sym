v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {----------------------------------------
cicada_core.sym
Symbol of the LNA core
----------------------------------------} -100 -270 0 0 0.2 0.2 {hide=instance}
L 4 -140 -80 -100 -80 {}
L 4 -140 -40 -100 -40 {}
L 4 -140 0 -100 0 {}
L 4 100 40 140 40 {}
L 4 100 -40 140 -40 {}
L 4 -140 40 -100 40 {}
L 4 -140 80 -100 80 {}
L 4 0 -160 0 -120 {}
L 4 0 200 0 240 {}
L 4 -140 120 -100 120 {}
L 4 -140 160 -100 160 {}
B 4 -100 -120 100 200 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=rfin dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=gate dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=ibias dir=in}
B 5 137.5 37.5 142.5 42.5 {name=src dir=inout}
B 5 137.5 -42.5 142.5 -37.5 {name=out dir=out}
B 5 -142.5 37.5 -137.5 42.5 {name=cg_hi dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=cg_lo dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=wake dir=in}
B 5 -142.5 157.5 -137.5 162.5 {name=enable dir=in}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 237.5 2.5 242.5 {name=vss dir=inout}
T {@name} -100 -145 0 0 0.2 0.2 {}
T {@symname} -100 205 0 0 0.2 0.2 {}
T {rfin} -95 -87 0 0 0.2 0.2 {}
T {gate} -95 -47 0 0 0.2 0.2 {}
T {ibias} -95 -7 0 0 0.2 0.2 {}
T {cg_hi} -95 33 0 0 0.2 0.2 {}
T {cg_lo} -95 73 0 0 0.2 0.2 {}
T {wake} -95 113 0 0 0.2 0.2 {}
T {enable} -95 153 0 0 0.2 0.2 {}
T {out} 95 -47 0 1 0.2 0.2 {}
T {src} 95 33 0 1 0.2 0.2 {}
T {vdd} 5 -115 0 0 0.2 0.2 {}
T {vss} 5 180 0 0 0.2 0.2 {}
