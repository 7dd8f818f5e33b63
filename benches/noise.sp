* cicada-rx noise testbench: noise figure at 2.44 GHz, high gain, wake-up, mid gain
* ============================================================================
* noise.sp   noise figure at 2.44 GHz, nearby sources, wake-up, mid gain
* ============================================================================
* The source resistor is noiseless, and nf.py adds 4kT0Rs with T0 = 290 K.
* That holds the source at 290 K while the circuit runs at the corner
* temperature. The series L and C are the reactive part of the source and
* stay near zero reactance until altered.

.include fixtures.spice

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------
.param hg_level = 1

Vemf     emf 0  dc 0 ac 1
Rsource  emf s1  50 noisy=0
Lsource  s1 s2  1e-15
Csource  s2 src  1
* noiseless DC path for the pad node, which Csource and the DC block isolate
Rfloat   src 0  1e9 noisy=0
Xboard   src rfin 0  board

Vmode    mode_in 0  {hg_level*vdd}
Vmid     mid_in 0  {mg_level*vdd}
Vwake    wake_in 0  {wu_level*vdd}
Venable  enable_in 0  {vdd}
Xbed     rfin rfout mode_in mid_in wake_in enable_in vdd  testbed

.control
set num_threads=1
let omega = 2*pi*2.44e9

* ----------------------------------------------------------------------------
* Matched source, 50 ohm
* ----------------------------------------------------------------------------
noise v(xbed.xmixer.gate) Vemf lin 1 2.44e9 2.44e9
let density = inoise_spectrum
echo "inoise_50 = $&density"
echo "rsource_50 = 50"

* ----------------------------------------------------------------------------
* Resistive sources, 35 and 70 ohm
* ----------------------------------------------------------------------------
alter Rsource = 35
noise v(xbed.xmixer.gate) Vemf lin 1 2.44e9 2.44e9
let density = inoise_spectrum
echo "inoise_r35 = $&density"
echo "rsource_r35 = 35"

alter Rsource = 70
noise v(xbed.xmixer.gate) Vemf lin 1 2.44e9 2.44e9
let density = inoise_spectrum
echo "inoise_r70 = $&density"
echo "rsource_r70 = 70"

* ----------------------------------------------------------------------------
* Reactive sources, 50 +/- j25 ohm
* ----------------------------------------------------------------------------
alter Rsource = 50
let value = 25/omega
alter Lsource = $&value
noise v(xbed.xmixer.gate) Vemf lin 1 2.44e9 2.44e9
let density = inoise_spectrum
echo "inoise_x25p = $&density"
echo "rsource_x25p = 50"

alter Lsource = 1e-15
let value = 1/(omega*25)
alter Csource = $&value
noise v(xbed.xmixer.gate) Vemf lin 1 2.44e9 2.44e9
let density = inoise_spectrum
echo "inoise_x25n = $&density"
echo "rsource_x25n = 50"

* ----------------------------------------------------------------------------
* Wake-up, matched source
* ----------------------------------------------------------------------------
alterparam wu_level = 1
reset
alter Csource = 1
noise v(xbed.xmixer.gate) Vemf lin 1 2.44e9 2.44e9
let density = inoise_spectrum
echo "inoise_wu = $&density"
echo "rsource_wu = 50"

* ----------------------------------------------------------------------------
* Mid gain, matched source
* ----------------------------------------------------------------------------
alterparam wu_level = 0
alterparam hg_level = 0
alterparam mg_level = 1
reset
alter Csource = 1
noise v(xbed.xmixer.gate) Vemf lin 1 2.44e9 2.44e9
let density = inoise_spectrum
echo "inoise_mg = $&density"
echo "rsource_mg = 50"
.endc

.end
