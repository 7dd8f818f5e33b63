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
cicada_macro.sym
Symbol of the whole on-chip LNA macro
----------------------------------------} -80 -230 0 0 0.2 0.2 {hide=instance}
L 4 -120 -80 -80 -80 {}
L 4 80 -80 120 -80 {}
L 4 -120 -20 -80 -20 {}
L 4 -120 0 -80 0 {}
L 4 -120 20 -80 20 {}
L 4 -120 40 -80 40 {}
L 4 -120 80 -80 80 {}
L 4 -40 120 -40 160 {}
L 4 0 -160 0 -120 {}
L 4 40 120 40 160 {}
B 4 -80 -120 80 120 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=RFIN dir=in}
B 5 117.5 -82.5 122.5 -77.5 {name=RFOUT dir=out}
B 5 -122.5 -22.5 -117.5 -17.5 {name=HG dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=MG dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=WU dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=EN dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=IBIAS dir=in}
B 5 -42.5 157.5 -37.5 162.5 {name=src dir=inout}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 37.5 157.5 42.5 162.5 {name=VSS dir=inout}
T {@name} -80 -145 0 0 0.2 0.2 {}
T {@symname} -80 125 0 0 0.2 0.2 {}
T {RFIN} -75 -87 0 0 0.2 0.2 {}
T {RFOUT} 75 -87 0 1 0.2 0.2 {}
T {HG} -75 -27 0 0 0.2 0.2 {}
T {MG} -75 -7 0 0 0.2 0.2 {}
T {WU} -75 13 0 0 0.2 0.2 {}
T {EN} -75 33 0 0 0.2 0.2 {}
T {IBIAS} -75 73 0 0 0.2 0.2 {}
T {src} -35 100 0 0 0.2 0.2 {}
T {VDD} 5 -115 0 0 0.2 0.2 {}
T {VSS} 45 100 0 0 0.2 0.2 {}
