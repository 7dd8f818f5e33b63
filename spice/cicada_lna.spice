* ============================================================================
* cicada_lna.spice   cicada-rx LNA macro, top level
* ============================================================================
* The drawn macro (spice/cicada_macro.spice) holds every on-chip device. The
* coils stay lumped models and the routes to the pad and to the mixer stay
* estimates around it.

.include coil.spice
.include cicada_macro.spice

.subckt cicada_lna RFIN RFOUT HG MG WU EN IBIAS VDD VSS

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------
Xmacro   RFIN RFOUT HG MG WU EN IBIAS src VDD VSS  cicada_macro

* ----------------------------------------------------------------------------
* Source degeneration
* ----------------------------------------------------------------------------
* Ls sets Re(Zin) with the fT of M1, seen through the pad and gate coil
Xsource  src VSS  coil inductance=1.3n quality=10

* ----------------------------------------------------------------------------
* Load tank
* ----------------------------------------------------------------------------
* tank coil, resonates with about 0.6 pF of cascode drains, trim, spoiler
* switches and mixer gate. The trim inside the macro keeps mu above 1 up to
* 10 GHz, where a larger capacitance at RFOUT pushes |S22| towards 1.
Xload    VDD RFOUT  coil inductance=7n quality=8

* ----------------------------------------------------------------------------
* Undrawn routes
* ----------------------------------------------------------------------------
* Estimated loads of the routes outside the drawn macro, whose own wiring
* comes from extraction: RFIN to the pad and RFOUT to the mixer gate, each
* about 150 um of 10 um wide metal5 to the substrate
Croute_in   RFIN VSS   30f
Croute_out  RFOUT VSS  30f

.ends cicada_lna
