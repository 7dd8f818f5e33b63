v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -40 -720 1560 -720 {}
L 4 -40 -640 1560 -640 {}
L 4 -40 -550 220 -550 {}
L 4 300 -550 1560 -550 {}
T {bias_iso.sch} -30 -710 0 0 0.5 0.5 {}
T {Bias isolation, cut and clamp of M1's gate} -30 -675 0 0 0.3 0.3 {}
T {Ports} -40 -580 0 0 0.4 0.4 {}
T {Isolation} 300 -580 0 0 0.4 0.4 {}
T {RISO} 420 -480 0 0 0.3 0.3 {}
T {About 10 kohm. Its noise current is small against
the gate node, and at 1 kohm (L = 2) the receiver
NF at ss_hot rose from 3.70 to 4.39 dB. It runs
from x to the gate, so the pass switch sits on the
RF-quiet side and never rectifies the gate's swing.} 420 -450 0 0 0.2 0.2 {}
T {MCAP} 420 -240 0 0 0.3 0.3 {}
T {About 0.26 pF at 0.8 V. With RISO it holds x to
2.0 % of the gate's swing at 2.44 GHz (ss_cold, both
gain modes), so MPASS sees no RF. x sits near 0.8 V
with EN high, so the channel is inverted. L = 1 in
three fingers keeps the channel's resistance small
against the reactance and fits the leaf's width.} 420 -210 0 0 0.2 0.2 {}
T {MPASS} 1000 -480 0 0 0.3 0.3 {}
T {lvt, 2 um. It joins the mirror's diode node to x
and carries no DC current. It sees no RF, so its
size sets only the turn-on, with RISO (235 ns at tt,
572 ns at ss_cold), and its leakage in power-down,
when the diode node runs towards VDD and x sits at
vss through RISO.} 1000 -450 0 0 0.2 0.2 {}
T {MCLAMP} 1000 -240 0 0 0.3 0.3 {}
T {Holds M1's gate at vss in power-down, while the
diode node sits near VDD. Minimum width, because
its drain is on the RF gate.} 1000 -210 0 0 0.2 0.2 {}
N 360 -430 360 -450 {lab=x}
N 360 -370 360 -350 {lab=gate}
N 340 -400 320 -400 {lab=vss}
N 360 -190 360 -210 {lab=vss}
N 320 -160 300 -160 {lab=x}
N 360 -130 360 -110 {lab=vss}
N 360 -160 400 -160 {lab=vss}
N 900 -430 900 -450 {lab=ibias}
N 860 -400 840 -400 {lab=enable}
N 900 -370 900 -350 {lab=x}
N 900 -400 960 -400 {lab=vss}
N 900 -190 900 -210 {lab=gate}
N 860 -160 840 -160 {lab=disable}
N 900 -130 900 -110 {lab=vss}
N 900 -160 960 -160 {lab=vss}
C {devices/ipin.sym} 100 -500 0 0 {name=p1 lab=ibias}
C {devices/iopin.sym} 100 -460 0 0 {name=p2 lab=gate}
C {devices/ipin.sym} 100 -420 0 0 {name=p4 lab=enable}
C {devices/ipin.sym} 100 -380 0 0 {name=p5 lab=disable}
C {devices/iopin.sym} 100 -340 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 -400 0 0 {name=RISO
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 -450 0 1 {name=l1 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 360 -350 0 1 {name=l2 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 -160 0 0 {name=MCAP
L=1
W=37.5
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -210 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 -160 0 0 {name=l13 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 360 -110 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -160 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 -400 0 0 {name=MPASS
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -450 0 1 {name=l4 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 840 -400 0 0 {name=l5 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 900 -350 0 1 {name=l6 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 960 -400 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 -160 0 0 {name=MCLAMP
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -210 0 1 {name=l8 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 840 -160 0 0 {name=l9 sig_type=std_logic lab=disable}
C {devices/lab_pin.sym} 900 -110 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 960 -160 0 1 {name=l11 sig_type=std_logic lab=vss}
