* cicada-rx receiver noise: board, macro and noisy mixer from a 50 ohm source
* ============================================================================
* rx_noise.sp   receiver input noise at 2.44 GHz, high gain
* ============================================================================
* The source resistor is noiseless, so the model adds 4kT0Rs with T0 = 290 K.

.include ../fixtures.spice

* ----------------------------------------------------------------------------
* Source and board
* ----------------------------------------------------------------------------
Vemf     emf 0  dc 0 ac 1
Rsource  emf src  50 noisy=0
Xboard   src rfin 0  board

* ----------------------------------------------------------------------------
* Receiver bed
* ----------------------------------------------------------------------------
* the testbed with noisy_mixer in place of mixer_load
Vsupply  supply 0  {vdd}
Xfeed    supply vdd  supply_feed
Iref     diode 0  {iref}
Xref     vdd diode ibias  reference_mirror
Vmode    mode_in 0  {vdd}
Vmid     mid_in 0  {mg_level*vdd}
Vwake    wake_in 0  {wu_level*vdd}
Venable  enable_in 0  {vdd}
Xmode    mode_in hg vdd 0  mode_drive
Xmid     mid_in mg vdd 0  mode_drive
Xwake    wake_in wu vdd 0  mode_drive
Xenable  enable_in en vdd 0  mode_drive
Xdut     rfin rfout hg mg wu en ibias vdd 0  cicada_lna
Vmixer   mvdd 0  1.8
Xmixer   rfout mvdd 0  noisy_mixer

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Mixer noise at 290 K
* ----------------------------------------------------------------------------
* The offset is taken from the resistors' own temperature, which is the
* corner's, after an operating point. An instance temp=16.85 would not do,
* because ngspice-45 adds the nominal temperature (27 C) to it for noise.
op
let offset = 16.85 - @r.xmixer.rvoltage[temp]
alter @r.xmixer.rvoltage[dtemp] = offset
alter @r.xmixer.rcurrent[dtemp] = offset

* ----------------------------------------------------------------------------
* Receiver noise, 50 ohm
* ----------------------------------------------------------------------------
noise v(xmixer.xload.gate) Vemf lin 1 2.44e9 2.44e9
echo "inoise_rx = $&inoise_spectrum"
echo "rsource_rx = 50"
.endc
