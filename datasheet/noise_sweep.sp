* cicada-rx noise sweep testbench: NF from 2.0 to 2.9 GHz, both modes
* ============================================================================
* noise_sweep.sp   noise figure at 50 ohm against frequency, both modes
* ============================================================================
* The source resistor is noiseless and 4kT0Rs is added with T0 = 290 K, as in
* benches/noise.sp. Each mode writes noise_hg.dat or noise_lg.dat (Hz, dB),
* and the 2.44 GHz densities go to nf.py as inoise_50 and inoise_lg.

.include ../benches/fixtures.spice

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------
.param hg_level = 1

Vemf     emf 0  dc 0 ac 1
Rsource  emf src  50 noisy=0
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
  set tag = 50
  if $level = 0
    set mode = lg
    set tag = lg
  end
  alterparam hg_level = $level
  reset

  * noise leaves the integrated plot current, and the spectrum is the one before
  noise v(xbed.xmixer.gate) Vemf lin 91 2.0e9 2.9e9
  setplot previous
  let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
  wrdata noise_{$mode}.dat nf

  * point 44 is 2.44 GHz
  let density = inoise_spectrum[44]
  echo "inoise_{$tag} = $&density"
  echo "rsource_{$tag} = 50"
  let nf_min = vecmin(nf)
  echo "nf_min_{$mode}_db = $&nf_min"
end
.endc

.end
