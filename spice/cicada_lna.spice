* ============================================================================
* cicada_lna.spice   cicada-rx LNA macro, top level
* ============================================================================
* The core and the mode driver come from the xschem leaves, and the coils stay
* lumped models outside the drawn core.

.include coil.spice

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
* tank coil, resonates with about 0.6 pF of cascode drains, trim and mixer
* gate at 2.44 GHz. A small trim keeps mu above 1 up to 10 GHz, where a
* larger capacitance at RFOUT pushes |S22| towards 1.
Xload    VDD RFOUT  coil inductance=7n quality=8
* trim capacitor, about 0.2 pF, centres the tank
Xtrim    RFOUT VDD  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
* Q-spoiler, a fixed bar for wake-up and a switched bar for full bias. The
* switched bar and its pfet together with the fixed bar make the 150 ohm of
* the full-bias modes.
Xspoil_wu  RFOUT VDD VSS  sky130_fd_pr__res_high_po W=1.41 L=4 mult=1 m=1
Xspoil_fb  RFOUT spoiled VSS  sky130_fd_pr__res_high_po W=5.73 L=2 mult=1 m=1
Xspoil_sw  spoiled spoil VDD VDD  sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=20
+          ad=5.8 as=6.09 pd=45.8 ps=48.09 nrd=0 nrs=0 sa=0 sb=0 sd=0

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
