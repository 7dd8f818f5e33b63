* cicada-rx sparam testbench: stability factor mu from 0.1 to 10 GHz
* ============================================================================
* sparam.sp   stability factor mu and supply impedance, both modes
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
Vwake    wake_in 0  {wu_level*vdd}
Xbed     rfin rfout mode_in wake_in vdd  testbed
* ideal DC block, part of the port and not of the macro
Cport2   rfout port2  1u
Vport2   port2 0  dc 0 portnum 2 z0 50

.control
set num_threads=1

* ----------------------------------------------------------------------------
* High gain, then low gain
* ----------------------------------------------------------------------------
foreach level 1 0
  set mode = hg
  if $level = 0
    set mode = lg
  end
  alterparam hg_level = $level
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
let zvdd_max_ohm = max(ac1.zvdd_hg, ac2.zvdd_lg)
echo "zvdd_max_ohm = $&zvdd_max_ohm"
.endc

.end
