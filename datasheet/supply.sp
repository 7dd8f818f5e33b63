* cicada-rx edge testbench: gain, match, noise and power at one supply
* ============================================================================
* supply.sp   gain, gain step, S11, NF and power, both modes
* ============================================================================
* Run at the supply edges with --at vdd. The source resistor is noiseless,
* and nf.py adds 4kT0Rs with T0 = 290 K to inoise_50 (high gain).

.include ../benches/fixtures.spice

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------
.param hg_level = 1

Vemf     emf 0  dc 0 ac 1
Rsource  emf src  50 noisy=0
Xboard   src rfin 0  board

Vmode    mode_in 0  {hg_level*vdd}
Xbed     rfin rfout mode_in vdd  testbed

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

  op
  let power = 1e3*v(xbed.supply)*(-i(v.xbed.vsupply) + 100u)
  echo "power_{$mode}_mw = $&power"

  ac lin 17 2.40e9 2.48e9
  let gain = db(2*v(xbed.xmixer.gate)/v(emf))
  let zin = v(src)/(-i(Vemf))
  let s11 = db((zin-50)/(zin+50))
  meas ac gain_{$mode}_db find gain at=2.44e9
  meas ac s11_{$mode}_db max s11 from=2.40e9 to=2.48e9
end

let gain_step_db = ac1.gain_hg_db - ac2.gain_lg_db
echo "gain_step_db = $&gain_step_db"

* ----------------------------------------------------------------------------
* Noise at 2.44 GHz, high gain
* ----------------------------------------------------------------------------
alterparam hg_level = 1
reset
noise v(xbed.xmixer.gate) Vemf lin 1 2.44e9 2.44e9
let density = inoise_spectrum
echo "inoise_50 = $&density"
echo "rsource_50 = 50"
.endc

.end
