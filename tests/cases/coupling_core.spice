* coupling_core.spice   small extracted-style netlist for doc/coupling.py
.subckt core gate casc out src vss vdd
X0 casc gate src vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X1 vdd vss sky130_fd_pr__cap_mim_m3_1 l=25 w=25
Cw0 casc gate 4.2e-14
Cw1 GATE vss 10f
Cw2 gate vss 2.5e-15
Cw3 casc out 0.01p
Cw4 out vdd 3e-14
Cw5 src vss 1e-13
Cw6 vss vss 1e-12
.ends core
