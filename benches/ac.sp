* cicada-rx ac testbench: gain, gain steps and input match in every mode
* ============================================================================
* ac.sp   gain, gain steps, S11 and tank peak, every on state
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
Vmid     mid_in 0  {mg_level*vdd}
Vwake    wake_in 0  {wu_level*vdd}
Venable  enable_in 0  {vdd}
Xbed     rfin rfout mode_in mid_in wake_in enable_in vdd  testbed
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
.param trim_side   = 9.4
Coverlap  rfout xbed.xdut.xmacro.xload_trim_foot  {-mim_overlap*84e-18*trim_side*trim_side}

.control
set num_threads=1

* ----------------------------------------------------------------------------
* High gain with MG low and high, mid gain, low gain
* ----------------------------------------------------------------------------
* HG high selects high gain whatever MG says, so gain_hg_db and s11_hg_db are
* the worse of the two MG levels. A mid bar left on in high gain then fails
* gain_hg and step_mg.
foreach state 1 2 3 4
  if $state = 1
    set mode = hg_mg_low
    alterparam hg_level = 1
    alterparam mg_level = 0
  end
  if $state = 2
    set mode = hg_mg_high
    alterparam mg_level = 1
  end
  if $state = 3
    set mode = mg
    alterparam hg_level = 0
  end
  if $state = 4
    set mode = lg
    alterparam mg_level = 0
  end
  reset
  ac lin 17 2.40e9 2.48e9
  let gain = db(2*v(xbed.xmixer.gate)/v(emf))
  let zin = v(src)/(-i(Vemf))
  let s11 = db((zin-50)/(zin+50))
  meas ac gain_{$mode}_db find gain at=2.44e9
  meas ac s11_{$mode}_db max s11 from=2.40e9 to=2.48e9
end

let gain_hg_db = min(ac1.gain_hg_mg_low_db, ac2.gain_hg_mg_high_db)
let s11_hg_db = max(ac1.s11_hg_mg_low_db, ac2.s11_hg_mg_high_db)
let gain_step_db = gain_hg_db - ac4.gain_lg_db
let gain_step_mg_db = gain_hg_db - ac3.gain_mg_db
echo "gain_hg_db = $&gain_hg_db"
echo "s11_hg_db = $&s11_hg_db"
echo "gain_step_db = $&gain_step_db"
echo "gain_step_mg_db = $&gain_step_mg_db"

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

let gain_peak_ghz = ac5.gain_peak_hz/1e9
let tank_peak_ghz = ac6.tank_peak_hz/1e9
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

let gain_step_wu_db = ac7.gain_wu_db - ac8.gain_wu_lg_db
echo "gain_step_wu_db = $&gain_step_wu_db"
.endc

.end
