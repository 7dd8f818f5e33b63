* cicada-rx settle testbench: wake-up mode changes with no RF input
* ============================================================================
* settle.sp   M1 settling, spoiler order and wake-up power
* ============================================================================

.include fixtures.spice

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------
* WU rises at 50 ns and falls at 1.05 us, and each state runs for 1 us.
Rsource  src 0  50
Xboard   src rfin 0  board

Vmode    mode_in 0  {vdd}
Vmid     mid_in 0  {mg_level*vdd}
Vwake    wake_in 0  pwl(0 0 50n 0 50.2n {vdd} 1.05u {vdd} 1.0502u 0)
Venable  enable_in 0  {vdd}
Xbed     rfin rfout mode_in mid_in wake_in enable_in vdd  testbed

.control
set num_threads=1
save i(l.xbed.xdut.xsource.lcoil) i(v.xbed.vmacro) i(v.xbed.vleg) v(xbed.supply) v(xbed.xdut.xmacro.spoil)
+ v(wake_in) v(xbed.xdut.xmacro.wake) v(xbed.xdut.xmacro.gate)
tran 1n 2.05u 0 1n

* waveforms for the datasheet's mode-change plot
set wr_singlescale
set wr_vecnames
option numdgt=7
let wu = v(wake_in)
let wake = v(xbed.xdut.xmacro.wake)
let spoil = v(xbed.xdut.xmacro.spoil)
let gate = v(xbed.xdut.xmacro.gate)
let m1_ma = 1e3*i(l.xbed.xdut.xsource.lcoil)
wrdata settle.dat wu wake spoil gate m1_ma

* ----------------------------------------------------------------------------
* Final values, the last 100 ns of each state
* ----------------------------------------------------------------------------
meas tran wu_final avg i(l.xbed.xdut.xsource.lcoil) from=0.95u to=1.05u
meas tran full_final avg i(l.xbed.xdut.xsource.lcoil) from=1.95u to=2.05u
meas tran macro_avg avg i(v.xbed.vmacro) from=0.95u to=1.05u
meas tran leg_avg avg i(v.xbed.vleg) from=0.95u to=1.05u
meas tran vdd_avg avg v(xbed.supply) from=0.95u to=1.05u

* ----------------------------------------------------------------------------
* Settling to 2 %
* ----------------------------------------------------------------------------
* The last sample outside the band in each state gives its settling time.
let current = i(l.xbed.xdut.xsource.lcoil)
let rising = (time gt 50n) * (time lt 1.05u)
let falling = time gt 1.05u
let outside_up = rising * (abs(current - wu_final) gt 0.02*wu_final)
let outside_down = falling * (abs(current - full_final) gt 0.02*full_final)
let settle_up_ns = 1e9*(vecmax(outside_up*time) - 50n)
let settle_down_ns = 1e9*(vecmax(outside_down*time) - 1.05u)
let settle_ns = max(settle_up_ns, settle_down_ns)

* ----------------------------------------------------------------------------
* Order of events
* ----------------------------------------------------------------------------
* The spoiler must be raised only once M1 is close to its wake-up current,
* and restored before M1 leaves it. The ratio at each spoiler edge bounds
* the late state of the sparam bench.
let half = vdd_avg/2
meas tran spoil_up when v(xbed.xdut.xmacro.spoil)=$&half rise=1 from=50n to=1.05u
meas tran spoil_down when v(xbed.xdut.xmacro.spoil)=$&half fall=1 from=1.05u to=2.05u
meas tran current_up find i(l.xbed.xdut.xsource.lcoil) at=$&spoil_up
meas tran current_down find i(l.xbed.xdut.xsource.lcoil) at=$&spoil_down
let leave_level = 1.1*wu_final
meas tran leave_down when i(l.xbed.xdut.xsource.lcoil)=$&leave_level rise=1 from=1.05u to=2.05u
let outside_near = rising * (abs(current - wu_final) gt 0.1*wu_final)
let near_up_ns = 1e9*(vecmax(outside_near*time) - 50n)
let spoil_up_ns = 1e9*(spoil_up - 50n)
let spoil_down_ns = 1e9*(spoil_down - 1.05u)
let leave_down_ns = 1e9*(leave_down - 1.05u)
let spoil_current_ratio = max(current_up, current_down)/wu_final

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let power_wu_mw = 1e3*vdd_avg*(macro_avg + leg_avg)
let i_m1_ma = 1e3*wu_final
let i_m1_full_ma = 1e3*full_final
echo "power_wu_mw = $&power_wu_mw"
echo "i_m1_ma = $&i_m1_ma"
echo "i_m1_full_ma = $&i_m1_full_ma"
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"
echo "settle_ns = $&settle_ns"
echo "spoil_up_ns = $&spoil_up_ns"
echo "near_up_ns = $&near_up_ns"
echo "spoil_down_ns = $&spoil_down_ns"
echo "leave_down_ns = $&leave_down_ns"
echo "spoil_current_ratio = $&spoil_current_ratio"
.endc

.end
