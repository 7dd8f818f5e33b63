* cicada-rx edge testbench: HG held at mid-rail
* ============================================================================
* hg_mid.sp   gain, supply current and switching levels of HG
* ============================================================================
* HG is driven straight from a source, not through the mode buffer, so that
* it can rest at mid-rail. A copy of the mode driver on a supply of its own
* gives the driver's through-current, because its loads (the cascode gates)
* draw no DC current.

.include ../benches/fixtures.spice

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------
.param hg_level = 1

Vemf       emf 0  dc 0 ac 1
Rsource    emf src  50
Xboard     src rfin 0  board

Vsupply    supply 0  {vdd}
Xfeed      supply vdd  supply_feed
Iref       diode 0  {iref}
Xreference vdd diode leg  reference_mirror
Vleg       leg ibias  0
Vhg        hg 0  {hg_level*vdd}
Vmg        mg 0  {mg_level*vdd}
Vwu        wu 0  {wu_level*vdd}
Ven        en 0  {vdd}
Vmacro     vdd macro_vdd  0
Xdut       rfin rfout hg mg wu en ibias macro_vdd 0  cicada_lna
Vmixer     mvdd 0  1.8
Xmixer     rfout mvdd 0  mixer_load

* driver copy
Vdriver    driver_vdd 0  {vdd}
Xreplica   hg replica_hi replica_lo 0 replica_mid 0 replica_wake replica_spoil driver_vdd replica_enable replica_disable driver_vdd 0  mode_driver

.control
set num_threads=1

* ----------------------------------------------------------------------------
* HG high, at mid-rail, low
* ----------------------------------------------------------------------------
foreach level 1 0.5 0
  set mode = hg
  if $level = 0.5
    set mode = mid
  end
  if $level = 0
    set mode = lg
  end
  alterparam hg_level = $level
  reset

  op
  let supply_ma = 1e3*i(Vmacro)
  let driver_ma = -1e3*i(Vdriver)
  let m1_ma = 1e3*i(l.xdut.xsource.lcoil)
  let cg_hi_v = v(xdut.xmacro.cg_hi)
  let cg_lo_v = v(xdut.xmacro.cg_lo)
  let power = 1e3*v(supply)*(i(Vmacro) + i(Vleg))
  let rail = v(supply)
  set rail = "$&rail"
  echo "supply_{$mode}_ma = $&supply_ma"
  echo "driver_{$mode}_ma = $&driver_ma"
  echo "m1_{$mode}_ma = $&m1_ma"
  echo "cg_hi_{$mode}_v = $&cg_hi_v"
  echo "cg_lo_{$mode}_v = $&cg_lo_v"
  echo "power_{$mode}_mw = $&power"

  ac lin 1 2.44e9 2.44e9
  let gain = db(2*v(xmixer.gate)/v(emf))
  let zin = v(src)/(-i(Vemf))
  let s11 = db((zin-50)/(zin+50))
  echo "gain_{$mode}_db = $&gain"
  echo "s11_{$mode}_db = $&s11"
end

* ----------------------------------------------------------------------------
* Switching levels of the driver
* ----------------------------------------------------------------------------
dc Vhg 0 $rail 0.005
let half = v(driver_vdd)/2
let driver = -1e3*i(Vdriver)
meas dc hg_switch_hi_v when v(replica_hi)=half
meas dc hg_switch_lo_v when v(replica_lo)=half
meas dc driver_peak_ma max driver
.endc

.end
