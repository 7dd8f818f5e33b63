* ============================================================================
* coil.spice   lumped coil with the Q stated at 2.44 GHz
* ============================================================================
* Series R = 2 pi f L / Q, fixed at the design frequency. Magic extracts no
* inductance, so every coil of the macro stays a model outside the drawn core.

.subckt coil a b inductance=1n quality=10 frequency=2.44e9
Lcoil a mid {inductance}
Rloss mid b {6.283185307*frequency*inductance/quality}
.ends coil
