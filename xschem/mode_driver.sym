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
Symbol of the mode driver
----------------------------------------} -80 -210 0 0 0.2 0.2 {hide=instance}
L 4 -120 0 -80 0 {}
L 4 80 -20 120 -20 {}
L 4 80 20 120 20 {}
L 4 0 -100 0 -60 {}
L 4 0 180 0 220 {}
L 4 -120 40 -80 40 {}
L 4 80 60 120 60 {}
L 4 -120 80 -80 80 {}
L 4 80 100 120 100 {}
L 4 80 140 120 140 {}
L 4 80 -60 120 -60 {}
L 4 -120 120 -80 120 {}
L 4 80 160 120 160 {}
B 4 -80 -60 80 180 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=hg dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=cg_hi dir=out}
B 5 117.5 17.5 122.5 22.5 {name=cg_lo dir=out}
B 5 -122.5 117.5 -117.5 122.5 {name=mg dir=in}
B 5 117.5 157.5 122.5 162.5 {name=mid_n dir=out}
B 5 -122.5 37.5 -117.5 42.5 {name=wu dir=in}
B 5 117.5 57.5 122.5 62.5 {name=wake dir=out}
B 5 117.5 -62.5 122.5 -57.5 {name=spoil dir=out}
B 5 -122.5 77.5 -117.5 82.5 {name=en dir=in}
B 5 117.5 97.5 122.5 102.5 {name=enable dir=out}
B 5 117.5 137.5 122.5 142.5 {name=disable dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 217.5 2.5 222.5 {name=vss dir=inout}
T {@name} -80 -85 0 0 0.2 0.2 {}
T {@symname} -80 185 0 0 0.2 0.2 {}
T {hg} -75 -7 0 0 0.2 0.2 {}
T {cg_hi} 75 -27 0 1 0.2 0.2 {}
T {cg_lo} 75 13 0 1 0.2 0.2 {}
T {wu} -75 33 0 0 0.2 0.2 {}
T {wake} 75 53 0 1 0.2 0.2 {}
T {spoil} 75 -67 0 1 0.2 0.2 {}
T {vdd} 5 -55 0 0 0.2 0.2 {}
T {en} -75 73 0 0 0.2 0.2 {}
T {enable} 75 93 0 1 0.2 0.2 {}
T {disable} 75 133 0 1 0.2 0.2 {}
T {mg} -75 113 0 0 0.2 0.2 {}
T {mid_n} 75 153 0 1 0.2 0.2 {}
T {vss} 5 160 0 0 0.2 0.2 {}
