* cicada-rx power-down testbench: off current, turn-off and turn-on
* ============================================================================
* pd.sp   power-down current, turn-on, turn-off and IBIAS pin
* ============================================================================
* EN falls at 0.5 us and rises at 2 us into high gain. It falls again at
* 3.5 us, WU rises at 3.6 us while the macro is off, and EN rises at 5 us into
* wake-up. The first state, on from the operating point, holds 0.5 us and
* every later one 1.5 us. Every figure is taken from a state's last 0.4 or
* 0.5 us of transient. No RF tone.

.include fixtures.spice

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------
Rsource  src 0  50
Xboard   src rfin 0  board

Vmode    mode_in 0    {vdd}
Vmid     mid_in 0    {mg_level*vdd}
Vwake    wake_in 0    pwl(0 0 3.6u 0 3.6002u {vdd})
Venable  enable_in 0  pwl(0 {vdd} 0.5u {vdd} 0.5002u 0 2u 0 2.0002u {vdd}
+                         3.5u {vdd} 3.5002u 0 5u 0 5.0002u {vdd})
Xbed     rfin rfout mode_in mid_in wake_in enable_in vdd  testbed

.control
set num_threads=1
save i(l.xbed.xdut.xsource.lcoil) i(v.xbed.vmacro) i(v.xbed.vleg) v(xbed.supply)
+ v(xbed.ibias) v(xbed.xdut.xmacro.gate) v(xbed.xdut.xmacro.spoil) v(enable_in)
tran 2n 6.5u 0 2n

* waveforms for the datasheet's power-down plot
set wr_singlescale
set wr_vecnames
option numdgt=7
let en = v(enable_in)
let ibias = v(xbed.ibias)
let gate = v(xbed.xdut.xmacro.gate)
let m1_ma = 1e3*i(l.xbed.xdut.xsource.lcoil)
let supply_ua = 1e6*(abs(i(v.xbed.vmacro)) + abs(i(v.xbed.vleg)))
wrdata pd.dat en ibias gate m1_ma supply_ua

* ----------------------------------------------------------------------------
* Settled states
* ----------------------------------------------------------------------------
* On in high gain at the start, off with WU low, on in high gain, off with
* WU high, on in wake-up
meas tran m1_on avg i(l.xbed.xdut.xsource.lcoil) from=0.1u to=0.5u
meas tran ibias_on avg v(xbed.ibias) from=0.1u to=0.5u
meas tran gate_on avg v(xbed.xdut.xmacro.gate) from=0.1u to=0.5u

meas tran vdd_pd avg i(v.xbed.vmacro) from=1.5u to=2u
meas tran leg_pd avg i(v.xbed.vleg) from=1.5u to=2u
meas tran m1_pd avg i(l.xbed.xdut.xsource.lcoil) from=1.5u to=2u
meas tran ibias_pd avg v(xbed.ibias) from=1.5u to=2u
meas tran gate_pd avg v(xbed.xdut.xmacro.gate) from=1.5u to=2u

meas tran m1_hg avg i(l.xbed.xdut.xsource.lcoil) from=3u to=3.5u
meas tran ibias_hg avg v(xbed.ibias) from=3u to=3.5u

meas tran vdd_pd_wu avg i(v.xbed.vmacro) from=4.5u to=5u
meas tran leg_pd_wu avg i(v.xbed.vleg) from=4.5u to=5u
meas tran spoil_pd_wu avg v(xbed.xdut.xmacro.spoil) from=4.5u to=5u

meas tran m1_wu avg i(l.xbed.xdut.xsource.lcoil) from=6u to=6.5u
meas tran ibias_wu avg v(xbed.ibias) from=6u to=6.5u
meas tran vdd_avg avg v(xbed.supply) from=6u to=6.5u

* ----------------------------------------------------------------------------
* Turn-off and turn-on
* ----------------------------------------------------------------------------
* The last sample outside the band after each EN edge gives its time, so
* an overshoot that leaves the band late counts.
let current = i(l.xbed.xdut.xsource.lcoil)
let off_window = (time gt 0.5u) * (time lt 2u)
let hg_window = (time gt 2u) * (time lt 3.5u)
let wu_window = time gt 5u
let above_off = off_window * (abs(current) gt 0.01*m1_on)
let outside_hg = hg_window * (abs(current - m1_hg) gt 0.02*m1_hg)
let outside_wu = wu_window * (abs(current - m1_wu) gt 0.02*m1_wu)
let pd_turn_off_ns = 1e9*(vecmax(above_off*time) - 0.5u)
let turn_on_hg_ns = 1e9*(vecmax(outside_hg*time) - 2u)
let turn_on_wu_ns = 1e9*(vecmax(outside_wu*time) - 5u)

* A macro that stays off settles within 2 % of nothing at once. M1 must
* carry 0.1 mA (a quarter of its wake-up current) for an edge to count, or
* the edge reads as its whole window of 1500 ns.
let on_start = m1_on gt 0.1m
let on_hg = m1_hg gt 0.1m
let on_wu = m1_wu gt 0.1m
let pd_turn_off_ns = on_start*pd_turn_off_ns + (1 - on_start)*1500
let turn_on_hg_ns = on_hg*turn_on_hg_ns + (1 - on_hg)*1500
let turn_on_wu_ns = on_wu*turn_on_wu_ns + (1 - on_wu)*1500
let pd_turn_on_ns = max(turn_on_hg_ns, turn_on_wu_ns)

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* The macro's VDD current and the reference leg's current into IBIAS are
* added as magnitudes, in the worse of the two power-down states.
let pd_current_hg_ua = 1e6*(abs(vdd_pd) + abs(leg_pd))
let pd_current_wu_ua = 1e6*(abs(vdd_pd_wu) + abs(leg_pd_wu))
let pd_current_ua = max(pd_current_hg_ua, pd_current_wu_ua)
let ibias_pin_v = max(max(ibias_on, ibias_hg), ibias_wu)
let spoil_pd_ratio = spoil_pd_wu/vdd_avg
let i_m1_on_ma = 1e3*m1_on
let i_m1_wu_ma = 1e3*m1_wu
let i_m1_pd_na = 1e9*m1_pd
let gate_on_v = gate_on
let gate_pd_v = gate_pd
let ibias_pd_v = ibias_pd
echo "pd_current_ua = $&pd_current_ua"
echo "pd_current_hg_ua = $&pd_current_hg_ua"
echo "pd_current_wu_ua = $&pd_current_wu_ua"
echo "pd_turn_on_ns = $&pd_turn_on_ns"
echo "turn_on_hg_ns = $&turn_on_hg_ns"
echo "turn_on_wu_ns = $&turn_on_wu_ns"
echo "pd_turn_off_ns = $&pd_turn_off_ns"
echo "ibias_pin_v = $&ibias_pin_v"
echo "ibias_pd_v = $&ibias_pd_v"
echo "gate_on_v = $&gate_on_v"
echo "gate_pd_v = $&gate_pd_v"
echo "i_m1_on_ma = $&i_m1_on_ma"
echo "i_m1_wu_ma = $&i_m1_wu_ma"
echo "i_m1_pd_na = $&i_m1_pd_na"
echo "spoil_pd_ratio = $&spoil_pd_ratio"
.endc

.end
