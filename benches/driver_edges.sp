* cicada-rx driver edges testbench: cascode-gate edges into the core's load
* ============================================================================
* driver_edges.sp   mode driver alone, cascode-gate edges and spoiler delay
* ============================================================================
* HG rises at 20 ns and falls at 60 ns, WU rises at 100 ns. Each cascode gate
* carries what the core hangs on it: its bypass capacitor, the gates of its
* three cascode units and its wiring from the extracted core.

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------
Vsupply  vdd 0  {vdd}

* Standard-cell buffers drive HG and WU, as on the chip (mode_drive in
* fixtures.spice, which is not included because it pulls in the macro)
Vmode    mode_in 0  pwl(0 0 20n 0 20.2n {vdd} 60n {vdd} 60.2n 0)
Vwake    wake_in 0  pwl(0 0 100n 0 100.2n {vdd})
Xmode    mode_in 0 0 vdd vdd hg  sky130_fd_sc_hd__buf_2
Xwake    wake_in 0 0 vdd vdd wu  sky130_fd_sc_hd__buf_2

Xdut     hg cg_hi cg_lo wu wake spoil vdd 0  mode_driver

* ----------------------------------------------------------------------------
* Core load on cg_hi and cg_lo
* ----------------------------------------------------------------------------
* Bypass capacitors as XCBH and XCBL of the core
Xbypass_hi  cg_hi 0  sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=2 m=2
Xbypass_lo  cg_lo 0  sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=2 m=2

* Cascode units MH1 to MH3 on cg_hi and MD1 to MD3 on cg_lo. Source and
* drain are both held at casc, 0.65 V (M1's drain at ss_cold in full bias),
* so that a unit that is on shows its whole channel to the gate. That is
* more than the saturated unit in the core shows, so the edges read slow.
Vcasc    casc 0  0.65
Xunit_h1 casc cg_hi casc 0  sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=20
+        ad=5.8 as=6.38 pd=45.8 ps=50.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
Xunit_h2 casc cg_hi casc 0  sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=20
+        ad=5.8 as=6.38 pd=45.8 ps=50.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
Xunit_h3 casc cg_hi casc 0  sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=20
+        ad=5.8 as=6.38 pd=45.8 ps=50.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
Xunit_d1 casc cg_lo casc 0  sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=20
+        ad=5.8 as=6.38 pd=45.8 ps=50.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
Xunit_d2 casc cg_lo casc 0  sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=20
+        ad=5.8 as=6.38 pd=45.8 ps=50.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
Xunit_d3 casc cg_lo casc 0  sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=20
+        ad=5.8 as=6.38 pd=45.8 ps=50.38 nrd=0 nrs=0 sa=0 sb=0 sd=0

* Wiring of the extracted core (signoff extract signoff/cicada_core.toml):
* the sum of each net's capacitance to quiet nets, and cg_hi to cg_lo
Cwire_hi    cg_hi 0      307f
Cwire_lo    cg_lo 0      316f
Cwire_pair  cg_hi cg_lo  40f

.control
set num_threads=1
save v(vdd) v(hg) v(cg_hi) v(cg_lo) v(spoil)
tran 5p 450n 0 5p

* ----------------------------------------------------------------------------
* Edges, 10 to 90 %
* ----------------------------------------------------------------------------
meas tran supply find v(vdd) at=10n
let low  = 0.1*supply
let high = 0.9*supply
meas tran hi_rise trig v(cg_hi) val=$&low rise=1 targ v(cg_hi) val=$&high rise=1
meas tran lo_fall trig v(cg_lo) val=$&high fall=1 targ v(cg_lo) val=$&low fall=1
meas tran hi_fall trig v(cg_hi) val=$&high fall=1 targ v(cg_hi) val=$&low fall=1
meas tran lo_rise trig v(cg_lo) val=$&low rise=1 targ v(cg_lo) val=$&high rise=1
let cg_hi_rise_ns = 1e9*hi_rise
let cg_hi_fall_ns = 1e9*hi_fall
let cg_lo_rise_ns = 1e9*lo_rise
let cg_lo_fall_ns = 1e9*lo_fall
let cg_edge_ns = max(max(cg_hi_rise_ns, cg_hi_fall_ns), max(cg_lo_rise_ns, cg_lo_fall_ns))

* ----------------------------------------------------------------------------
* Spoiler delay after WU rises
* ----------------------------------------------------------------------------
* spoil carries no load here, so this is the delay of the RC and its gates.
let half = supply/2
meas tran spoil_up when v(spoil)=$&half rise=1 from=100n to=450n
let spoil_delay_ns = 1e9*(spoil_up - 100n)

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
echo "cg_hi_rise_ns = $&cg_hi_rise_ns"
echo "cg_hi_fall_ns = $&cg_hi_fall_ns"
echo "cg_lo_rise_ns = $&cg_lo_rise_ns"
echo "cg_lo_fall_ns = $&cg_lo_fall_ns"
echo "cg_edge_ns = $&cg_edge_ns"
echo "spoil_delay_ns = $&spoil_delay_ns"
.endc

.end
