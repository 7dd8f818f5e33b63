* cicada-rx model deck: mixer gate load, input admittance and gate transfer
* ============================================================================
* mixer.sp   mixer input admittance and gate transfer at its IN pin
* ============================================================================
* IN sits at VDD, as RFOUT does through the tank coil. The columns of
* mixer.dat are frequency, then the real and imaginary parts of the input
* admittance and of v(gate)/v(IN).

.include ../fixtures.spice

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------
Vin      in 0  dc {vdd} ac 1
Vmixer   mvdd 0  1.8
Xmixer   in mvdd 0  mixer_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

ac lin 201 1.5e9 3.5e9
let admittance = -i(Vin)/v(in)
let transfer = v(xmixer.gate)/v(in)
let admittance_re = real(admittance)
let admittance_im = imag(admittance)
let transfer_re = real(transfer)
let transfer_im = imag(transfer)
wrdata mixer.dat admittance_re admittance_im transfer_re transfer_im

let transfer_db = db(transfer)
meas ac mixer_transfer_db find transfer_db at=2.44e9
meas ac mixer_conductance find admittance_re at=2.44e9
meas ac mixer_susceptance find admittance_im at=2.44e9
.endc

.end
