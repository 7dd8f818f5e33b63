* cicada-rx datasheet testbench: S-parameters in power-down
* ============================================================================
* off_state.sp   S11, S21 and S12 with EN low, HG high and WU low
* ============================================================================
* The ports are those of the sparam testbench: the source side of the gate
* coil, and RFOUT with the mixer load attached.

.include ../benches/fixtures.spice

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------
Vport1   src 0  dc 0 portnum 1 z0 50
Xboard   src rfin 0  board

Vmode    mode_in 0  {vdd}
Vmid     mid_in 0  {mg_level*vdd}
Vwake    wake_in 0  {wu_level*vdd}
Venable  enable_in 0  0
Xbed     rfin rfout mode_in mid_in wake_in enable_in vdd  testbed
* ideal DC block, part of the port and not of the macro
Cport2   rfout port2  1u
Vport2   port2 0  dc 0 portnum 2 z0 50

.control
set num_threads=1

* M1's gate must sit at the clamp, or the figures are not those of the off
* state.
op
let gate_off_v = v(xbed.xdut.xmacro.gate)
echo "gate_off_v = $&gate_off_v"

* ----------------------------------------------------------------------------
* Band, 2.40 to 2.48 GHz
* ----------------------------------------------------------------------------
sp lin 17 2.40e9 2.48e9
let s11 = db(S_1_1)
let s21 = db(S_2_1)
let s12 = db(S_1_2)
let s22 = db(S_2_2)
meas sp s11_off_db max s11
meas sp s21_off_db max s21
meas sp s12_off_db max s12
meas sp s22_off_db max s22
meas sp s11_off_centre_db find s11 at=2.44e9
meas sp s21_off_centre_db find s21 at=2.44e9

.endc

.end
