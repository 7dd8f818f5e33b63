* cicada-rx ac testbench: gain, gain step and input match in every mode
* ============================================================================
* ac.sp   gain, gain step, S11 and tank peak, full bias and wake-up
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
Venable  enable_in 0  {vdd}
Xbed     rfin rfout mode_in wake_in enable_in vdd  testbed
* test current into the tank, off but for the tank run
Itank    0 rfout  dc 0 ac 0

* ----------------------------------------------------------------------------
* Trim plate overlap
* ----------------------------------------------------------------------------
* Magic counts the metal4-over-metal3 overlap (84 aF/um2) across the whole
* trim between its plates, although the top plate shields it. mim_overlap = 1
* takes it back out with this negative capacitor on the extracted macro's
* nets. trim_side must follow CTRIM in xschem/cicada_load.sch.
.param mim_overlap = 0
.param trim_side   = 11.05
Coverlap  rfout xbed.xdut.xmacro.xload_trim_foot  {-mim_overlap*84e-18*trim_side*trim_side}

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

* ----------------------------------------------------------------------------
* Tank and gain peaks, high gain
* ----------------------------------------------------------------------------
* The tank peak is that of the impedance at RFOUT. The gain peaks lower,
* where the input match pulls it. Each peak is the largest value on a 1 MHz
* grid. A peak beyond the sweep reads as the sweep's edge, which fails
* tank_centre, where a search for a zero slope would find nothing and void
* the run.
alterparam hg_level = 1
reset
ac lin 1001 2.0e9 3.0e9
let gain = db(2*v(xbed.xmixer.gate)/v(emf))
meas ac gain_peak_hz max_at gain

alter Vemf acmag = 0
alter Itank acmag = 1
ac lin 1001 2.0e9 3.0e9
let impedance = db(v(rfout))
meas ac tank_peak_hz max_at impedance
alter Vemf acmag = 1
alter Itank acmag = 0

let gain_peak_ghz = ac3.gain_peak_hz/1e9
let tank_peak_ghz = ac4.tank_peak_hz/1e9
echo "gain_peak_ghz = $&gain_peak_ghz"
echo "tank_peak_ghz = $&tank_peak_ghz"

* ----------------------------------------------------------------------------
* Wake-up, high gain then low gain
* ----------------------------------------------------------------------------
alterparam wu_level = 1
foreach level 1 0
  set mode = wu
  if $level = 0
    set mode = wu_lg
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

let gain_step_wu_db = ac5.gain_wu_db - ac6.gain_wu_lg_db
echo "gain_step_wu_db = $&gain_step_wu_db"
.endc

.end
