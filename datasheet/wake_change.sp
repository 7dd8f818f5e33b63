* cicada-rx edge testbench: mode change into and out of wake-up
* ============================================================================
* wake_change.sp   M1 current, spoiler switch and wake node as WU toggles
* ============================================================================
* HG stays high and no tone is applied. WU rises at 1 us and falls at 3 us
* through the testbed's buffer. A state has settled once M1's current stays
* within 2 % of its mean over the last 0.2 us before the next edge.

.include ../benches/fixtures.spice

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------
Vemf       emf 0  dc 0
Rsource    emf src  50
Xboard     src rfin 0  board

Vmode      mode_in 0  {vdd}
Vwake      wake_in 0  pwl(0 0 1u 0 1.0001u {vdd} 3u {vdd} 3.0001u 0)
Xbed       rfin rfout mode_in wake_in vdd  testbed

.tran 0.5n 5u 0 0.5n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

save v(xbed.supply) v(wake_in) v(xbed.xdut.wake) v(xbed.xdut.spoil) v(xbed.xdut.gate) i(l.xbed.xdut.xsource.lcoil)
run
let m1_ma = 1e3*i(l.xbed.xdut.xsource.lcoil)
let rail_half = mean(v(xbed.supply))/2
set half = "$&rail_half"
let wu = v(wake_in)
let wake = v(xbed.xdut.wake)
let spoil = v(xbed.xdut.spoil)
let gate = v(xbed.xdut.gate)
wrdata wake_change.dat wu wake spoil gate m1_ma

* ----------------------------------------------------------------------------
* Settled states
* ----------------------------------------------------------------------------
meas tran m1_full_ma avg m1_ma from=0.8u to=1u
meas tran m1_wake_ma avg m1_ma from=2.8u to=3u
meas tran m1_back_ma avg m1_ma from=4.8u to=5u

* ----------------------------------------------------------------------------
* Entry, WU rising
* ----------------------------------------------------------------------------
let error_wake = abs(m1_ma - m1_wake_ma)/m1_wake_ma
meas tran entry_settled_s when error_wake=0.02 cross=last from=1u to=3u
meas tran entry_spoil_s when spoil=$half rise=1 from=1u to=3u
meas tran entry_wake_s when wake=$half rise=1 from=1u to=3u
let middle = (m1_full_ma + m1_wake_ma)/2
meas tran entry_m1_half_s when m1_ma=middle fall=1 from=1u to=3u
meas tran entry_m1_spoil_ma find m1_ma at=$&entry_spoil_s

* ----------------------------------------------------------------------------
* Exit, WU falling
* ----------------------------------------------------------------------------
let error_back = abs(m1_ma - m1_back_ma)/m1_back_ma
meas tran exit_settled_s when error_back=0.02 cross=last from=3u to=5u
meas tran exit_spoil_s when spoil=$half fall=1 from=3u to=5u
meas tran exit_wake_s when wake=$half fall=1 from=3u to=5u
meas tran exit_m1_half_s when m1_ma=middle rise=1 from=3u to=5u
meas tran exit_m1_spoil_ma find m1_ma at=$&exit_spoil_s

* ----------------------------------------------------------------------------
* Times from the WU edge
* ----------------------------------------------------------------------------
let entry_settling_ns = 1e9*(entry_settled_s - 1u)
let entry_spoil_ns = 1e9*(entry_spoil_s - 1u)
let entry_m1_half_ns = 1e9*(entry_m1_half_s - 1u)
let exit_settling_ns = 1e9*(exit_settled_s - 3u)
let exit_spoil_ns = 1e9*(exit_spoil_s - 3u)
let exit_m1_half_ns = 1e9*(exit_m1_half_s - 3u)
echo "entry_settling_ns = $&entry_settling_ns"
echo "entry_spoil_ns = $&entry_spoil_ns"
echo "entry_m1_half_ns = $&entry_m1_half_ns"
echo "exit_settling_ns = $&exit_settling_ns"
echo "exit_spoil_ns = $&exit_spoil_ns"
echo "exit_m1_half_ns = $&exit_m1_half_ns"

.endc

.end
