* cicada-rx noise ring: input noise at RFIN over a ring of source impedances
* ============================================================================
* noise_ring.sp   macro noise at the RFIN plane, source swept
* ============================================================================
* The run composes the vectors ring_r and ring_x (ohm at 2.44 GHz) and the
* sweep noise_points, noise_start and noise_stop ahead of this deck. The
* source resistor is noiseless, so the model adds 4kT0Rs with T0 = 290 K.

.include ../fixtures.spice

* ----------------------------------------------------------------------------
* Source
* ----------------------------------------------------------------------------
* Only one of Lsource and Csource carries the reactance, the other is left
* near a short at 2.44 GHz. Away from 2.44 GHz the reactance follows the
* element, and the model takes each source impedance at each frequency.
.param ring_omega = {6.283185307*2.44e9}
.param source_r   = 50
.param source_x   = 0

Vemf     emf 0  dc 0 ac 1
Rsource  emf s1  {source_r} noisy=0
Lsource  s1 s2  {source_x > 0 ? source_x/ring_omega : 1e-15}
Csource  s2 rfin  {source_x < 0 ? -1/(ring_omega*source_x) : 1}
* noiseless DC path for the pad node, which Csource isolates
Rfloat   rfin 0  1e9 noisy=0
Cpad     rfin 0  {pad_cap}

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------
.param hg_level = 1

Vmode    mode_in 0  {hg_level*vdd}
Vmid     mid_in 0  {mg_level*vdd}
Vwake    wake_in 0  {wu_level*vdd}
Venable  enable_in 0  {vdd}
Xbed     rfin rfout mode_in mid_in wake_in enable_in vdd  testbed

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------
* Every let is made in the const plot, because each noise run opens a new
* plot and a counter kept in one would be lost. A swept noise run leaves its
* integrated noise as the current plot, so the spectra are one plot back.
setplot const
let ring_index = 0
let ring_count = length(ring_r)
while ring_index < ring_count
  setplot const
  let source_r = ring_r[ring_index]
  let source_x = ring_x[ring_index]
  alterparam source_r = $&source_r
  alterparam source_x = $&source_x
  reset
  noise v(xbed.xmixer.gate) Vemf lin $&noise_points $&noise_start $&noise_stop
  setplot previous
  if ring_index = 0
    echo ring_frequencies $&frequency
  end
  echo ring_point $&ring_index $&source_r $&source_x $&inoise_spectrum
  setplot const
  let ring_index = ring_index + 1
end
echo "ring_points = $&ring_count"
.endc
