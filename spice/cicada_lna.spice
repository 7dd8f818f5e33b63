* ============================================================================
* cicada_lna.spice   cicada-rx LNA macro, top level
* ============================================================================
* The core and the mode driver come from the xschem leaves, and the coils stay
* lumped models outside the drawn core.

.include coil.spice

* ----------------------------------------------------------------------------
* Tank trim
* ----------------------------------------------------------------------------
* Global, not inside the subcircuit, so that a testbench sweep can set them
.param trim_side    = 11.25
.param trim_damping = 20

.subckt cicada_lna RFIN RFOUT HG WU IBIAS VDD VSS

* ----------------------------------------------------------------------------
* Leaves
* ----------------------------------------------------------------------------
Xcore    RFIN gate IBIAS src RFOUT cg_hi cg_lo wake VDD VSS  cicada_core
Xdriver  HG cg_hi cg_lo WU wake spoil VDD VSS               mode_driver

* ----------------------------------------------------------------------------
* Source degeneration
* ----------------------------------------------------------------------------
* Ls sets Re(Zin) with the fT of M1, seen through the pad and gate coil
Xsource  src VSS  coil inductance=1.3n quality=10

* ----------------------------------------------------------------------------
* Load tank
* ----------------------------------------------------------------------------
* tank coil, resonates with about 0.6 pF of cascode drains, trim, spoiler
* switch and mixer gate. A small trim keeps mu above 1 up to 10 GHz, where a
* larger capacitance at RFOUT pushes |S22| towards 1.
Xload    VDD RFOUT  coil inductance=7n quality=8

* square trim capacitor, one side sets the tank. The tank is placed in the
* upper half of the band at tt because it moves about 30 MHz down at ss_hot,
* where the wake-up gain is least. The damping below lowers the peak, so the
* trim is 11.25 um for 2.458 GHz at tt.
Xtrim    RFOUT trim_foot  sky130_fd_pr__cap_mim_m3_1 W={trim_side} L={trim_side} MF=1 m=1

* trim damping
* The series resistor damps RFOUT above the band, where the trim's reactance
* falls, and raises mu at 10 GHz. It sits on the trim's VDD side so that its
* poly does not load RFOUT. trim_damping is the total resistance, and the kit
* models only the body: at 40 um wide the 2 x 117 contacts at 152 ohm each
* add 2.6 ohm, so the body is trim_damping - 2.6 ohm (17.4 ohm, L = 14.4 um).
* 20 ohm holds mu at 1.42 in full bias and 1.13 in wake-up at every corner,
* for 0.3 dB of gain and 0.05 dB of wake-up NF at ss_hot against 12.5 ohm.
* At 25 ohm the wake-up gain at ss_hot falls towards 16.9 dB.
Xtrim_damp  trim_foot VDD  sky130_fd_pr__res_generic_po W=40 L={(trim_damping-2.6)*40/48.2} m=1

* Q-spoiler
* The fixed bar alone is the wake-up spoiler, about 4.9 kohm. A lower value
* costs wake-up gain at ss_hot, and with no bar at all mu falls to 1.00.
Xspoil_wu   RFOUT VDD VSS  sky130_fd_pr__res_high_po W=1.41 L=20 mult=1 m=1

* With the switch on, the two switched bars and the pfet in series with them
* bring the spoiler back to the full-bias 150 ohm (about 177 ohm at ss_hot,
* where the pfet's 65 ohm on-resistance is counted). The pfet's drain
* capacitance detunes the tank in wake-up, so a wider pfet costs wake-up gain.
* A narrower one takes more of the RFOUT swing, and its resistance rising
* with the swing made the high-gain cubic expand at ff_cold at 40 um.
Xspoil_fb1  RFOUT spoiled VSS  sky130_fd_pr__res_high_po W=5.73 L=2.33 mult=1 m=1
Xspoil_fb2  RFOUT spoiled VSS  sky130_fd_pr__res_high_po W=5.73 L=2.33 mult=1 m=1
Xspoil_sw   spoiled spoil VDD VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=60 nf=30
+           ad=8.7 as=9.28 pd=68.7 ps=73.28 nrd=0 nrs=0 sa=0 sb=0 sd=0

* ----------------------------------------------------------------------------
* Undrawn routes
* ----------------------------------------------------------------------------
* Estimated loads of the routes outside the drawn core, whose own wiring
* comes from extraction: RFIN to the pad and RFOUT to the mixer gate, each
* about 150 um of 10 um wide metal5 to the substrate
Croute_in   RFIN VSS   30f
Croute_out  RFOUT VSS  30f

* ----------------------------------------------------------------------------
* Bias isolation
* ----------------------------------------------------------------------------
* about 10 kohm, its noise current is small against the gate node
Xiso     IBIAS gate VSS  sky130_fd_pr__res_high_po W=0.69 L=20 mult=1 m=1

.ends cicada_lna
