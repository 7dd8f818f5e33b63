matched 3 dB attenuator at 85 C, noise known answer
* ============================================================================
* attenuator_noise.sp   3 dB T attenuator noise at 85 C
* ============================================================================

.temp 85

* ----------------------------------------------------------------------------
* Source
* ----------------------------------------------------------------------------

* The source resistor is noiseless, as in the noise bench, so nf.py supplies
* its noise at 290 K.
Vs   emf  0    dc 0 ac 1
Rs   emf  in   50 noisy=0

* ----------------------------------------------------------------------------
* T attenuator, power loss 2, output open
* ----------------------------------------------------------------------------

Rin  in   mid  8.5786
Rsh  mid  0    141.42
Rout mid  out  8.5786

.control
set num_threads=1
noise v(out) Vs lin 1 2.44e9 2.44e9
let inoise_50  = inoise_spectrum
let rsource_50 = 50
print inoise_50
print rsource_50
.endc

.end
