v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -40 -1280 1920 -1280 {}
L 4 -40 -1200 1920 -1200 {}
L 4 -40 -1110 260 -1110 {}
L 4 400 -1110 960 -1110 {}
L 4 1000 -1110 1280 -1110 {}
L 4 -40 -630 1920 -630 {}
L 4 -40 -310 1920 -310 {}
L 4 -40 10 1120 10 {}
T {cicada_core.sch} -30 -1270 0 0 0.5 0.5 {}
T {LNA core with steering cascode and decoupling} -30 -1235 0 0 0.3 0.3 {}
T {First typed out by a short Python script, now retired. Edit this schematic directly.} -30 -1190 0 0 0.25 0.25 {}
T {Ports} -40 -1140 0 0 0.4 0.4 {}
T {Input device and mirror} 400 -1140 0 0 0.4 0.4 {}
T {noise and power match at 3.5 mA} 440 -880 0 0 0.25 0.25 {}
T {mirror reference, 1:35 to M1} 760 -880 0 0 0.25 0.25 {}
T {Keep MB at W=8 nf=4. Nearby sizes such as W=6 nf=3 select an nfet_01v8 bin
whose u0 is negative, and ngspice stops.} 400 -800 0 0 0.25 0.25 {}
T {DC block} 1000 -1140 0 0 0.4 0.4 {}
T {bottom plate on the pad side} 1040 -880 0 0 0.25 0.25 {}
T {Steering cascode} -40 -660 0 0 0.4 0.4 {}
T {One 2 um finger for each of M1's 140, split 20:60:60, because M1 and the cascode are drawn
as one stacked row whose casc strips are shared diffusions. casc wiring is the row's metal1 bus,
estimated at 60 fF and 48 fF as extracted; extraction supplies it, since LVS refuses an ideal capacitor here.} 0 -620 0 0 0.25 0.25 {}
T {main part, 1/4 of the split, 20 of M1's 140 fingers} 0 -420 0 0 0.25 0.25 {}
T {high half, 1 of 3 units} 260 -420 0 0 0.25 0.25 {}
T {high half, 1 of 3 units} 520 -420 0 0 0.25 0.25 {}
T {high half, 1 of 3 units} 780 -420 0 0 0.25 0.25 {}
T {dump half to vdd, 1 of 3 units} 1040 -420 0 0 0.25 0.25 {}
T {dump half to vdd, 1 of 3 units} 1300 -420 0 0 0.25 0.25 {}
T {dump half to vdd, 1 of 3 units} 1560 -420 0 0 0.25 0.25 {}
T {Bypass} -40 -340 0 0 0.4 0.4 {}
T {main cascode gate} 0 -100 0 0 0.25 0.25 {}
T {high cascode gate} 260 -100 0 0 0.25 0.25 {}
T {dump cascode gate} 520 -100 0 0 0.25 0.25 {}
T {mirror bias node} 780 -100 0 0 0.25 0.25 {}
T {VDD decoupling} -40 -20 0 0 0.4 0.4 {}
T {MIM part, about 20 pF} 0 220 0 0 0.25 0.25 {}
T {bank damping, 0.47 ohm of body and 0.62 ohm of contacts} 260 220 0 0 0.25 0.25 {}
T {gate-cap bank, about 50 pF each} 520 220 0 0 0.25 0.25 {}
T {gate-cap bank, about 50 pF each} 780 220 0 0 0.25 0.25 {}
T {gate-cap bank, about 50 pF each} 1040 220 0 0 0.25 0.25 {}
T {The kit models no poly contact resistance, so RD is sized with its 2 x 492 contacts at 152 ohm each.
With the bank channel (0.7 to 1.4 ohm, also not simulated) the damping is 1.8 to 2.5 ohm.
Fingers are 25 um, the widest that keeps every diffusion strip within 15 um of a tap.} -40 300 0 0 0.3 0.3 {}
L 4 1320 -1110 1920 -1110 {}
T {Wake-up mirror} 1320 -1140 0 0 0.4 0.4 {}
T {switched into the reference when wake is high, 2 um fingers as M1 and MB;
40 fingers, set from the tt operating point for M1 near 0.44 mA and 0.97 mW} 1320 -880 0 0 0.25 0.25 {}
T {series switch, about 120 ohm, small against the diode} 1620 -840 0 0 0.25 0.25 {}
T {enable switch in the mirror's common source, 100 uA
in every mode. The reference is cut here, at full gate
drive, never in series with the diode. 320 um, so that
its 0.2 to 0.4 mV moves M1 by at most 0.44 % in full
bias and 0.73 % in wake-up (1.8 and 3.0 % at 80 um).} 1560 -800 0 0 0.25 0.25 {}
N 1440 -770 1440 -790 {lab=mirror_src}
N 1400 -740 1380 -740 {lab=enable}
N 1440 -710 1440 -690 {lab=vss}
N 1440 -740 1500 -740 {lab=vss}
N 1440 -990 1440 -1010 {lab=wref}
N 1400 -960 1380 -960 {lab=ibias}
N 1440 -930 1440 -910 {lab=mirror_src}
N 1440 -960 1500 -960 {lab=vss}
N 1740 -990 1740 -1010 {lab=ibias}
N 1700 -960 1680 -960 {lab=wake}
N 1740 -930 1740 -910 {lab=wref}
N 1740 -960 1800 -960 {lab=vss}
N 520 -990 520 -1010 {lab=casc}
N 480 -960 460 -960 {lab=gate}
N 520 -930 520 -910 {lab=src}
N 520 -960 580 -960 {lab=vss}
N 840 -990 840 -1010 {lab=ibias}
N 800 -960 780 -960 {lab=ibias}
N 840 -930 840 -910 {lab=mirror_src}
N 840 -960 900 -960 {lab=vss}
N 1100 -990 1100 -1010 {lab=gate}
N 1100 -930 1100 -910 {lab=rfin}
N 80 -530 80 -550 {lab=out}
N 40 -500 20 -500 {lab=vdd}
N 80 -470 80 -450 {lab=casc}
N 80 -500 140 -500 {lab=vss}
N 340 -530 340 -550 {lab=out}
N 300 -500 280 -500 {lab=cg_hi}
N 340 -470 340 -450 {lab=casc}
N 340 -500 400 -500 {lab=vss}
N 600 -530 600 -550 {lab=out}
N 560 -500 540 -500 {lab=cg_hi}
N 600 -470 600 -450 {lab=casc}
N 600 -500 660 -500 {lab=vss}
N 860 -530 860 -550 {lab=out}
N 820 -500 800 -500 {lab=cg_hi}
N 860 -470 860 -450 {lab=casc}
N 860 -500 920 -500 {lab=vss}
N 1120 -530 1120 -550 {lab=vdd}
N 1080 -500 1060 -500 {lab=cg_lo}
N 1120 -470 1120 -450 {lab=casc}
N 1120 -500 1180 -500 {lab=vss}
N 1380 -530 1380 -550 {lab=vdd}
N 1340 -500 1320 -500 {lab=cg_lo}
N 1380 -470 1380 -450 {lab=casc}
N 1380 -500 1440 -500 {lab=vss}
N 1640 -530 1640 -550 {lab=vdd}
N 1600 -500 1580 -500 {lab=cg_lo}
N 1640 -470 1640 -450 {lab=casc}
N 1640 -500 1700 -500 {lab=vss}
N 60 -210 60 -230 {lab=vdd}
N 60 -150 60 -130 {lab=vss}
N 320 -210 320 -230 {lab=cg_hi}
N 320 -150 320 -130 {lab=vss}
N 580 -210 580 -230 {lab=cg_lo}
N 580 -150 580 -130 {lab=vss}
N 840 -210 840 -230 {lab=ibias}
N 840 -150 840 -130 {lab=vss}
N 60 110 60 90 {lab=vdd}
N 60 170 60 190 {lab=vss}
N 320 110 320 90 {lab=vdd}
N 320 170 320 190 {lab=bank}
N 600 110 600 90 {lab=vss}
N 560 140 540 140 {lab=bank}
N 600 170 600 190 {lab=vss}
N 600 140 660 140 {lab=vss}
N 860 110 860 90 {lab=vss}
N 820 140 800 140 {lab=bank}
N 860 170 860 190 {lab=vss}
N 860 140 920 140 {lab=vss}
N 1120 110 1120 90 {lab=vss}
N 1080 140 1060 140 {lab=bank}
N 1120 170 1120 190 {lab=vss}
N 1120 140 1180 140 {lab=vss}
C {devices/ipin.sym} 100 -1060 0 0 {name=p1 lab=rfin}
C {devices/iopin.sym} 100 -1020 0 0 {name=p2 lab=gate}
C {devices/ipin.sym} 100 -980 0 0 {name=p3 lab=ibias}
C {devices/iopin.sym} 100 -940 0 0 {name=p4 lab=src}
C {devices/opin.sym} 100 -900 0 0 {name=p5 lab=out}
C {devices/ipin.sym} 100 -860 0 0 {name=p6 lab=cg_hi}
C {devices/ipin.sym} 100 -820 0 0 {name=p7 lab=cg_lo}
C {devices/ipin.sym} 100 -700 0 0 {name=p10 lab=wake}
C {devices/ipin.sym} 100 -660 0 0 {name=p11 lab=enable}
C {devices/iopin.sym} 100 -780 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 100 -740 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -960 0 0 {name=M1
L=0.15
W=280
nf=140
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -1010 0 1 {name=l1 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 460 -960 0 0 {name=l2 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 520 -910 0 1 {name=l3 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 580 -960 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 -960 0 0 {name=MB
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
C {devices/lab_pin.sym} 840 -1010 0 1 {name=l5 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 780 -960 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 840 -910 0 1 {name=l7 sig_type=std_logic lab=mirror_src}
C {devices/lab_pin.sym} 900 -960 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -960 0 0 {name=CDC model=cap_mim_m3_1 W=25 L=25 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -1010 0 1 {name=l9 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1100 -910 0 1 {name=l10 sig_type=std_logic lab=rfin}
C {sky130_fd_pr/nfet_01v8.sym} 60 -500 0 0 {name=MM
L=0.15
W=40
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -550 0 1 {name=l11 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 -500 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -450 0 1 {name=l13 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 140 -500 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 -500 0 0 {name=MH1
L=0.15
W=40
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -550 0 1 {name=l15 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l16 sig_type=std_logic lab=cg_hi}
C {devices/lab_pin.sym} 340 -450 0 1 {name=l17 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 400 -500 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 580 -500 0 0 {name=MH2
L=0.15
W=40
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -550 0 1 {name=l19 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 540 -500 0 0 {name=l20 sig_type=std_logic lab=cg_hi}
C {devices/lab_pin.sym} 600 -450 0 1 {name=l21 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 660 -500 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 -500 0 0 {name=MH3
L=0.15
W=40
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -550 0 1 {name=l23 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 800 -500 0 0 {name=l24 sig_type=std_logic lab=cg_hi}
C {devices/lab_pin.sym} 860 -450 0 1 {name=l25 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 920 -500 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -500 0 0 {name=MD1
L=0.15
W=40
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -550 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 -500 0 0 {name=l28 sig_type=std_logic lab=cg_lo}
C {devices/lab_pin.sym} 1120 -450 0 1 {name=l29 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 1180 -500 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -500 0 0 {name=MD2
L=0.15
W=40
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -550 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -500 0 0 {name=l32 sig_type=std_logic lab=cg_lo}
C {devices/lab_pin.sym} 1380 -450 0 1 {name=l33 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 1440 -500 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -500 0 0 {name=MD3
L=0.15
W=40
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 -550 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -500 0 0 {name=l36 sig_type=std_logic lab=cg_lo}
C {devices/lab_pin.sym} 1640 -450 0 1 {name=l37 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 1700 -500 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 -180 0 0 {name=CBM model=cap_mim_m3_1 W=25 L=25 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 60 -230 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 -130 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -180 0 0 {name=CBH model=cap_mim_m3_1 W=25 L=25 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l41 sig_type=std_logic lab=cg_hi}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 -180 0 0 {name=CBL model=cap_mim_m3_1 W=25 L=25 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 580 -230 0 1 {name=l43 sig_type=std_logic lab=cg_lo}
C {devices/lab_pin.sym} 580 -130 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -180 0 0 {name=CBB model=cap_mim_m3_1 W=25 L=25 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 840 -230 0 1 {name=l45 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 840 -130 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 140 0 0 {name=CVD model=cap_mim_m3_1 W=25 L=25 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 60 90 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 190 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_generic_po.sym} 320 140 0 0 {name=RD
W=28
L=1.65
model=res_generic_po
spiceprefix=X
mult=6}
C {devices/lab_pin.sym} 320 90 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 190 0 1 {name=l50 sig_type=std_logic lab=bank}
C {sky130_fd_pr/nfet_01v8.sym} 580 140 0 0 {name=MC1
L=8
W=800
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 600 90 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 140 0 0 {name=l52 sig_type=std_logic lab=bank}
C {devices/lab_pin.sym} 600 190 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 140 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 140 0 0 {name=MC2
L=8
W=800
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 90 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 140 0 0 {name=l56 sig_type=std_logic lab=bank}
C {devices/lab_pin.sym} 860 190 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 140 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 140 0 0 {name=MC3
L=8
W=800
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 90 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 140 0 0 {name=l60 sig_type=std_logic lab=bank}
C {devices/lab_pin.sym} 1120 190 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 140 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -960 0 0 {name=MW
L=0.15
W=80
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1440 -1010 0 1 {name=l63 sig_type=std_logic lab=wref}
C {devices/lab_pin.sym} 1380 -960 0 0 {name=l64 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1440 -910 0 1 {name=l65 sig_type=std_logic lab=mirror_src}
C {devices/lab_pin.sym} 1500 -960 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1740 -1010 0 1 {name=l67 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1680 -960 0 0 {name=l68 sig_type=std_logic lab=wake}
C {devices/lab_pin.sym} 1740 -910 0 1 {name=l69 sig_type=std_logic lab=wref}
C {devices/lab_pin.sym} 1800 -960 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -960 0 0 {name=MS
L=0.15
W=16
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -740 0 0 {name=MEN
L=0.15
W=320
nf=64
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1440 -790 0 1 {name=l71 sig_type=std_logic lab=mirror_src}
C {devices/lab_pin.sym} 1380 -740 0 0 {name=l72 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 1440 -690 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 -740 0 1 {name=l74 sig_type=std_logic lab=vss}
