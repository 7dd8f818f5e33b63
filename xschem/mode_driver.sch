v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -40 -720 1140 -720 {}
L 4 -40 -640 1140 -640 {}
L 4 -40 -550 220 -550 {}
L 4 300 -550 1140 -550 {}
T {mode_driver.sch} -30 -710 0 0 0.5 0.5 {}
T {Cascode-gate, mid-bar, wake-up and power-down drivers} -30 -675 0 0 0.3 0.3 {}
T {First typed out by a short Python script, now retired. Edit this schematic directly.} -30 -630 0 0 0.25 0.25 {}
T {Ports} -40 -580 0 0 0.4 0.4 {}
T {Cascode-gate drivers} 300 -580 0 0 0.4 0.4 {}
T {INV0} 340 -520 0 0 0.3 0.3 {}
T {2:1 to the nfet} 340 -490 0 0 0.25 0.25 {}
T {small input stage, one cell-sized load on hg} 340 -90 0 0 0.25 0.25 {}
T {INV_HI} 640 -520 0 0 0.3 0.3 {}
T {3:1 to the nfet, high-Vt pfet} 640 -490 0 0 0.25 0.25 {}
T {drives the 2.5 pF cg_hi bypass within about 1 ns
high Vt: 0.3 nA off at ff 85 C, not 0.76 uA
24 um holds the ss_cold rise within cg_edge} 640 -90 0 0 0.25 0.25 {}
T {INV_LO} 940 -520 0 0 0.3 0.3 {}
T {3:1 to the nfet, high-Vt pfet} 940 -490 0 0 0.25 0.25 {}
T {drives the 2.5 pF cg_lo bypass within about 1 ns
high Vt and 24 um as INV_HI} 940 -90 0 0 0.25 0.25 {}
L 4 -40 50 1140 50 {}
T {Wake-up drivers} 300 20 0 0 0.4 0.4 {}
T {INV_W0} 340 80 0 0 0.3 0.3 {}
T {input stage, one cell-sized load on wu} 340 410 0 0 0.25 0.25 {}
T {INV_WAKE} 640 80 0 0 0.3 0.3 {}
T {gate of the mirror switch in the core} 640 410 0 0 0.25 0.25 {}
T {INV_SPOIL} 940 80 0 0 0.3 0.3 {}
T {gate of the spoiler switch, high raises the spoiler
high-Vt pfet, 6 um for the edge of the former 4 um one} 940 410 0 0 0.25 0.25 {}
N 440 -410 440 -430 {lab=vdd}
N 440 -380 500 -380 {lab=vdd}
N 440 -150 440 -130 {lab=vss}
N 440 -180 500 -180 {lab=vss}
N 400 -380 380 -380 {lab=hg}
N 380 -380 380 -280 {lab=hg}
N 380 -280 380 -180 {lab=hg}
N 380 -180 400 -180 {lab=hg}
N 340 -280 380 -280 {lab=hg}
N 440 -350 440 -280 {lab=hg_n}
N 440 -280 440 -210 {lab=hg_n}
N 440 -280 500 -280 {lab=hg_n}
N 740 -410 740 -430 {lab=vdd}
N 740 -380 800 -380 {lab=vdd}
N 740 -150 740 -130 {lab=vss}
N 740 -180 800 -180 {lab=vss}
N 700 -380 680 -380 {lab=gain_hi_n}
N 680 -380 680 -280 {lab=gain_hi_n}
N 680 -280 680 -180 {lab=gain_hi_n}
N 680 -180 700 -180 {lab=gain_hi_n}
N 640 -280 680 -280 {lab=gain_hi_n}
N 740 -350 740 -280 {lab=cg_hi}
N 740 -280 740 -210 {lab=cg_hi}
N 740 -280 800 -280 {lab=cg_hi}
N 1040 -410 1040 -430 {lab=vdd}
N 1040 -380 1100 -380 {lab=vdd}
N 1040 -150 1040 -130 {lab=vss}
N 1040 -180 1100 -180 {lab=vss}
N 1000 -380 980 -380 {lab=gain_hi}
N 980 -380 980 -280 {lab=gain_hi}
N 980 -280 980 -180 {lab=gain_hi}
N 980 -180 1000 -180 {lab=gain_hi}
N 940 -280 980 -280 {lab=gain_hi}
N 1040 -350 1040 -280 {lab=cg_lo}
N 1040 -280 1040 -210 {lab=cg_lo}
N 1040 -280 1100 -280 {lab=cg_lo}
C {devices/ipin.sym} 100 -500 0 0 {name=p1 lab=hg}
C {devices/opin.sym} 100 -460 0 0 {name=p2 lab=cg_hi}
C {devices/opin.sym} 100 -420 0 0 {name=p3 lab=cg_lo}
C {devices/ipin.sym} 100 -300 0 0 {name=p6 lab=wu}
C {devices/opin.sym} 100 -260 0 0 {name=p7 lab=wake}
C {devices/opin.sym} 100 -220 0 0 {name=p8 lab=spoil}
C {devices/ipin.sym} 100 -180 0 0 {name=p9 lab=en}
C {devices/opin.sym} 100 -140 0 0 {name=p10 lab=enable}
C {devices/opin.sym} 100 -100 0 0 {name=p11 lab=disable}
C {devices/ipin.sym} 100 -60 0 0 {name=p12 lab=mg}
C {devices/opin.sym} 100 -20 0 0 {name=p13 lab=mid_n}
C {devices/iopin.sym} 100 -380 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 100 -340 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 -380 0 0 {name=MP0
L=0.15
W=1.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -430 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -380 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 -180 0 0 {name=MN0
L=0.15
W=0.65
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -130 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 -180 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 -280 0 0 {name=l5 sig_type=std_logic lab=hg}
C {devices/lab_pin.sym} 500 -280 0 1 {name=l6 sig_type=std_logic lab=hg_n}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 -380 0 0 {name=MP_HI
L=0.15
W=24
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -430 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 -380 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 -180 0 0 {name=MN_HI
L=0.15
W=8
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -130 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 -180 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -280 0 0 {name=l11 sig_type=std_logic lab=gain_hi_n}
C {devices/lab_pin.sym} 800 -280 0 1 {name=l12 sig_type=std_logic lab=cg_hi}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1020 -380 0 0 {name=MP_LO
L=0.15
W=24
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 -430 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 -380 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -180 0 0 {name=MN_LO
L=0.15
W=8
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 -130 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 -180 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 -280 0 0 {name=l17 sig_type=std_logic lab=gain_hi}
C {devices/lab_pin.sym} 1100 -280 0 1 {name=l18 sig_type=std_logic lab=cg_lo}
N 440 90 440 70 {lab=vdd}
N 440 120 500 120 {lab=vdd}
N 440 350 440 370 {lab=vss}
N 440 320 500 320 {lab=vss}
N 400 120 380 120 {lab=wu}
N 380 120 380 220 {lab=wu}
N 380 220 380 320 {lab=wu}
N 380 320 400 320 {lab=wu}
N 340 220 380 220 {lab=wu}
N 440 150 440 220 {lab=wu_n}
N 440 220 440 290 {lab=wu_n}
N 440 220 500 220 {lab=wu_n}
C {sky130_fd_pr/pfet_01v8.sym} 420 120 0 0 {name=MP_W0
L=0.15
W=1.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 420 320 0 0 {name=MN_W0
L=0.15
W=0.65
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 70 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 120 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 370 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 320 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 220 0 0 {name=l23 sig_type=std_logic lab=wu}
C {devices/lab_pin.sym} 500 220 0 1 {name=l24 sig_type=std_logic lab=wu_n}
N 740 90 740 70 {lab=vdd}
N 740 120 800 120 {lab=vdd}
N 740 350 740 370 {lab=vss}
N 740 320 800 320 {lab=vss}
N 700 120 680 120 {lab=wu_n}
N 680 120 680 220 {lab=wu_n}
N 680 220 680 320 {lab=wu_n}
N 680 320 700 320 {lab=wu_n}
N 640 220 680 220 {lab=wu_n}
N 740 150 740 220 {lab=wake}
N 740 220 740 290 {lab=wake}
N 740 220 800 220 {lab=wake}
C {sky130_fd_pr/pfet_01v8.sym} 720 120 0 0 {name=MP_WAKE
L=0.15
W=1.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 720 320 0 0 {name=MN_WAKE
L=0.15
W=0.65
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 70 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 120 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 370 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 320 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 220 0 0 {name=l29 sig_type=std_logic lab=wu_n}
C {devices/lab_pin.sym} 800 220 0 1 {name=l30 sig_type=std_logic lab=wake}
N 1040 90 1040 70 {lab=vdd}
N 1040 120 1100 120 {lab=vdd}
N 1040 350 1040 370 {lab=vss}
N 1040 320 1100 320 {lab=vss}
N 1000 120 980 120 {lab=spoil_n}
N 980 120 980 220 {lab=spoil_n}
N 980 220 980 320 {lab=spoil_n}
N 980 320 1000 320 {lab=spoil_n}
N 940 220 980 220 {lab=spoil_n}
N 1040 150 1040 220 {lab=spoil}
N 1040 220 1040 290 {lab=spoil}
N 1040 220 1100 220 {lab=spoil}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1020 120 0 0 {name=MP_SPOIL
L=0.15
W=6
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1020 320 0 0 {name=MN_SPOIL
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 70 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 120 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 370 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 320 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 220 0 0 {name=l35 sig_type=std_logic lab=spoil_n}
C {devices/lab_pin.sym} 1100 220 0 1 {name=l36 sig_type=std_logic lab=spoil}
L 4 -40 470 1140 470 {}
T {Spoiler sequencing} 300 440 0 0 0.4 0.4 {}
T {The spoiler is raised about 230 ns after WU rises at tt, once M1 has settled
near its wake-up current, and restored at once when WU falls.} 300 490 0 0 0.25 0.25 {}
T {RW, CW} 40 540 0 0 0.3 0.3 {}
T {about 120 kohm and 2.65 pF} 40 840 0 0 0.25 0.25 {}
T {INV_DELAY} 340 540 0 0 0.3 0.3 {}
T {small, its input ramps slowly} 340 840 0 0 0.25 0.25 {}
T {NAND_SPOIL} 640 540 0 0 0.3 0.3 {}
T {wu and the delayed wu} 640 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 730 0 0 {name=CW model=cap_mim_m3_1 W=18 L=18 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 220 700 0 1 {name=l104 sig_type=std_logic lab=wu_slow}
C {devices/lab_pin.sym} 220 760 0 1 {name=l105 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 620 0 0 {name=MP_DLY
L=0.15
W=1.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 590 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 620 0 0 {name=l107 sig_type=std_logic lab=wu_slow}
C {devices/lab_pin.sym} 440 650 0 1 {name=l108 sig_type=std_logic lab=wu_late}
C {devices/lab_pin.sym} 440 620 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 760 0 0 {name=MN_DLY
L=0.15
W=0.65
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 730 0 1 {name=l110 sig_type=std_logic lab=wu_late}
C {devices/lab_pin.sym} 400 760 0 0 {name=l111 sig_type=std_logic lab=wu_slow}
C {devices/lab_pin.sym} 440 790 0 1 {name=l112 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 760 0 1 {name=l113 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 620 0 0 {name=MP_NA
L=0.15
W=1.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 590 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 620 0 0 {name=l115 sig_type=std_logic lab=wu}
C {devices/lab_pin.sym} 740 650 0 1 {name=l116 sig_type=std_logic lab=spoil_n}
C {devices/lab_pin.sym} 740 620 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 620 0 0 {name=MP_NB
L=0.15
W=1.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 590 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 620 0 0 {name=l119 sig_type=std_logic lab=wu_late}
C {devices/lab_pin.sym} 920 650 0 1 {name=l120 sig_type=std_logic lab=spoil_n}
C {devices/lab_pin.sym} 920 620 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 720 0 0 {name=MN_NA
L=0.15
W=1.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 690 0 1 {name=l122 sig_type=std_logic lab=spoil_n}
C {devices/lab_pin.sym} 700 720 0 0 {name=l123 sig_type=std_logic lab=wu}
C {devices/lab_pin.sym} 740 750 0 1 {name=l124 sig_type=std_logic lab=nand_mid}
C {devices/lab_pin.sym} 740 720 0 1 {name=l125 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 820 0 0 {name=MN_NB
L=0.15
W=1.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 790 0 1 {name=l126 sig_type=std_logic lab=nand_mid}
C {devices/lab_pin.sym} 700 820 0 0 {name=l127 sig_type=std_logic lab=wu_late}
C {devices/lab_pin.sym} 740 850 0 1 {name=l128 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 820 0 1 {name=l129 sig_type=std_logic lab=vss}
L 4 -40 880 1140 880 {}
T {Delay resistor} 300 890 0 0 0.4 0.4 {}
T {RW1 to RW13: the kit's 0.35 um resistor in 13 segments of 8.34 um in series, drawn side by side.} 40 930 0 0 0.25 0.25 {}
T {With the heads of the extra segments they hold the resistance of one 120 um bar.} 40 955 0 0 0.25 0.25 {}
T {CW: four 18 um units hold the area of one 36 um plate, since the kit's unit stops at 30 um.} 40 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 60 1070 0 0 {name=RW1
L=8.34
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 1040 0 1 {name=l200 sig_type=std_logic lab=wu_n}
C {devices/lab_pin.sym} 60 1100 0 1 {name=l201 sig_type=std_logic lab=rw1}
C {devices/lab_pin.sym} 40 1070 0 0 {name=l202 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 140 1070 0 0 {name=RW2
L=8.34
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 140 1040 0 1 {name=l203 sig_type=std_logic lab=rw1}
C {devices/lab_pin.sym} 140 1100 0 1 {name=l204 sig_type=std_logic lab=rw2}
C {devices/lab_pin.sym} 120 1070 0 0 {name=l205 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 220 1070 0 0 {name=RW3
L=8.34
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 220 1040 0 1 {name=l206 sig_type=std_logic lab=rw2}
C {devices/lab_pin.sym} 220 1100 0 1 {name=l207 sig_type=std_logic lab=rw3}
C {devices/lab_pin.sym} 200 1070 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1070 0 0 {name=RW4
L=8.34
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 1040 0 1 {name=l209 sig_type=std_logic lab=rw3}
C {devices/lab_pin.sym} 300 1100 0 1 {name=l210 sig_type=std_logic lab=rw4}
C {devices/lab_pin.sym} 280 1070 0 0 {name=l211 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 380 1070 0 0 {name=RW5
L=8.34
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 380 1040 0 1 {name=l212 sig_type=std_logic lab=rw4}
C {devices/lab_pin.sym} 380 1100 0 1 {name=l213 sig_type=std_logic lab=rw5}
C {devices/lab_pin.sym} 360 1070 0 0 {name=l214 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 1070 0 0 {name=RW6
L=8.34
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 460 1040 0 1 {name=l215 sig_type=std_logic lab=rw5}
C {devices/lab_pin.sym} 460 1100 0 1 {name=l216 sig_type=std_logic lab=rw6}
C {devices/lab_pin.sym} 440 1070 0 0 {name=l217 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 540 1070 0 0 {name=RW7
L=8.34
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 540 1040 0 1 {name=l218 sig_type=std_logic lab=rw6}
C {devices/lab_pin.sym} 540 1100 0 1 {name=l219 sig_type=std_logic lab=rw7}
C {devices/lab_pin.sym} 520 1070 0 0 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 1070 0 0 {name=RW8
L=8.34
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 1040 0 1 {name=l221 sig_type=std_logic lab=rw7}
C {devices/lab_pin.sym} 620 1100 0 1 {name=l222 sig_type=std_logic lab=rw8}
C {devices/lab_pin.sym} 600 1070 0 0 {name=l223 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 1070 0 0 {name=RW9
L=8.34
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 1040 0 1 {name=l224 sig_type=std_logic lab=rw8}
C {devices/lab_pin.sym} 700 1100 0 1 {name=l225 sig_type=std_logic lab=rw9}
C {devices/lab_pin.sym} 680 1070 0 0 {name=l226 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 1070 0 0 {name=RW10
L=8.34
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 780 1040 0 1 {name=l227 sig_type=std_logic lab=rw9}
C {devices/lab_pin.sym} 780 1100 0 1 {name=l228 sig_type=std_logic lab=rw10}
C {devices/lab_pin.sym} 760 1070 0 0 {name=l229 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 860 1070 0 0 {name=RW11
L=8.34
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 860 1040 0 1 {name=l230 sig_type=std_logic lab=rw10}
C {devices/lab_pin.sym} 860 1100 0 1 {name=l231 sig_type=std_logic lab=rw11}
C {devices/lab_pin.sym} 840 1070 0 0 {name=l232 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 1070 0 0 {name=RW12
L=8.34
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 940 1040 0 1 {name=l233 sig_type=std_logic lab=rw11}
C {devices/lab_pin.sym} 940 1100 0 1 {name=l234 sig_type=std_logic lab=rw12}
C {devices/lab_pin.sym} 920 1070 0 0 {name=l235 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1020 1070 0 0 {name=RW13
L=8.34
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1020 1040 0 1 {name=l236 sig_type=std_logic lab=rw12}
C {devices/lab_pin.sym} 1020 1100 0 1 {name=l237 sig_type=std_logic lab=wu_slow}
C {devices/lab_pin.sym} 1000 1070 0 0 {name=l238 sig_type=std_logic lab=vss}
L 4 -40 1180 1140 1180 {}
T {Power-down drivers} 300 1150 0 0 0.4 0.4 {}
T {INV_EN0} 340 1210 0 0 0.3 0.3 {}
T {input stage, one cell-sized load on en
every pfet of this section is high-Vt} 340 1540 0 0 0.25 0.25 {}
T {INV_ENABLE} 640 1210 0 0 0.3 0.3 {}
T {2:1 to the nfet. Drives the core's 80 um
mirror switch and the bias pass switch,
about 0.2 pF, in about 2 ns at ss_cold} 640 1540 0 0 0.25 0.25 {}
T {INV_DISABLE} 940 1210 0 0 0.3 0.3 {}
T {gate of the 1 um clamp on M1's gate. Fed from enable,
so the clamp closes after the pass switch opens} 940 1540 0 0 0.25 0.25 {}
N 440 1220 440 1200 {lab=vdd}
N 440 1250 500 1250 {lab=vdd}
N 440 1480 440 1500 {lab=vss}
N 440 1450 500 1450 {lab=vss}
N 400 1250 380 1250 {lab=en}
N 380 1250 380 1350 {lab=en}
N 380 1350 380 1450 {lab=en}
N 380 1450 400 1450 {lab=en}
N 340 1350 380 1350 {lab=en}
N 440 1280 440 1350 {lab=en_n}
N 440 1350 440 1420 {lab=en_n}
N 440 1350 500 1350 {lab=en_n}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 420 1250 0 0 {name=MP_EN0
L=0.15
W=1.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 420 1450 0 0 {name=MN_EN0
L=0.15
W=0.65
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 1200 0 1 {name=l301 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 1250 0 1 {name=l302 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 1500 0 1 {name=l303 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 1450 0 1 {name=l304 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 1350 0 0 {name=l305 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 500 1350 0 1 {name=l306 sig_type=std_logic lab=en_n}
N 740 1220 740 1200 {lab=vdd}
N 740 1250 800 1250 {lab=vdd}
N 740 1480 740 1500 {lab=vss}
N 740 1450 800 1450 {lab=vss}
N 700 1250 680 1250 {lab=en_n}
N 680 1250 680 1350 {lab=en_n}
N 680 1350 680 1450 {lab=en_n}
N 680 1450 700 1450 {lab=en_n}
N 640 1350 680 1350 {lab=en_n}
N 740 1280 740 1350 {lab=enable}
N 740 1350 740 1420 {lab=enable}
N 740 1350 800 1350 {lab=enable}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 1250 0 0 {name=MP_ENABLE
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 720 1450 0 0 {name=MN_ENABLE
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1200 0 1 {name=l307 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 1250 0 1 {name=l308 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 1500 0 1 {name=l309 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 1450 0 1 {name=l310 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 1350 0 0 {name=l311 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 800 1350 0 1 {name=l312 sig_type=std_logic lab=enable}
N 1040 1220 1040 1200 {lab=vdd}
N 1040 1250 1100 1250 {lab=vdd}
N 1040 1480 1040 1500 {lab=vss}
N 1040 1450 1100 1450 {lab=vss}
N 1000 1250 980 1250 {lab=enable}
N 980 1250 980 1350 {lab=enable}
N 980 1350 980 1450 {lab=enable}
N 980 1450 1000 1450 {lab=enable}
N 940 1350 980 1350 {lab=enable}
N 1040 1280 1040 1350 {lab=disable}
N 1040 1350 1040 1420 {lab=disable}
N 1040 1350 1100 1350 {lab=disable}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1020 1250 0 0 {name=MP_DISABLE
L=0.15
W=1.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1450 0 0 {name=MN_DISABLE
L=0.15
W=0.65
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 1200 0 1 {name=l313 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 1250 0 1 {name=l314 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 1500 0 1 {name=l315 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 1450 0 1 {name=l316 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 1350 0 0 {name=l317 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 1100 1350 0 1 {name=l318 sig_type=std_logic lab=disable}
L 4 -40 1600 1140 1600 {}
T {Gain logic} 300 1570 0 0 0.4 0.4 {}
T {NAND_MG} 40 1630 0 0 0.3 0.3 {}
T {1.3 um each, high-Vt pfets} 40 1655 0 0 0.25 0.25 {}
T {mg and wu_n, one cell-sized load on mg} 40 1960 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 120 1700 0 0 {name=MP_MGA
L=0.15
W=1.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 140 1670 0 1 {name=l401 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 1700 0 0 {name=l402 sig_type=std_logic lab=mg}
C {devices/lab_pin.sym} 140 1730 0 1 {name=l403 sig_type=std_logic lab=mg_on_n}
C {devices/lab_pin.sym} 140 1700 0 1 {name=l404 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 1700 0 0 {name=MP_MGB
L=0.15
W=1.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 1670 0 1 {name=l405 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 1700 0 0 {name=l406 sig_type=std_logic lab=wu_n}
C {devices/lab_pin.sym} 280 1730 0 1 {name=l407 sig_type=std_logic lab=mg_on_n}
C {devices/lab_pin.sym} 280 1700 0 1 {name=l408 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 120 1800 0 0 {name=MN_MGA
L=0.15
W=1.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 140 1770 0 1 {name=l409 sig_type=std_logic lab=mg_on_n}
C {devices/lab_pin.sym} 100 1800 0 0 {name=l410 sig_type=std_logic lab=mg}
C {devices/lab_pin.sym} 140 1830 0 1 {name=l411 sig_type=std_logic lab=mg_stack}
C {devices/lab_pin.sym} 140 1800 0 1 {name=l412 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 1900 0 0 {name=MN_MGB
L=0.15
W=1.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 140 1870 0 1 {name=l413 sig_type=std_logic lab=mg_stack}
C {devices/lab_pin.sym} 100 1900 0 0 {name=l414 sig_type=std_logic lab=wu_n}
C {devices/lab_pin.sym} 140 1930 0 1 {name=l415 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 1900 0 1 {name=l416 sig_type=std_logic lab=vss}
T {INV_MGON} 340 1630 0 0 0.3 0.3 {}
T {2:1 to the nfet, high-Vt pfet} 340 1655 0 0 0.25 0.25 {}
T {mg_on for the mid-bar gate} 340 1960 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 420 1700 0 0 {name=MP_MGON
L=0.15
W=1.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 440 1670 0 1 {name=l417 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 1700 0 0 {name=l418 sig_type=std_logic lab=mg_on_n}
C {devices/lab_pin.sym} 440 1730 0 1 {name=l419 sig_type=std_logic lab=mg_on}
C {devices/lab_pin.sym} 440 1700 0 1 {name=l420 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 1840 0 0 {name=MN_MGON
L=0.15
W=0.65
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 1810 0 1 {name=l421 sig_type=std_logic lab=mg_on}
C {devices/lab_pin.sym} 400 1840 0 0 {name=l422 sig_type=std_logic lab=mg_on_n}
C {devices/lab_pin.sym} 440 1870 0 1 {name=l423 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1840 0 1 {name=l424 sig_type=std_logic lab=vss}
T {NAND_HI} 640 1630 0 0 0.3 0.3 {}
T {2 um each, high-Vt pfets} 640 1655 0 0 0.25 0.25 {}
T {gain_hi = HG or (MG and not WU)
wider, it drives the 32 um gate of INV_LO} 640 1960 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 1700 0 0 {name=MP_HIA
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1670 0 1 {name=l425 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 1700 0 0 {name=l426 sig_type=std_logic lab=hg_n}
C {devices/lab_pin.sym} 740 1730 0 1 {name=l427 sig_type=std_logic lab=gain_hi}
C {devices/lab_pin.sym} 740 1700 0 1 {name=l428 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 860 1700 0 0 {name=MP_HIB
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 880 1670 0 1 {name=l429 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 840 1700 0 0 {name=l430 sig_type=std_logic lab=mg_on_n}
C {devices/lab_pin.sym} 880 1730 0 1 {name=l431 sig_type=std_logic lab=gain_hi}
C {devices/lab_pin.sym} 880 1700 0 1 {name=l432 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 1800 0 0 {name=MN_HIA
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1770 0 1 {name=l433 sig_type=std_logic lab=gain_hi}
C {devices/lab_pin.sym} 700 1800 0 0 {name=l434 sig_type=std_logic lab=hg_n}
C {devices/lab_pin.sym} 740 1830 0 1 {name=l435 sig_type=std_logic lab=hi_stack}
C {devices/lab_pin.sym} 740 1800 0 1 {name=l436 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 1900 0 0 {name=MN_HIB
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1870 0 1 {name=l437 sig_type=std_logic lab=hi_stack}
C {devices/lab_pin.sym} 700 1900 0 0 {name=l438 sig_type=std_logic lab=mg_on_n}
C {devices/lab_pin.sym} 740 1930 0 1 {name=l439 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 1900 0 1 {name=l440 sig_type=std_logic lab=vss}
T {INV_GAIN} 940 1630 0 0 0.3 0.3 {}
T {2:1 to the nfet, high-Vt pfet} 940 1655 0 0 0.25 0.25 {}
T {drives the gate of INV_HI} 940 1960 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1020 1700 0 0 {name=MP_GAIN
L=0.15
W=1.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 1670 0 1 {name=l441 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 1700 0 0 {name=l442 sig_type=std_logic lab=gain_hi}
C {devices/lab_pin.sym} 1040 1730 0 1 {name=l443 sig_type=std_logic lab=gain_hi_n}
C {devices/lab_pin.sym} 1040 1700 0 1 {name=l444 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1840 0 0 {name=MN_GAIN
L=0.15
W=0.65
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 1810 0 1 {name=l445 sig_type=std_logic lab=gain_hi_n}
C {devices/lab_pin.sym} 1000 1840 0 0 {name=l446 sig_type=std_logic lab=gain_hi}
C {devices/lab_pin.sym} 1040 1870 0 1 {name=l447 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1040 1840 0 1 {name=l448 sig_type=std_logic lab=vss}
L 4 -40 2050 1140 2050 {}
T {Mid-bar driver} 300 2020 0 0 0.4 0.4 {}
T {NAND_MID} 40 2080 0 0 0.3 0.3 {}
T {1.3 um each, high-Vt pfets} 40 2105 0 0 0.25 0.25 {}
T {mid_on_n = not (MG and not HG and not WU)
fed from mg_on rather than gain_hi, so an HG edge leaves no glitch} 40 2410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 120 2150 0 0 {name=MP_MIDA
L=0.15
W=1.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 140 2120 0 1 {name=l449 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 2150 0 0 {name=l450 sig_type=std_logic lab=hg_n}
C {devices/lab_pin.sym} 140 2180 0 1 {name=l451 sig_type=std_logic lab=mid_on_n}
C {devices/lab_pin.sym} 140 2150 0 1 {name=l452 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 2150 0 0 {name=MP_MIDB
L=0.15
W=1.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 2120 0 1 {name=l453 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 2150 0 0 {name=l454 sig_type=std_logic lab=mg_on}
C {devices/lab_pin.sym} 280 2180 0 1 {name=l455 sig_type=std_logic lab=mid_on_n}
C {devices/lab_pin.sym} 280 2150 0 1 {name=l456 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 120 2250 0 0 {name=MN_MIDA
L=0.15
W=1.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 140 2220 0 1 {name=l457 sig_type=std_logic lab=mid_on_n}
C {devices/lab_pin.sym} 100 2250 0 0 {name=l458 sig_type=std_logic lab=hg_n}
C {devices/lab_pin.sym} 140 2280 0 1 {name=l459 sig_type=std_logic lab=mid_stack}
C {devices/lab_pin.sym} 140 2250 0 1 {name=l460 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 2350 0 0 {name=MN_MIDB
L=0.15
W=1.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 140 2320 0 1 {name=l461 sig_type=std_logic lab=mid_stack}
C {devices/lab_pin.sym} 100 2350 0 0 {name=l462 sig_type=std_logic lab=mg_on}
C {devices/lab_pin.sym} 140 2380 0 1 {name=l463 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 2350 0 1 {name=l464 sig_type=std_logic lab=vss}
T {INV_MID0} 340 2080 0 0 0.3 0.3 {}
T {2:1 to the nfet, high-Vt pfet} 340 2105 0 0 0.25 0.25 {}
T {drives the gate of INV_MID} 340 2410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 420 2150 0 0 {name=MP_MID0
L=0.15
W=1.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 440 2120 0 1 {name=l465 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 2150 0 0 {name=l466 sig_type=std_logic lab=mid_on_n}
C {devices/lab_pin.sym} 440 2180 0 1 {name=l467 sig_type=std_logic lab=mid_on}
C {devices/lab_pin.sym} 440 2150 0 1 {name=l468 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 2290 0 0 {name=MN_MID0
L=0.15
W=0.65
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 2260 0 1 {name=l469 sig_type=std_logic lab=mid_on}
C {devices/lab_pin.sym} 400 2290 0 0 {name=l470 sig_type=std_logic lab=mid_on_n}
C {devices/lab_pin.sym} 440 2320 0 1 {name=l471 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 2290 0 1 {name=l472 sig_type=std_logic lab=vss}
T {INV_MID} 640 2080 0 0 0.3 0.3 {}
T {3:1 to the nfet, high-Vt pfet} 640 2105 0 0 0.25 0.25 {}
T {gate of the mid bar's 80 um pfet
high-Vt pfet, its size as INV_SPOIL} 640 2410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 2150 0 0 {name=MP_MID
L=0.15
W=6
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 2120 0 1 {name=l473 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 2150 0 0 {name=l474 sig_type=std_logic lab=mid_on}
C {devices/lab_pin.sym} 740 2180 0 1 {name=l475 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} 740 2150 0 1 {name=l476 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 2290 0 0 {name=MN_MID
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 2260 0 1 {name=l477 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} 700 2290 0 0 {name=l478 sig_type=std_logic lab=mid_on}
C {devices/lab_pin.sym} 740 2320 0 1 {name=l479 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 2290 0 1 {name=l480 sig_type=std_logic lab=vss}
