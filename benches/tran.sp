* cicada-rx tran testbench: whole macro with a -40 dBm tone, HG and MG toggled
* ============================================================================
* tran.sp   transient gain, supply power, M1 current and headroom
* ============================================================================
* HG is high, low from 30 ns and high again from 60 ns, so both mode changes
* are judged. At 120 ns HG falls as MG rises, and at 150 ns both go back, for
* both edges of the step from high to mid gain. Each window is 24 whole RF
* cycles (9.836 ns) so that the averages carry no part-cycle error.

.include fixtures.spice

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------
* -40 dBm available from 50 ohm is 6.325 mV peak of EMF
Vemf     emf 0  dc 0 sin(0 6.325m 2.44e9)
Rsource  emf src  50
Xboard   src rfin 0  board

Vmode    mode_in 0  pwl(0 {vdd} 30n {vdd} 30.2n 0 60n 0 60.2n {vdd} 120n {vdd} 120.2n 0 150n 0 150.2n {vdd})
Vmid     mid_in 0   pwl(0 0 120n 0 120.2n {vdd} 150n {vdd} 150.2n 0)
Vwake    wake_in 0  {wu_level*vdd}
Venable  enable_in 0  {vdd}
Xbed     rfin rfout mode_in mid_in wake_in enable_in vdd  testbed

* ----------------------------------------------------------------------------
* M1 replica finger
* ----------------------------------------------------------------------------
* A testbench probe, not part of the IP. The extracted core renumbers M1's
* fingers, so its saturation voltage is read from one finger of the same
* size held at M1's gate, drain and bulk voltages from src.
Ereplica_drain  replica_drain 0  xbed.xdut.xmacro.xcore_casc xbed.xdut.src  1
Ereplica_gate   replica_gate 0   xbed.xdut.xmacro.gate xbed.xdut.src        1
Ereplica_bulk   replica_bulk 0   0 xbed.xdut.src                     1
Xreplica  replica_drain replica_gate 0 replica_bulk  sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
+         ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0

.control
set num_threads=1
save v(emf) v(xbed.supply) v(xbed.ibias) v(xbed.xmixer.gate) i(v.xbed.vmacro) i(v.xbed.vleg)
+ i(l.xbed.xdut.xsource.lcoil)
save v(replica_drain) @m.xreplica.msky130_fd_pr__nfet_01v8[vdsat]
tran 10.2459p 180n 0 10.2459p

* ----------------------------------------------------------------------------
* Supply power, M1 current and IBIAS pin voltage, high gain
* ----------------------------------------------------------------------------
meas tran macro_avg avg i(v.xbed.vmacro) from=20n to=29.836n
meas tran leg_avg avg i(v.xbed.vleg) from=20n to=29.836n
meas tran vdd_avg avg v(xbed.supply) from=20n to=29.836n
meas tran m1_avg avg i(l.xbed.xdut.xsource.lcoil) from=20n to=29.836n
meas tran ibias_v avg v(xbed.ibias) from=20n to=29.836n

* ----------------------------------------------------------------------------
* M1 drain headroom, high gain
* ----------------------------------------------------------------------------
meas tran m1_vds avg v(replica_drain) from=20n to=29.836n
meas tran m1_vdsat avg @m.xreplica.msky130_fd_pr__nfet_01v8[vdsat] from=20n to=29.836n

* ----------------------------------------------------------------------------
* Fundamental amplitudes
* ----------------------------------------------------------------------------
* On a uniform grid of 40 points a cycle, the quadrature sums over whole
* cycles reject the bias and its slow settling after the mode change.
linearize v(emf) v(xbed.xmixer.gate)
let phase = 2*pi*2.44e9*time
let in_phase = v(xbed.xmixer.gate)*sin(phase)
let quadrature = v(xbed.xmixer.gate)*cos(phase)
let source_in = v(emf)*sin(phase)
let source_quad = v(emf)*cos(phase)

* high gain, low gain and high gain again, from 20, 50 and 80 ns
let first = 1952
let last = first + 959
let out_hg1 = 2*sqrt(mean(in_phase[first,last])^2 + mean(quadrature[first,last])^2)
let emf_hg1 = 2*sqrt(mean(source_in[first,last])^2 + mean(source_quad[first,last])^2)

let first = 4880
let last = first + 959
let out_lg = 2*sqrt(mean(in_phase[first,last])^2 + mean(quadrature[first,last])^2)
let emf_lg = 2*sqrt(mean(source_in[first,last])^2 + mean(source_quad[first,last])^2)

let first = 7808
let last = first + 959
let out_hg2 = 2*sqrt(mean(in_phase[first,last])^2 + mean(quadrature[first,last])^2)
let emf_hg2 = 2*sqrt(mean(source_in[first,last])^2 + mean(source_quad[first,last])^2)

* high gain, mid gain and high gain again, from 110, 140 and 170 ns
let first = 10736
let last = first + 959
let out_hg3 = 2*sqrt(mean(in_phase[first,last])^2 + mean(quadrature[first,last])^2)
let emf_hg3 = 2*sqrt(mean(source_in[first,last])^2 + mean(source_quad[first,last])^2)

let first = 13664
let last = first + 959
let out_mg = 2*sqrt(mean(in_phase[first,last])^2 + mean(quadrature[first,last])^2)
let emf_mg = 2*sqrt(mean(source_in[first,last])^2 + mean(source_quad[first,last])^2)

let first = 16592
let last = first + 959
let out_hg4 = 2*sqrt(mean(in_phase[first,last])^2 + mean(quadrature[first,last])^2)
let emf_hg4 = 2*sqrt(mean(source_in[first,last])^2 + mean(source_quad[first,last])^2)

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* The lower high-gain window is judged. Of the two edges of each pin the
* step farther from its aim is judged, 12 dB for HG and 6 dB for MG.
let gain_hg1_db = db(2*out_hg1/emf_hg1)
let gain_hg2_db = db(2*out_hg2/emf_hg2)
let gain_lg_db = db(2*out_lg/emf_lg)
let gain_hg_db = gain_hg1_db
if gain_hg2_db < gain_hg1_db
  let gain_hg_db = gain_hg2_db
end
let step_down_db = gain_hg1_db - gain_lg_db
let step_up_db = gain_hg2_db - gain_lg_db
let step_db = step_down_db
if abs(step_up_db - 12) > abs(step_down_db - 12)
  let step_db = step_up_db
end
let gain_hg3_db = db(2*out_hg3/emf_hg3)
let gain_mg_db = db(2*out_mg/emf_mg)
let gain_hg4_db = db(2*out_hg4/emf_hg4)
let step_mg_down_db = gain_hg3_db - gain_mg_db
let step_mg_up_db = gain_hg4_db - gain_mg_db
let step_mg_db = step_mg_up_db
if abs(step_mg_down_db - 6) > abs(step_mg_up_db - 6)
  let step_mg_db = step_mg_down_db
end
let power_mw = 1e3*tran1.vdd_avg*(tran1.macro_avg + tran1.leg_avg)
let i_leg_ua = 1e6*tran1.leg_avg
let i_m1_ma = 1e3*tran1.m1_avg
let m1_vds_v = tran1.m1_vds
let m1_vdsat_v = tran1.m1_vdsat
let m1_vds_margin_v = m1_vds_v - m1_vdsat_v
echo "gain_hg1_db = $&gain_hg1_db"
echo "gain_hg2_db = $&gain_hg2_db"
echo "gain_hg_db = $&gain_hg_db"
echo "gain_lg_db = $&gain_lg_db"
echo "step_down_db = $&step_down_db"
echo "step_up_db = $&step_up_db"
echo "step_db = $&step_db"
echo "gain_mg_db = $&gain_mg_db"
echo "step_mg_up_db = $&step_mg_up_db"
echo "step_mg_down_db = $&step_mg_down_db"
echo "step_mg_db = $&step_mg_db"
echo "power_mw = $&power_mw"
echo "i_m1_ma = $&i_m1_ma"
echo "i_leg_ua = $&i_leg_ua"
echo "m1_vds_v = $&m1_vds_v"
echo "m1_vdsat_v = $&m1_vdsat_v"
echo "m1_vds_margin_v = $&m1_vds_margin_v"
.endc

.end
