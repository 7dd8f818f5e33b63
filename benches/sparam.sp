* cicada-rx sparam testbench: stability factor mu from 0.1 to 10 GHz
* ============================================================================
* sparam.sp   stability factor mu, supply impedance and S12, every mode
* ============================================================================
* Port 1 is the source side of the gate coil and port 2 is RFOUT with the
* mixer load attached, the planes of S11 and gain.

.include fixtures.spice

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------
.param hg_level = 1

Vport1   src 0  dc 0 portnum 1 z0 50
Xboard   src rfin 0  board

Iprobe   0 vdd  dc 0 ac 0
Vmode    mode_in 0  {hg_level*vdd}
Vmid     mid_in 0  {mg_level*vdd}
Vwake    wake_in 0  {wu_level*vdd}
Venable  enable_in 0  {vdd}
Xbed     rfin rfout mode_in mid_in wake_in enable_in vdd  testbed
* ideal DC block, part of the port and not of the macro
Cport2   rfout port2  1u
Vport2   port2 0  dc 0 portnum 2 z0 50

.control
set num_threads=1

* ----------------------------------------------------------------------------
* High gain, mid gain, low gain
* ----------------------------------------------------------------------------
foreach state 1 2 3
  if $state = 1
    set mode = hg
    alterparam hg_level = 1
    alterparam mg_level = 0
  end
  if $state = 2
    set mode = mg
    alterparam hg_level = 0
    alterparam mg_level = 1
  end
  if $state = 3
    set mode = lg
    alterparam mg_level = 0
  end
  reset
  sp dec 200 0.1e9 10e9
  let delta = S_1_1*S_2_2 - S_1_2*S_2_1
  let mu = (1 - abs(S_1_1)^2)/(abs(S_2_2 - delta*conj(S_1_1)) + abs(S_1_2*S_2_1))
  meas sp mu_{$mode}_min min mu
  alter Iprobe acmag = 1
  ac dec 200 1e9 4e9
  let zvdd = abs(v(vdd))
  meas ac zvdd_{$mode} max zvdd
  alter Iprobe acmag = 0
end

* The kit models neither the damping resistor's 984 poly contacts (about
* 0.62 ohm) nor the bank's channel (0.66 to 1.39 ohm by make channel), so
* the bank path carries 1.3 to 2.0 ohm more than simulated here.
let zvdd_max_ohm = max(ac1.zvdd_hg, ac3.zvdd_lg)
echo "zvdd_max_ohm = $&zvdd_max_ohm"

* ----------------------------------------------------------------------------
* Wake-up and the states of the mode change, high gain
* ----------------------------------------------------------------------------
* The reference current stands in for M1's current on its way between the
* modes. With WU high and the reference raised, the spoiler is out while M1
* still runs above its wake-up current, which the settle bench bounds (row
* wu_sequence). With WU low and the reference cut, the spoiler is in at the
* wake-up current and at about a third of the full bias. The driver must
* keep the mid bar off in wake-up, so wake-up runs again with MG high, and
* wake-up low gain closes the set.
alterparam hg_level = 1
foreach state 1 2 3 4 5 6
  if $state = 1
    set name = wu
    alterparam wu_level = 1
    alterparam iref = 100u
  end
  if $state = 2
    set name = late
    alterparam iref = 115u
  end
  if $state = 3
    set name = early
    alterparam wu_level = 0
    alterparam iref = 12u
  end
  if $state = 4
    set name = middle
    alterparam iref = 35u
  end
  if $state = 5
    set name = wu_mg
    alterparam wu_level = 1
    alterparam mg_level = 1
    alterparam iref = 100u
  end
  if $state = 6
    set name = wu_lg
    alterparam mg_level = 0
    alterparam hg_level = 0
  end
  reset
  sp dec 200 0.1e9 10e9
  let delta = S_1_1*S_2_2 - S_1_2*S_2_1
  let mu = (1 - abs(S_1_1)^2)/(abs(S_2_2 - delta*conj(S_1_1)) + abs(S_1_2*S_2_1))
  meas sp mu_{$name}_min min mu
end

let mu_wu_all_min = min(min(min(sp4.mu_wu_min, sp5.mu_late_min), min(sp6.mu_early_min, sp7.mu_middle_min)), min(sp8.mu_wu_mg_min, sp9.mu_wu_lg_min))
echo "mu_wu_all_min = $&mu_wu_all_min"

* ----------------------------------------------------------------------------
* Reverse isolation and output match in band, every on state
* ----------------------------------------------------------------------------
* High, mid and low gain, wake-up and wake-up low gain, at the full reference
* current. S22 is a datasheet figure.
foreach state 1 2 3 4 5
  if $state = 1
    set name = hg
    alterparam wu_level = 0
    alterparam mg_level = 0
    alterparam hg_level = 1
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
  reset
  sp lin 17 2.40e9 2.48e9
  let s12 = db(S_1_2)
  let s22 = db(S_2_2)
  meas sp s12_{$name}_db max s12
  meas sp s22_{$name}_db max s22
end

let s12_db = max(max(max(sp10.s12_hg_db, sp11.s12_mg_db), max(sp12.s12_lg_db, sp13.s12_wu_db)), sp14.s12_wu_lg_db)
echo "s12_db = $&s12_db"
.endc

.end
