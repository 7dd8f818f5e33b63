* cicada-rx finger binning: one M1 against its extracted fingers
* ============================================================================
* finger_binning.sp   M1 as one device and as 140 fingers
* ============================================================================
* make binning runs this deck with plain ngspice at tt, ss and ff, once with
* ngbehavior=hsa (as signoff runs every bench) and once without it. The
* corner library comes from corner.lib in the run folder.

.include corner.lib

Vgs      g 0  0.79
Vwhole   dw 0  0.9
Vfinger  df 0  0.9

* as drawn in the schematic
Xwhole   dw g 0 0  sky130_fd_pr__nfet_01v8 L=0.15 W=280 nf=140
* as extracted, one device a finger
Xfinger  df g 0 0  sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 m=140

.control
set num_threads=1
op
let whole_ma = -1e3*i(Vwhole)
let finger_ma = -1e3*i(Vfinger)
echo "whole_ma = $&whole_ma"
echo "finger_ma = $&finger_ma"
.endc

.end
