* cicada-rx sweep testbench: gain and S11 from 1.5 to 3.5 GHz, both modes
* ============================================================================
* sweep.sp   gain and S11 against frequency, supply power, both modes
* ============================================================================
* Each mode writes sweep_hg.dat or sweep_lg.dat in the run folder, with the
* columns frequency, gain and S11 (Hz, dB, dB).

.include ../benches/fixtures.spice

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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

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
  let power = 1e3*v(xbed.supply)*(i(v.xbed.vmacro) + i(v.xbed.vleg))
  echo "power_{$mode}_mw = $&power"
  let m1 = 1e3*i(l.xbed.xdut.xsource.lcoil)
  echo "m1_{$mode}_ma = $&m1"

  ac lin 201 1.5e9 3.5e9
  let gain = db(2*v(xbed.xmixer.gate)/v(emf))
  let zin = v(src)/(-i(Vemf))
  let s11 = db((zin-50)/(zin+50))
  wrdata sweep_{$mode}.dat gain s11

  meas ac gain_peak_{$mode}_db max gain
  meas ac peak_{$mode}_hz max_at gain
  let relative = gain - gain_peak_{$mode}_db
  meas ac band_low_{$mode}_hz when relative=-3 rise=1
  meas ac band_high_{$mode}_hz when relative=-3 fall=last
  meas ac match_low_{$mode}_hz when s11=-10 fall=1
  meas ac match_high_{$mode}_hz when s11=-10 rise=last
end
.endc

.end
