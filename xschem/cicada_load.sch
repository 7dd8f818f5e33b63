v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -40 -720 2000 -720 {}
L 4 -40 -640 2000 -640 {}
L 4 -40 -550 220 -550 {}
L 4 300 -550 680 -550 {}
L 4 740 -550 1460 -550 {}
L 4 1540 -550 2000 -550 {}
T {cicada_load.sch} -30 -710 0 0 0.5 0.5 {}
T {Tank trim, Q-spoiler and mid-gain bar on RFOUT} -30 -675 0 0 0.3 0.3 {}
T {Ports} -40 -580 0 0 0.4 0.4 {}
T {Tank trim} 300 -580 0 0 0.4 0.4 {}
T {CTRIM} 420 -440 0 0 0.3 0.3 {}
T {9.4 um square, set on the extracted macro. Magic counts the
metal4-over-metal3 overlap between the plates (7.4 fF), which
the top plate shields, so the tank is set either side of
2.44 GHz at tt: 2.435 GHz with the overlap and 2.451 GHz
without it. The tank moves about 30 MHz down at ss_hot. The
top plate is on out, so the bottom plate's own capacitance
lands on trim_foot.} 420 -410 0 0 0.2 0.2 {}
T {RDAMP} 420 -270 0 0 0.3 0.3 {}
T {20 ohm in all, which damps RFOUT above the band and holds
mu at 1.42 in full bias and 1.13 in wake-up. The kit models the
body only, and the 2 x 117 poly contacts at 152 ohm add 2.6 ohm,
so the body is 17.4 ohm: L = 14.44 um at W = 40 um. It sits on
the vdd side of the trim so that its poly does not load out.} 420 -240 0 0 0.2 0.2 {}
T {Q-spoiler} 740 -580 0 0 0.4 0.4 {}
T {RSPOIL_WU} 840 -440 0 0 0.3 0.3 {}
T {About 4.9 kohm, the whole spoiler in wake-up. Less
costs wake-up gain at ss_hot, and with no bar mu
falls to 1.00.} 840 -410 0 0 0.2 0.2 {}
T {RSPOIL_FB1, RSPOIL_FB2} 1160 -440 0 0 0.3 0.3 {}
T {With MSPOIL on they bring the spoiler to the
full-bias 150 ohm, about 177 ohm at ss_hot with
the pfet's 65 ohm counted.} 1160 -410 0 0 0.2 0.2 {}
T {MSPOIL} 1160 -270 0 0 0.3 0.3 {}
T {60 um, spoil low turns it on. Its drain capacitance
stays on the tank in wake-up, so a wider switch costs
wake-up gain. A narrower one takes more of the RFOUT
swing, and at 40 um its resistance rising with the swing
made the high-gain cubic expand at ff_cold. nrd and nrs
are 0 as in the extracted layout, because the spoiler
was set with the channel's resistance alone.} 1160 -240 0 0 0.2 0.2 {}
T {Mid-gain bar} 1540 -580 0 0 0.4 0.4 {}
T {RMID_1, RMID_2} 1700 -440 0 0 0.3 0.3 {}
T {With MMID on they put about 110 ohm
beside the full-bias spoiler, for 5.8 dB
below high gain at tt and 5.6 dB at ss_hot
on the extracted macro.} 1700 -410 0 0 0.2 0.2 {}
T {MMID} 1700 -270 0 0 0.3 0.3 {}
T {80 um, mid_n low turns it on. Wider than
MSPOIL, because its resistance is a larger
part of this bar. Its drain capacitance stays
on the tank in every state, which the trim
takes back.} 1700 -240 0 0 0.2 0.2 {}
N 360 -430 360 -450 {lab=out}
N 360 -370 360 -350 {lab=trim_foot}
N 360 -280 360 -300 {lab=trim_foot}
N 360 -220 360 -200 {lab=vdd}
N 800 -430 800 -450 {lab=out}
N 800 -370 800 -350 {lab=vdd}
N 780 -400 760 -400 {lab=vss}
N 1000 -430 1000 -450 {lab=out}
N 1000 -370 1000 -350 {lab=spoiled}
N 980 -400 960 -400 {lab=vss}
N 1100 -430 1100 -450 {lab=out}
N 1100 -370 1100 -350 {lab=spoiled}
N 1080 -400 1060 -400 {lab=vss}
N 1120 -280 1120 -300 {lab=vdd}
N 1080 -250 1060 -250 {lab=spoil}
N 1120 -220 1120 -200 {lab=spoiled}
N 1120 -250 1140 -250 {lab=vdd}
N 1560 -430 1560 -450 {lab=out}
N 1560 -370 1560 -350 {lab=mid_bar}
N 1540 -400 1520 -400 {lab=vss}
N 1640 -430 1640 -450 {lab=out}
N 1640 -370 1640 -350 {lab=mid_bar}
N 1620 -400 1600 -400 {lab=vss}
N 1660 -280 1660 -300 {lab=vdd}
N 1620 -250 1600 -250 {lab=mid_n}
N 1660 -220 1660 -200 {lab=mid_bar}
N 1660 -250 1680 -250 {lab=vdd}
C {devices/iopin.sym} 100 -500 0 0 {name=p1 lab=out}
C {devices/ipin.sym} 100 -460 0 0 {name=p2 lab=spoil}
C {devices/ipin.sym} 100 -440 0 0 {name=p5 lab=mid_n}
C {devices/iopin.sym} 100 -420 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 100 -380 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -400 0 0 {name=CTRIM model=cap_mim_m3_1 W=9.4 L=9.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -450 0 1 {name=l1 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 360 -350 0 1 {name=l2 sig_type=std_logic lab=trim_foot}
C {sky130_fd_pr/res_generic_po.sym} 360 -250 0 0 {name=RDAMP
W=40
L=14.44
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 -300 0 1 {name=l3 sig_type=std_logic lab=trim_foot}
C {devices/lab_pin.sym} 360 -200 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 800 -400 0 0 {name=RSPOIL_WU
W=1.41
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -450 0 1 {name=l5 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 800 -350 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 -400 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 -400 0 0 {name=RSPOIL_FB1
W=5.73
L=2.33
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -450 0 1 {name=l8 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1000 -350 0 1 {name=l9 sig_type=std_logic lab=spoiled}
C {devices/lab_pin.sym} 960 -400 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 -400 0 0 {name=RSPOIL_FB2
W=5.73
L=2.33
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 -450 0 1 {name=l11 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1100 -350 0 1 {name=l12 sig_type=std_logic lab=spoiled}
C {devices/lab_pin.sym} 1060 -400 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -250 0 0 {name=MSPOIL
L=0.15
W=60
nf=30
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 -250 0 0 {name=l15 sig_type=std_logic lab=spoil}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l16 sig_type=std_logic lab=spoiled}
C {devices/lab_pin.sym} 1140 -250 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1560 -400 0 0 {name=RMID_1
W=5.73
L=1.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 -450 0 1 {name=l18 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1560 -350 0 1 {name=l19 sig_type=std_logic lab=mid_bar}
C {devices/lab_pin.sym} 1520 -400 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1640 -400 0 0 {name=RMID_2
W=5.73
L=1.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1640 -450 0 1 {name=l21 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1640 -350 0 1 {name=l22 sig_type=std_logic lab=mid_bar}
C {devices/lab_pin.sym} 1600 -400 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -250 0 0 {name=MMID
L=0.15
W=80
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 -300 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1600 -250 0 0 {name=l25 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} 1660 -200 0 1 {name=l26 sig_type=std_logic lab=mid_bar}
C {devices/lab_pin.sym} 1680 -250 0 1 {name=l27 sig_type=std_logic lab=vdd}
