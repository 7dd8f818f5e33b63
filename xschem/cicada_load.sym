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
cicada_load.sym
Symbol of the tank trim, Q-spoiler and mid-gain bar
----------------------------------------} -80 -170 0 0 0.2 0.2 {hide=instance}
L 4 -120 -20 -80 -20 {}
L 4 -120 20 -80 20 {}
L 4 -120 40 -80 40 {}
L 4 0 -100 0 -60 {}
L 4 0 60 0 100 {}
B 4 -80 -60 80 60 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=out dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=spoil dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=mid_n dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@name} -80 -85 0 0 0.2 0.2 {}
T {@symname} -80 65 0 0 0.2 0.2 {}
T {out} -75 -27 0 0 0.2 0.2 {}
T {spoil} -75 13 0 0 0.2 0.2 {}
T {mid_n} -75 33 0 0 0.2 0.2 {}
T {vdd} 5 -55 0 0 0.2 0.2 {}
T {vss} 5 40 0 0 0.2 0.2 {}
