* ============================================================================
* fixtures.spice   board, supply, reference, mixer and mode-drive models
* ============================================================================
* Models of the board and of the next stage for every testbench. None of
* this is part of the IP.

.include ../spice/cicada_lna.spice

* ----------------------------------------------------------------------------
* Board match
* ----------------------------------------------------------------------------
* The gate coil and the shunt capacitor on the antenna side are one value
* each for every bench, corner, mode and mismatch sample, chosen once on the
* extracted core at the typical corner. The capacitor makes the match a pi,
* because the extracted gate and RFIN capacitance leave about 28 ohm at the
* source through the coil alone. It is a board part with a Q of 50.
.param gate_coil         = 8.5n
.param gate_coil_quality = 30
.param board_cap         = 1.1p
.param board_cap_quality = 50
.param pad_cap           = 150f

.subckt board SRC RFIN VSS
Cboard      SRC shunt  {board_cap}
Rboard      shunt VSS  {1/(6.283185307*2.44e9*board_cap*board_cap_quality)}
Xgate_coil  SRC RFIN  coil inductance={gate_coil} quality={gate_coil_quality}
Cpad        RFIN VSS  {pad_cap}
.ends board

* ----------------------------------------------------------------------------
* Supply feed
* ----------------------------------------------------------------------------
.subckt supply_feed SUP VDD
Lbond  SUP bond  1n
Rbond  bond VDD  0.2
.ends supply_feed

* ----------------------------------------------------------------------------
* Mixer gate load
* ----------------------------------------------------------------------------
* RF transconductor of the mixer, on its own supply MVDD
.subckt mixer_load IN MVDD VSS
Xcouple  IN gate  sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1 m=1
Xbias    vbias gate VSS  sky130_fd_pr__res_high_po W=0.69 L=41 mult=1 m=1
Vbias    vbias VSS  0.6
Xgm      MVDD gate VSS VSS  sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=16
+        ad=4.64 as=5.22 pd=36.64 ps=41.22 nrd=0 nrs=0 sa=0 sb=0 sd=0
.ends mixer_load

* ----------------------------------------------------------------------------
* Mixer noise
* ----------------------------------------------------------------------------
* Input-referred noise of the mixer, uncorrelated. The voltage noise alone
* gives it 10 dB NF from 50 ohm. Only the receiver noise run and the model use
* these figures; mixer_load itself keeps only its devices' noise.
.param mixer_en = 2.68n
.param mixer_in = 1p

* ----------------------------------------------------------------------------
* Mode drive
* ----------------------------------------------------------------------------
* A standard-cell buffer drives HG, MG, WU and EN so that their edges are
* those of the chip.
.subckt mode_drive IN HG VDD VSS
Xbuffer  IN VSS VSS VDD VDD HG  sky130_fd_sc_hd__buf_2
.ends mode_drive

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------
* The chip's bias generator delivers IBIAS from a pfet mirror leg on VDD, so
* the pin sees a real compliance. The pfet_01v8 threshold is near 1.05 V at
* L 2 um, so the diode sits 1.1 to 1.35 V below VDD while the leg has only
* 0.8 to 1.0 V. The long channel holds the copy error from that difference
* to 0.6 % at ss_cold, and the width keeps vdsat below 0.2 V, so the leg
* stays saturated with the pin at 1.0 V on a 1.62 V supply.
.subckt reference_mirror VDD DIODE LEG
Xdiode  DIODE DIODE VDD VDD  sky130_fd_pr__pfet_01v8 L=2 W=160 nf=16
+       ad=23.2 as=26.1 pd=164.64 ps=185.22 nrd=0 nrs=0 sa=0 sb=0 sd=0
Xleg    LEG DIODE VDD VDD    sky130_fd_pr__pfet_01v8 L=2 W=160 nf=16
+       ad=23.2 as=26.1 pd=164.64 ps=185.22 nrd=0 nrs=0 sa=0 sb=0 sd=0
.ends reference_mirror

* ----------------------------------------------------------------------------
* Testbed
* ----------------------------------------------------------------------------
* The macro as the chip runs it: supply through the bond wire, reference
* leg, buffered mode pins and the mixer gate on its own supply. Vmacro and
* Vleg carry the currents of the power rows, the macro's own VDD pin and the
* reference leg, while the buffers and the reference's diode side draw from
* VDD outside them.
.param iref     = 100u
.param wu_level = 0
.param mg_level = 0
.subckt testbed RFIN RFOUT MODE_IN MID_IN WAKE_IN ENABLE_IN VDD
Vsupply     supply 0  {vdd}
Xfeed       supply VDD  supply_feed

Iref        diode 0  {iref}
Xreference  VDD diode leg  reference_mirror
Vleg        leg ibias  0

Xmode       MODE_IN hg VDD 0  mode_drive
Xmid        MID_IN mg VDD 0  mode_drive
Xwake       WAKE_IN wu VDD 0  mode_drive
Xenable     ENABLE_IN en VDD 0  mode_drive

Vmacro      VDD macro_vdd  0
Xdut        RFIN RFOUT hg mg wu en ibias macro_vdd 0  cicada_lna
Vmixer      mvdd 0  1.8
Xmixer      RFOUT mvdd 0  mixer_load
.ends testbed

* ----------------------------------------------------------------------------
* Noisy mixer
* ----------------------------------------------------------------------------
* mixer_load behind the mixer's input noise, en in series and in in shunt.
* Each is the noise of a resistor through a noiseless controlled source of
* unit gain. The run must hold Rvoltage and Rcurrent at 290 K with dtemp,
* because they would otherwise run at the corner temperature.
.subckt noisy_mixer IN MVDD VSS
Rvoltage  nv VSS  {mixer_en*mixer_en/(4*1.380649e-23*290)}
Evoltage  IN inner  nv VSS  1
Rcurrent  ni VSS  {4*1.380649e-23*290/(mixer_in*mixer_in)}
Gcurrent  inner VSS  ni VSS  {mixer_in*mixer_in/(4*1.380649e-23*290)}
Xload     inner MVDD VSS  mixer_load
.ends noisy_mixer
