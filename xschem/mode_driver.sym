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
mode_driver.sym
Symbol of the cascode-gate drivers
----------------------------------------} -80 -210 0 0 0.2 0.2 {hide=instance}
L 4 -120 0 -80 0 {}
L 4 80 -20 120 -20 {}
L 4 80 20 120 20 {}
L 4 0 -100 0 -60 {}
L 4 0 60 0 100 {}
B 4 -80 -60 80 60 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=hg dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=cg_hi dir=out}
B 5 117.5 17.5 122.5 22.5 {name=cg_lo dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@name} -80 -85 0 0 0.2 0.2 {}
T {@symname} -80 65 0 0 0.2 0.2 {}
T {hg} -75 -7 0 0 0.2 0.2 {}
T {cg_hi} 75 -27 0 1 0.2 0.2 {}
T {cg_lo} 75 13 0 1 0.2 0.2 {}
T {vdd} 5 -55 0 0 0.2 0.2 {}
T {vss} 5 40 0 0 0.2 0.2 {}
