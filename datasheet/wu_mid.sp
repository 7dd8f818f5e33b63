* cicada-rx edge testbench: WU held at mid-rail
* ============================================================================
* wu_mid.sp   gain, supply current and switching levels of WU, HG high
* ============================================================================
* WU is driven straight from a source, not through the mode buffer, so that
* it can rest at mid-rail. A copy of the mode driver on a supply of its own,
* with its HG input high, gives the through-current of the WU inverters.

.include ../benches/fixtures.spice

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------
Vemf       emf 0  dc 0 ac 1
Rsource    emf src  50
Xboard     src rfin 0  board

Vsupply    supply 0  {vdd}
Xfeed      supply vdd  supply_feed
Iref       diode 0  {iref}
Xreference vdd diode leg  reference_mirror
Vleg       leg ibias  0
Vhg        hg 0  {vdd}
Vmg        mg 0  {mg_level*vdd}
Vwu        wu 0  {wu_level*vdd}
Ven        en 0  {vdd}
Vmacro     vdd macro_vdd  0
Xdut       rfin rfout hg mg wu en ibias macro_vdd 0  cicada_lna
Vmixer     mvdd 0  1.8
Xmixer     rfout mvdd 0  mixer_load

* driver copy
Vdriver    driver_vdd 0  {vdd}
Xreplica   driver_vdd replica_hi replica_lo 0 replica_mid wu replica_wake replica_spoil driver_vdd replica_enable replica_disable driver_vdd 0  mode_driver

.control
set num_threads=1

* ----------------------------------------------------------------------------
* WU low, at mid-rail, high
* ----------------------------------------------------------------------------
foreach level 0 0.5 1
  set state = full
  if $level = 0.5
    set state = mid
  end
  if $level = 1
    set state = wake
  end
  alterparam wu_level = $level
  reset

  op
  let supply_ma = 1e3*i(Vmacro)
  let driver_ma = -1e3*i(Vdriver)
  let m1_ma = 1e3*i(l.xdut.xsource.lcoil)
  let wake_v = v(xdut.xmacro.wake)
  let spoil_v = v(xdut.xmacro.spoil)
  let power = 1e3*v(supply)*(i(Vmacro) + i(Vleg))
  let rail = v(supply)
  set rail = "$&rail"
  echo "supply_{$state}_ma = $&supply_ma"
  echo "driver_{$state}_ma = $&driver_ma"
  echo "m1_{$state}_ma = $&m1_ma"
  echo "wake_{$state}_v = $&wake_v"
  echo "spoil_{$state}_v = $&spoil_v"
  echo "power_{$state}_mw = $&power"

  ac lin 1 2.44e9 2.44e9
  let gain = db(2*v(xmixer.gate)/v(emf))
  let zin = v(src)/(-i(Vemf))
  let s11 = db((zin-50)/(zin+50))
  echo "gain_{$state}_db = $&gain"
  echo "s11_{$state}_db = $&s11"
end

* ----------------------------------------------------------------------------
* Switching levels of the driver
* ----------------------------------------------------------------------------
dc Vwu 0 $rail 0.005
let half = v(driver_vdd)/2
let driver = -1e3*i(Vdriver)
meas dc wu_switch_wake_v when v(replica_wake)=half
meas dc wu_switch_spoil_v when v(replica_spoil)=half
meas dc wu_driver_peak_ma max driver
.endc

.end
