* cicada-rx edge testbench: IBIAS left open, both modes
* ============================================================================
* ibias_open.sp   gain, supply current and bias with no reference current
* ============================================================================
* The parts of the testbed are placed here so that the reference current can
* be set to zero, which turns the reference leg off and leaves IBIAS open.
* The first pass runs with the 100 uA reference for comparison and the
* second with the pin open.

.include ../benches/fixtures.spice

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------
.param hg_level  = 1
.param reference = 100u

Vemf       emf 0  dc 0 ac 1
Rsource    emf src  50
Xboard     src rfin 0  board

Vsupply    supply 0  {vdd}
Xfeed      supply vdd  supply_feed
Ireference diode 0  {reference}
Xreference vdd diode ibias  reference_mirror
Vmode      mode_in 0  {hg_level*vdd}
Vmid       mid_in 0  {mg_level*vdd}
Vwake      wake_in 0  {wu_level*vdd}
Venable    enable_in 0  {vdd}
Xmode      mode_in hg vdd 0  mode_drive
Xmid       mid_in mg vdd 0  mode_drive
Xwake      wake_in wu vdd 0  mode_drive
Xenable    enable_in en vdd 0  mode_drive
Vmacro     vdd macro_vdd  0
Xdut       rfin rfout hg mg wu en ibias macro_vdd 0  cicada_lna
Vmixer     mvdd 0  1.8
Xmixer     rfout mvdd 0  mixer_load

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Reference current, then IBIAS open
* ----------------------------------------------------------------------------
foreach current 100u 0
  set case = ref
  if $current = 0
    set case = open
  end
  alterparam reference = $current

  foreach level 1 0
    set mode = hg
    if $level = 0
      set mode = lg
    end
    alterparam hg_level = $level
    reset

    op
    let supply_ma = 1e3*i(Vmacro)
    let m1_ma = 1e3*i(l.xdut.xsource.lcoil)
    let ibias_v = v(ibias)
    let gate_v = v(xdut.xmacro.gate)
    echo "supply_{$case}_{$mode}_ma = $&supply_ma"
    echo "m1_{$case}_{$mode}_ma = $&m1_ma"
    echo "ibias_{$case}_{$mode}_v = $&ibias_v"
    echo "gate_{$case}_{$mode}_v = $&gate_v"

    ac lin 1 2.44e9 2.44e9
    let gain = db(2*v(xmixer.gate)/v(emf))
    let zin = v(src)/(-i(Vemf))
    let s11 = db((zin-50)/(zin+50))
    echo "gain_{$case}_{$mode}_db = $&gain"
    echo "s11_{$case}_{$mode}_db = $&s11"
  end
end
.endc

.end
