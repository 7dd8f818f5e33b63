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
bias_iso.sym
Symbol of the bias isolation and gate clamp
----------------------------------------} -80 -170 0 0 0.2 0.2 {hide=instance}
L 4 -120 -20 -80 -20 {}
L 4 80 -20 120 -20 {}
L 4 0 100 0 140 {}
L 4 -120 20 -80 20 {}
L 4 -120 60 -80 60 {}
B 4 -80 -60 80 100 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=ibias dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=gate dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=enable dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=disable dir=in}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {@name} -80 -85 0 0 0.2 0.2 {}
T {@symname} -80 105 0 0 0.2 0.2 {}
T {ibias} -75 -27 0 0 0.2 0.2 {}
T {gate} 75 -27 0 1 0.2 0.2 {}
T {enable} -75 13 0 0 0.2 0.2 {}
T {disable} -75 53 0 0 0.2 0.2 {}
T {vss} 5 80 0 0 0.2 0.2 {}
