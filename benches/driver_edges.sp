* cicada-rx driver edges testbench: output edges into the macro's loads
* ============================================================================
* driver_edges.sp   mode driver alone, output edges and spoiler delay
* ============================================================================
* HG rises at 20 ns and falls at 60 ns, EN rises at 40 ns and falls at 80 ns,
* MG rises at 70 ns and falls at 88 ns with HG low, WU rises at 100 ns. Each
* cascode gate carries what the core hangs on it: its bypass capacitor, the
* gates of its three cascode units and its wiring from the extracted core.
* enable and disable carry the gates of the power-down switches and their
* wiring, mid_n the gate of the mid bar's switch.

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------
Vsupply  vdd 0  {vdd}

* Standard-cell buffers drive HG, MG, WU and EN, as on the chip (mode_drive in
* fixtures.spice, which is not included because it pulls in the macro)
Vmode    mode_in 0    pwl(0 0 20n 0 20.2n {vdd} 60n {vdd} 60.2n 0)
Venable  enable_in 0  pwl(0 0 40n 0 40.2n {vdd} 80n {vdd} 80.2n 0)
Vwake    wake_in 0    pwl(0 0 100n 0 100.2n {vdd})
Vmid     mid_in 0     pwl(0 0 70n 0 70.2n {vdd} 88n {vdd} 88.2n 0)
Xmode    mode_in 0 0 vdd vdd hg      sky130_fd_sc_hd__buf_2
Xenable  enable_in 0 0 vdd vdd en    sky130_fd_sc_hd__buf_2
Xwake    wake_in 0 0 vdd vdd wu      sky130_fd_sc_hd__buf_2
Xmid     mid_in 0 0 vdd vdd mg       sky130_fd_sc_hd__buf_2

Xdut     hg cg_hi cg_lo mg mid_n wu wake spoil en enable disable vdd 0  mode_driver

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

* ----------------------------------------------------------------------------
* Power-down switch load on enable and disable
* ----------------------------------------------------------------------------
* enable drives the core's mirror-source switch (80 um) and the pass switch
* of the bias isolation (4 um), disable the clamp on M1's gate (1 um). Source
* and drain of each are held at 0, so a gate that is on shows its whole
* channel.
Xmirror_switch 0 enable 0 0  sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16
+        ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0 nrs=0 sa=0 sb=0 sd=0
Xpass_switch   0 enable 0 0  sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1
+        ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
Xclamp         0 disable 0 0  sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+        ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
Cwire_enable   enable 0   50f
Cwire_disable  disable 0  20f

* ----------------------------------------------------------------------------
* Mid-bar switch load on mid_n
* ----------------------------------------------------------------------------
* The switch of the mid bar in the load, an 80 um pfet.
* Source and drain are held at vdd, where RFOUT sits, so that it shows its
* whole channel when on. Its wiring is not counted.
Xmid_switch    vdd mid_n vdd vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=80 nf=40
+        ad=11.6 as=12.18 pd=91.6 ps=96.18 nrd=0 nrs=0 sa=0 sb=0 sd=0

.control
set num_threads=1
save v(vdd) v(hg) v(cg_hi) v(cg_lo) v(mid_n) v(spoil) v(enable) v(disable)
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

* Second edges of each gate, moved by MG with HG low
meas tran hi_rise_mg trig v(cg_hi) val=$&low rise=2 targ v(cg_hi) val=$&high rise=2
meas tran lo_fall_mg trig v(cg_lo) val=$&high fall=2 targ v(cg_lo) val=$&low fall=2
meas tran hi_fall_mg trig v(cg_hi) val=$&high fall=2 targ v(cg_hi) val=$&low fall=2
meas tran lo_rise_mg trig v(cg_lo) val=$&low rise=2 targ v(cg_lo) val=$&high rise=2
let cg_hi_rise_mg_ns = 1e9*hi_rise_mg
let cg_hi_fall_mg_ns = 1e9*hi_fall_mg
let cg_lo_rise_mg_ns = 1e9*lo_rise_mg
let cg_lo_fall_mg_ns = 1e9*lo_fall_mg
let cg_edge_hg_ns = max(max(cg_hi_rise_ns, cg_hi_fall_ns), max(cg_lo_rise_ns, cg_lo_fall_ns))
let cg_edge_mg_ns = max(max(cg_hi_rise_mg_ns, cg_hi_fall_mg_ns), max(cg_lo_rise_mg_ns, cg_lo_fall_mg_ns))
let cg_edge_ns = max(cg_edge_hg_ns, cg_edge_mg_ns)

meas tran mid_fall trig v(mid_n) val=$&high fall=1 targ v(mid_n) val=$&low fall=1
meas tran mid_rise trig v(mid_n) val=$&low rise=1 targ v(mid_n) val=$&high rise=1
let mid_n_fall_ns = 1e9*mid_fall
let mid_n_rise_ns = 1e9*mid_rise
let mid_n_edge_ns = max(mid_n_fall_ns, mid_n_rise_ns)
meas tran en_rise trig v(enable) val=$&low rise=1 targ v(enable) val=$&high rise=1
meas tran en_fall trig v(enable) val=$&high fall=1 targ v(enable) val=$&low fall=1
meas tran dis_rise trig v(disable) val=$&low rise=1 targ v(disable) val=$&high rise=1
meas tran dis_fall trig v(disable) val=$&high fall=1 targ v(disable) val=$&low fall=1
let enable_rise_ns  = 1e9*en_rise
let enable_fall_ns  = 1e9*en_fall
let disable_rise_ns = 1e9*dis_rise
let disable_fall_ns = 1e9*dis_fall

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
echo "cg_hi_rise_mg_ns = $&cg_hi_rise_mg_ns"
echo "cg_hi_fall_mg_ns = $&cg_hi_fall_mg_ns"
echo "cg_lo_rise_mg_ns = $&cg_lo_rise_mg_ns"
echo "cg_lo_fall_mg_ns = $&cg_lo_fall_mg_ns"
echo "cg_edge_ns = $&cg_edge_ns"
echo "mid_n_rise_ns = $&mid_n_rise_ns"
echo "mid_n_fall_ns = $&mid_n_fall_ns"
echo "mid_n_edge_ns = $&mid_n_edge_ns"
echo "enable_rise_ns = $&enable_rise_ns"
echo "enable_fall_ns = $&enable_fall_ns"
echo "disable_rise_ns = $&disable_rise_ns"
echo "disable_fall_ns = $&disable_fall_ns"
echo "spoil_delay_ns = $&spoil_delay_ns"
.endc

.end
