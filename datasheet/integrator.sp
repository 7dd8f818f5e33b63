* cicada-rx datasheet testbench: gain phase and supply gain in every state
* ============================================================================
* integrator.sp   gain phase and supply-to-mixer gain, every state
* ============================================================================
* The gain phase is that of the mixer-gate voltage over the source EMF at
* 2.44 GHz, less its phase in high gain, from -180 to 180 degrees. The supply gain is the mixer-gate
* voltage over a test signal on the supply side of the bond wire, with the
* EMF at rest and the source still 50 ohm.

.include ../benches/fixtures.spice

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------
.param hg_level = 1
.param en_level = 1

Vemf     emf 0  dc 0 ac 1
Rsource  emf src  50
Xboard   src rfin 0  board

Vmode    mode_in 0  {hg_level*vdd}
Vmid     mid_in 0  {mg_level*vdd}
Vwake    wake_in 0  {wu_level*vdd}
Venable  enable_in 0  {en_level*vdd}
Xbed     rfin rfout mode_in mid_in wake_in enable_in vdd  testbed

.control
set num_threads=1

* ----------------------------------------------------------------------------
* High, mid and low gain, wake-up, wake-up low gain, power-down
* ----------------------------------------------------------------------------
foreach state 1 2 3 4 5 6
  if $state = 1
    set name = hg
  end
  if $state = 2
    set name = mg
    alterparam hg_level = 0
    alterparam mg_level = 1
  end
  if $state = 3
    set name = lg
    alterparam mg_level = 0
  end
  if $state = 4
    set name = wu
    alterparam wu_level = 1
    alterparam hg_level = 1
  end
  if $state = 5
    set name = wu_lg
    alterparam hg_level = 0
  end
  if $state = 6
    set name = off
    alterparam wu_level = 0
    alterparam hg_level = 1
    alterparam en_level = 0
  end
  reset

  * gain from the EMF
  ac lin 1 2.44e9 2.44e9
  let transfer = 2*v(xbed.xmixer.gate)/v(emf)
  let gain = db(transfer)
  let angle = 180/pi*ph(transfer)
  if $state = 1
    set reference = "$&angle"
  end
  let phase = angle - ($reference)
  if phase > 180
    let phase = phase - 360
  end
  if phase <= -180
    let phase = phase + 360
  end
  echo "gain_{$name}_db = $&gain"
  echo "phase_{$name}_deg = $&phase"

  * gain from the supply, at 2.44 GHz and 1 MHz
  alter Vemf acmag = 0
  alter v.xbed.vsupply acmag = 1
  ac lin 1 2.44e9 2.44e9
  let supply = db(v(xbed.xmixer.gate)/v(xbed.supply))
  echo "vdd_gain_rf_{$name}_db = $&supply"
  ac lin 1 1e6 1e6
  let supply = db(v(xbed.xmixer.gate)/v(xbed.supply))
  echo "vdd_gain_1mhz_{$name}_db = $&supply"
  alter v.xbed.vsupply acmag = 0
  alter Vemf acmag = 1
end

.endc

.end
