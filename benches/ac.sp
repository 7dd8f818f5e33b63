* cicada-rx ac testbench: gain, gain step and input match in both modes
* ============================================================================
* ac.sp   gain, gain step and S11, both modes
* ============================================================================

.include fixtures.spice

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------
.param hg_level = 1

Vemf     emf 0  dc 0 ac 1
Rsource  emf src  50
Xboard   src rfin 0  board

Vmode    mode_in 0  {hg_level*vdd}
Vwake    wake_in 0  {wu_level*vdd}
Xbed     rfin rfout mode_in wake_in vdd  testbed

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
  ac lin 17 2.40e9 2.48e9
  let gain = db(2*v(xbed.xmixer.gate)/v(emf))
  let zin = v(src)/(-i(Vemf))
  let s11 = db((zin-50)/(zin+50))
  meas ac gain_{$mode}_db find gain at=2.44e9
  meas ac s11_{$mode}_db max s11 from=2.40e9 to=2.48e9
end

let gain_step_db = ac1.gain_hg_db - ac2.gain_lg_db
echo "gain_step_db = $&gain_step_db"
.endc

.end
