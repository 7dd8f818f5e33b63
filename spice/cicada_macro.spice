* ============================================================================
* cicada_macro.spice   cicada-rx on-chip macro, drawn leaves
* ============================================================================
* Every on-chip device is in one of the four leaves below, each drawn in
* Magic. The inner nets keep their names (gate, cg_hi, cg_lo, wake, spoil,
* mid_n, enable, disable), because testbenches probe them and the layout labels
* them.

.subckt cicada_macro RFIN RFOUT HG MG WU EN IBIAS src VDD VSS

* ----------------------------------------------------------------------------
* Leaves
* ----------------------------------------------------------------------------
Xcore    RFIN gate IBIAS src RFOUT cg_hi cg_lo wake enable VDD VSS        cicada_core
Xdriver  HG cg_hi cg_lo MG mid_n WU wake spoil EN enable disable VDD VSS  mode_driver

* tank trim with its damping, Q-spoiler and mid-gain bar on RFOUT
Xload    RFOUT spoil mid_n VDD VSS                                        cicada_load

* bias into M1's gate from the mirror, cut and clamped in power-down
Xiso     IBIAS gate enable disable VSS                                    bias_iso

.ends cicada_macro
