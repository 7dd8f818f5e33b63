v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -40 -720 820 -720 {}
L 4 -40 -640 820 -640 {}
L 4 -40 -550 220 -550 {}
L 4 300 -550 820 -550 {}
T {bias_iso.sch} -30 -710 0 0 0.5 0.5 {}
T {Bias isolation resistor between the mirror and M1's gate} -30 -675 0 0 0.3 0.3 {}
T {Ports} -40 -580 0 0 0.4 0.4 {}
T {Isolation} 300 -580 0 0 0.4 0.4 {}
T {RISO} 420 -440 0 0 0.3 0.3 {}
T {About 10 kohm. Its noise current is small against
the gate node, and at 1 kohm (L = 2) the receiver
NF at ss_hot rose from 3.70 to 4.39 dB.} 420 -410 0 0 0.2 0.2 {}
N 360 -430 360 -450 {lab=ibias}
N 360 -370 360 -350 {lab=gate}
N 340 -400 320 -400 {lab=vss}
C {devices/ipin.sym} 100 -500 0 0 {name=p1 lab=ibias}
C {devices/iopin.sym} 100 -460 0 0 {name=p2 lab=gate}
C {devices/iopin.sym} 100 -420 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 -400 0 0 {name=RISO
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 -450 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 360 -350 0 1 {name=l2 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l3 sig_type=std_logic lab=vss}
