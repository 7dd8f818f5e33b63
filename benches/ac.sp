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
Xbed     rfin rfout mode_in vdd  testbed

.control
set num_threads=1

* ----------------------------------------------------------------------------
* High gain
* ----------------------------------------------------------------------------
op
ac lin 161 2.0e9 2.8e9
let gain = db(2*v(xbed.xmixer.gate)/v(emf))
let zin = v(src)/(-i(Vemf))
let s11 = db((zin-50)/(zin+50))
meas ac gain_hg_db find gain at=2.44e9
meas ac s11_hg_db max s11 from=2.40e9 to=2.48e9

* ----------------------------------------------------------------------------
* Low gain
* ----------------------------------------------------------------------------
alterparam hg_level = 0
reset
op
ac lin 161 2.0e9 2.8e9
let gain = db(2*v(xbed.xmixer.gate)/v(emf))
let zin = v(src)/(-i(Vemf))
let s11 = db((zin-50)/(zin+50))
meas ac gain_lg_db find gain at=2.44e9
meas ac s11_lg_db max s11 from=2.40e9 to=2.48e9

let gain_step_db = ac1.gain_hg_db - gain_lg_db
echo "gain_step_db = $&gain_step_db"
.endc

.end
