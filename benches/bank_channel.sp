* cicada-rx bank channel: series resistance of the MOS decoupling bank
* ============================================================================
* bank_channel.sp   channel resistance of MC1 to MC3
* ============================================================================
* make channel runs this deck with plain ngspice at each sign-off corner; the
* library, temperature and vdd come from corner.lib in the run folder. The
* kit's BSIM4 model has no channel resistance in the gate capacitance, so it
* is estimated here: a gate contacted along both edges of its diffusion
* shows a twelfth of its drain-source resistance in series.

.include corner.lib

Vgate  g 0  {vdd}
Vdrain d 0  10m

* one of the three bank devices, as drawn
Xbank  d g 0 0  sky130_fd_pr__nfet_01v8 L=8 W=800 nf=32

.control
set num_threads=1
op
let series_ohm = 10m/(-i(Vdrain))/12/3
echo "series_ohm = $&series_ohm"
.endc

.end
