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
Test symbol of cicada_macro for views/pins.py, cut short inside the record of its pin src
----------------------------------------} -80 -230 0 0 0.2 0.2 {hide=instance}
B 4 -80 -120 80 120 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=RFIN dir=in}
B 5 -122.5 -72.5 -117.5 -67.5 {name=RFOUT dir=out}
B 5 -122.5 -52.5 -117.5 -47.5 {name=HG dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=MG dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=WU dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=EN dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=IBIAS dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=sr
