* cicada_macro with five fingers on gate, for the gate resistance known answer
.subckt cicada_macro RFIN RFOUT HG WU IBIAS src VDD VSS
X0 casc gate src vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X1 src gate casc vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X2 casc gate src vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33
+ as=0.33 ps=2.33 w=2 l=0.15
X3 casc gate src vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
X4 out cg_hi casc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X5 gate vss sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X6 ibias gate vss sky130_fd_pr__res_high_po w=0.69 l=20
.ends cicada_macro

.subckt mode_driver hg gate cg_lo vdd vss
X0 cg_lo gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends mode_driver
