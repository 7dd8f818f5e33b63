=====================================
cicada-rx design failures
=====================================

Each note gives what failed, its cause and the fix. Figures name the run that
showed them.

1. Source resistor temperature
==============================

A 50 ohm resistor with ``temp=16.85`` gave a noise temperature of 317 K in
ngspice 45, not 290 K, in a two-resistor check deck. ``dtemp`` works but needs
the corner temperature inside the deck, which the testbench does not know. The
noise testbench now uses a noiseless source (``noisy=0``) and nf.py adds
4kT0Rs with T0 = 290 K. The known-answer case in tests/test_nf.py guards it.
The mixer's noise resistors in benches/model/rx_noise.sp must stay at 290 K
inside the run, so that deck reads their temperature after an operating
point and sets dtemp from it.

2. Negative mobility in one nfet_01v8 bin
=========================================

In an exploratory deck at tt (not kept), a first mirror device of W = 6 um in
3 fingers at L = 0.15 um stopped ngspice at 27 C with "u0 at current
temperature is not positive". W = 7 um in 7 fingers fails the same way, and
W = 8 um in 4 fingers simulates, so MB is 4 fingers of 2 um.

3. No model bin for a wide MOS capacitor
========================================

In an exploratory deck (not kept), the VDD decoupling bank was first one
nfet_01v8 of W = 2250 um and L = 8 um. The widest bin of the kit ends at 1010
um, so ngspice found no model. The bank is now three devices of W = 800 um.

4. Input resistance at the source
=================================

In an exploratory flat deck at tt (not kept), the resistance seen at the
source side of the gate coil rose only from 23 to 27 ohm at Ls = 0.8 nH to 33
to 42 ohm at Ls = 2.5 nH, for M1 widths from 200 to 600 um. The cause is the
gate-bulk capacitance of M1, which is 67 fF of the 215 fF of a 300 um device
at the bias point and is not bootstrapped by the source, together with the pad
shunt. Larger Ls mainly costs gain. The fix was to keep Ls at 1.3 nH and tune
the fixed gate coil (9.0 nH) and the cascode load together, which gives S11 of
-14.7 dB or better at every corner in ``signoff sim signoff/cicada.toml ac``
(schematic).

5. Floating pad node in the noise testbench
===========================================

The series capacitor that makes the -j25 ohm source isolated the pad node at
DC, because the core's DC block closes the other side. ngspice then reached
its operating point only through its transient fallback, which signoff
reported as a note on the noise testbench. A noiseless 1 Gohm resistor now
gives the node a DC path.

6. Low-gain amplitude in the tran testbench
===========================================

Taking the output amplitude as the RMS less the mean read the low-gain gain
0.4 dB low at tt, because the mixer gate bias was still settling (20 kohm with
1 pF) after the mode change moved the DC level of RFOUT. The testbench now
sums the output against sine and cosine over whole cycles on a uniform grid,
which rejects the drift. On the present circuit, low gain at tt reads 7.31 dB
in the tran testbench against 7.30 dB in the ac testbench (both ``signoff
sim`` at tt, schematic).

7. Stability at 10 GHz with a large tank capacitance
====================================================

A tank of 4.5 nH with about 0.8 pF of MIM trim, centred at 2.44 GHz, left mu
at 1.04 to 1.06 at 10 GHz at every corner in the sparam testbench (schematic),
because the large capacitance at RFOUT drives the magnitude of S22 towards 1. A 7 nH coil
with 0.2 pF of trim resonates at the same frequency and raised the least mu to
1.26 at ss_hot.

8. Supply impedance above 3 ohm
===============================

With the bank damping at 2.6 ohm (res_generic_po, W = 20 um), the sparam
testbench printed zvdd_max_ohm = 3.27 ohm at ss_hot (schematic), above the 3
ohm that the gain step budget allows. Above the bond-wire resonance the
damping resistor sets the supply impedance, and the high-resistance corner
raises it. The resistor is now 2.2 ohm (W = 24 um), which gives 2.82 ohm at
ss_hot and still damps the 0.4 GHz resonance of the bank with the bond wire.
The resistor was later redrawn with its contacts and the bank's channel
counted (section 13).

9. Stale device cells in the layout folder
==========================================

A second ``make layout`` after moving the blocks by 2 um wrote a GDS in which
``signoff run signoff/cicada_core.toml`` found every port shorted to the
substrate and 17,000 contact errors. Magic had reused the generated device
cells that the first run left in build/layout. The layout rule now empties
the folder before Magic starts, and the same script then gave DRC and LVS
clean.

10. Input match after extraction
================================

The first ``signoff sim`` runs of ac on the extracted core, with the
schematic's 9.0 nH gate coil, gave S11 of -6.35 dB at tt, -5.93 dB at ss_hot
and -6.98 dB at ff_cold, failing s11_hg and s11_lg. The extracted gate, RFIN
and source capacitance left about 28 ohm at the source. Three attempts are
recorded in doc/match.rst: the gate coil alone (best -10.95 dB at tt), the
gate coil with a larger source coil (best -12.25 dB, at 2 dB less gain), and
a 1.1 pF shunt capacitor on the antenna side with an 8.5 nH gate coil, which
gives -15.0 dB or better at every corner and was kept.

11. Slow gain step at ss_cold
=============================

With HG toggled high, low and high, the first whole ``signoff run
signoff/cicada.toml`` on the extracted core missed mode_step at ss_cold with
9.58 dB, while the ac testbench gave 11.75 dB there. The low-gain window
starts 20 ns after the toggle, and an exploratory tran deck (not kept) showed
the low-gain gain still falling from 16.0 dB at 10 ns to 7.2 dB at 40 ns. The
mode driver's output inverters (2 um nfet, 4 um pfet) charged the 2.5 pF
cascode-gate bypasses too slowly at ss_cold. They are now 8 um and 16 um,
the gain settles within 10 ns, and mode_step reads 11.66 dB or more at every
corner.

12. Bank fingers too far from a tap
===================================

MOS bank fingers of 50 um failed Magic's full DRC with LU.2 (n-diffusion
within 15 um of a p-tap) on every source and drain strip, in the bank's own
DRC run before it was placed. The bank is drawn with 25 um fingers in six
rows, each row inside its own tap ring.

13. Damping resistor length
===========================

The kit's Magic generator draws res_generic_po no shorter than 1.65 um, so
the schematic's 1.1 um bar could not be drawn. The resistor is 1.65 um long,
and its width was chosen with its poly contacts counted (section 2 of
doc/design_review.rst, case b1).

14. No compression point from M1's DC cubic
===========================================

The plan took the model's cubic term from a DC sweep of M1 in place. The
sweep in benches/model/cubic.sp, run by the model bench of ``signoff run
signoff/cicada.toml`` on the extracted core, (the reference current from 50 to 200 uA,
M1's current against its own gate-source voltage) gives a3/a1 of +1.23,
+0.91 and +2.48 per V^2 at tt, ss_hot and ss_cold, so the cubic expands there
and has no compression point, and -0.03 per V^2 at ff_cold, whose intercept
lies at 6.5 V of gate-source amplitude. M1 sits near the zero crossing of its
gm3 at about 12 uA/um. The model now fits its cubic to a one-tone transient
of the whole chain at four low levels in each mode (doc/linearity.rst), and
its high-gain IIP3 lies within 0.5 dB of the two-tone transient of ``make
linearity`` at every corner. The DC sweep stays in the deck and the model
bench prints m1_a3_over_a1 for the record.

15. Low-gain P1dB of the model 10 dB early
==========================================

The model's low-gain cubic, fitted to one-tone levels from -32 to -20 dBm,
gave P1dB of -11.1 to -11.8 dBm in the model bench of ``signoff run
signoff/cicada.toml`` on the extracted core, while the transient of ``make
linearity`` compressed 1 dB at -0.03 to -2.2 dBm. Below 0.15 dB of
compression the cubic cannot see the flat stretch that follows. The low-gain
levels of benches/model/cubic.sp now run from -24 to +6 dBm, and a3 is fitted
to the levels up to the first one 1 dB down. ``signoff sim
linearity/cicada_linearity.toml model --schematic`` and the compression_lg
bench of the same configuration put the two within 0.3 dB at every corner on
the schematic core. On the extracted core of the final circuit, ``make
linearity`` puts the model 0.25, 0.16, 0.04 and 0.63 dB below the transient
at tt, ss_hot, ss_cold and ff_cold.

16. High-gain IM3 slope above 3.5
=================================

On the schematic core the model's high-gain IIP3 was 0.51 dB below the
two-tone transient at ff_cold (``signoff sim linearity/cicada_linearity.toml``
benches model and iip3, ``--schematic``), and the transient's IM3 slope
reached 3.56 between its two upper levels, so row im3_slope_high missed there
as well. At -25 dBm a tone the fifth-order term adds to the products. A
one-tone fit with a fifth-order term gave -0.20 to +0.28 dB in a trial on the
waves of the same schematic runs, and is not in the model.

On the extracted core of the final circuit, ``make linearity`` puts the model
within 0.23 dB of the transient's IIP3 at every corner, but the IM3 slope
between the upper two levels is 3.52 at ss_cold and 3.92 at ff_cold, against
the record's 3.5. The run therefore ended SIGNOFF FAIL on im3_slope_high, and
its compare step was run by hand on the finished values. With the levels
5 dB lower (-40 to -30 dBm a tone, ``signoff sim
linearity/cicada_linearity.toml iip3`` at ff_cold and ss_cold) the slopes
spread further, 1.83 to 3.71 at ff_cold and 1.54 to 3.39 at ss_cold, so the
products there do not follow a cubic either and the levels were kept. The
high-gain IIP3 at ss_cold and ff_cold is a figure at its levels rather than a
third-order intercept. The row stays in signoff/pending.

17. Wake-up IM3 slope below the third-order band
================================================

With the wake-up two-tone levels at -45 to -35 dBm a tone, the IM3 slope at
ss_hot was 2.10 (``signoff sim linearity/cicada_linearity.toml iip3_wu
--schematic``, four corners). With the levels 5 dB lower it fell to 1.33. M1
runs near the zero of its gm3 at the wake-up bias, so its products do not
follow a cubic at small levels. The wake-up slopes and IIP3 are therefore
kept as record rows with no limit, and the IIP3 is reported as a figure at
its levels.

18. Wake-up bias and spoiler order on the first values
======================================================

With the first-value mirror fingers, the wake-up M1 current was 0.44 to
0.59 mA and the supply power 0.87 to 1.36 mW, 1.10 mW at tt against the
1.0 mW row (bench sweep of ``signoff sim datasheet/cicada_datasheet.toml
--schematic --at wu_level=1``, operating point, schematic core). The bench
wake_change of the same configuration at tt showed the spoiler switch
changing 0.3 ns after WU, with M1 still at 3.41 mA on entry, so the state of
high current with the spoiler raised is passed through. Both belong to the
mirror's finger count and the mode driver's sequencing, which are set in the
circuit and are not changed by the model or the datasheet.
19. Stability stretch after the row redraw
==========================================

The stretch of 1.25 for mu in both modes at every corner (case A5 of
doc/design_review.rst) is missed at ss_hot, ss_cold and tt. Each attempt
below was judged by ``signoff sim signoff/cicada.toml sparam --corner
ss_hot`` on the extracted core, and the figure is mu in high gain.

.. list-table::
   :header-rows: 1
   :widths: 8 62 14

   * - No.
     - Change to the drawn core
     - mu
   * - 0
     - Wake-up mirror drawn, M1's gate on two metal3 lines (bb8e25e)
     - 1.098
   * - 1
     - Metal1 on 40 % of each cascode strip, at the via's end
     - 1.119
   * - 2
     - out row held 1 um from vdd, narrow vdd drain columns under it
     - 1.129
   * - 3
     - vdd on metal2 along out, metal3 only at its port and cap straps
     - 1.130
   * - 4
     - Metal1 on 20 % of each cascode strip, casc on two metal5 straps,
       metal1 on half of each strip of M1
     - 1.131
   * - 5
     - out without a metal2 row, on its own drain pads
     - 1.140
   * - 6
     - Metal3 of out only over the out segments
     - 1.145

The best figures are 1.145 at ss_hot, 1.150 at ss_cold and 1.194 at tt in
high gain, and 1.255 at ff_cold. The schematic core in the same board gives
1.206, 1.211, 1.263 and 1.337 at the same corners, so the stretch cannot be
met at ss_hot and ss_cold by the layout alone. Exploratory runs of the
ss_hot deck with chosen extracted capacitors set to zero (not kept) showed
that only the capacitance on out moves mu. With every capacitor on out
removed, mu reads 1.208, and with every wiring capacitor removed, 1.195. Of
out's 73.8 fF, about 20 fF lies between the strips of the cascode devices
and cannot be drawn away. The rest of the gap lies in the circuit: the
wake-up interface lowered the schematic core's mu at ss_hot from 1.28 to
1.206. The stretch rows stay open with these figures.

20. Device metal cut short under the strip stubs
================================================

The first layout with partial source and drain metal on the cascode devices
(the generator's viasrc and viadrn) failed LVS in ``signoff extract
signoff/cicada_core.toml``, with out and vdd merged into loose nets. The
generator's metal1 on a strip then stopped short of the hand-drawn stubs. The source stubs now reach 0.70 um into the device and
the drain stubs start 0.20 um lower, and the same extraction matches. A
second trial that dropped the top gate contacts of the cascode devices
(topc 0) failed LVS the same way and was not kept.
21. Wake-up mirror current above the width ratio
================================================

The scratch runs of this section and the next four simulate today's extracted
core, which was drawn before the wake-up devices, with MW and MS added from
the schematic (``signoff sim ... --schematic`` on a configuration under
build/, not committed). With 34 fingers in MW, 38 in the reference in all,
the tran testbench at tt with WU high gave i_m1_ma = 0.514 and power_mw =
1.106. At about 1 uA/um M1 runs in moderate inversion, where the drain-voltage
error of the mirror adds about 40 % to the width ratio. The 4 um series
switch MS also dropped 45 mV, because its source sits at 0.6 V. MS is now
16 um in 8 fingers (12 mV) and MW has 40 fingers, which give 0.437 mA and
0.967 mW at tt in the settle testbench. The wake-up current then spans 0.31
mA (ss_cold) to 0.58 mA (ff_cold), because M1's drain follows VDD through the
cascode gate while MB's does not.

22. Spoiler raised before the bias settled
==========================================

With the first-cut mode driver, whose spoil output followed WU through two
inverters, the settle testbench at tt showed the spoiler gate crossing
mid-rail 0.35 ns after WU rose, while M1 still carried 8.4 times its
wake-up current (spoil_current_ratio = 8.43). The driver now raises the
spoiler through an RC of res_high_po and cap_mim_m3_1 into an inverter, and
a NAND with wu restores it at once. At the four corners the spoiler is raised
184 to 294 ns after WU rises, with M1 within 0.5 % of its wake-up current,
and restored 0.32 to 0.53 ns after WU falls, before M1's current has risen by
10 % (3.4 to 4.8 ns).

23. Wake-up gain at ss_hot
==========================

The first-cut spoiler (a 1.2 kohm fixed bar) gave 12.9 dB of wake-up gain at
ss_hot in the scratch ac runs, against the 15 dB row, with M1 at 0.32 mA
there. Raising the bar to 1.6 and 2.1 kohm gave 13.8 and 14.3 dB, and an
80 um switch with a 3.0 kohm bar, 40 MW fingers and a 10.25 um trim gave
14.4 dB. The switch's drain
capacitance hangs on RFOUT only in wake-up, so it moves the wake-up tank
below the band at ss_hot. A 40 um switch with a 4.9 kohm bar and 40 MW
fingers gave 16.0 dB, but see section 26. The switch is now 60 um, the fixed
bar 4.9 kohm, MW 40 fingers and the trim 10.1 um, and the wake-up gain is
15.64 dB at ss_hot in the scratch ``signoff run --only spec,faults``. The
switch's on-resistance of about 65 ohm at ss_hot is counted in the full-bias
spoiler, about 177 ohm there, and mu_hg at ss_hot reads 1.138 against 1.143
before the change.

24. Wake-up noise figure at ss_hot
==================================

The noise testbench gave 9.52 dB at ss_hot in wake-up against the 7.0 dB
row (6.04 dB at tt, 6.91 dB at ss_cold and 3.46 dB at ff_cold, scratch
``signoff run --only spec,faults`` on the core drawn before the wake-up
devices). Four attempts are recorded.

1. With the 40 um switch of section 23, a 2.1 kohm fixed bar gave 9.61 dB
   and the 4.9 kohm bar 9.50 dB, so the spoiler's own noise is not the cause.
2. With the final spoiler and 36 MW fingers, M1 carries 0.476 mA at tt and
   the noise figure at ss_hot is 8.92 dB, but the wake-up power at tt is
   then 1.036 mW, over the 1.0 mW row.
3. The redrawn input and cascode rows (section 19) cut the wiring on casc
   from 320 to 236 fF. With the trim recentred (11.75 um), ``signoff run
   signoff/cicada.toml`` on the extracted core gives 8.47 dB at ss_hot,
   5.74 dB at tt, 5.89 dB at ss_cold and 3.63 dB at ff_cold, with M1 at
   0.379 mA at ss_hot and 0.436 mA and 0.965 mW at tt.
4. The reference current was raised in the noise testbench alone (``signoff
   sim signoff/cicada.toml noise --corner ss_hot --at iref=100u,120u,150u``,
   extracted) to find the current that the row needs: 8.47, 7.45 and
   6.35 dB. About 1.3 times the current, 0.49 mA at ss_hot, reaches 7.0 dB.
   The mirror gives 1.15 times more at tt than at ss_hot, so that is about
   0.57 mA and 1.2 mW at tt, over the 1.0 mW row.

A .noise run of the same extracted netlist at ss_hot in wake-up, with its
contributions summed by device (an exploratory deck, not kept), puts 58 % of
the circuit's output noise in the cascode units (44 % main and high at
cg_hi, 15 % main) and 27 % in M1, with the load coil, gate coil, spoiler and
isolation resistor at 1 to 2 % each. At 0.38 mA the cascode runs in weak
inversion, where its transconductance at the source cannot exceed
Id/(n Ut), about 9 to 12 mS. The cascode node still holds about 0.8 pF of
junctions, overlap and wiring (about 12 mS at 2.44 GHz), so most of the
cascode's own noise current reaches RFOUT. Neither cutting that node
further in layout nor the spoiler moves the figure by the 1.5 dB needed, and
more current breaks the wake-up power row. The row stays unmet with its best
figure, 8.47 dB at ss_hot, and is listed in signoff/pending.

25. High-gain peak below the band
=================================

On today's extracted core the high-gain gain peaks at 2.30 to 2.35 GHz. The
tank itself does not. With the old 10 um trim, the impedance at RFOUT peaks
at 2.49 GHz at tt, and the gain peaks lower because the input match does. A
7 um trim brings the gain peak to 2.41 GHz, but it moves the tank above
2.7 GHz and costs 0.3 dB of full-bias gain and 2.3 dB of wake-up gain at
tt. The trim is set from the tank, so the ac testbench prints the peak of
the impedance at RFOUT for the row tank_centre (2.471 GHz at tt with a
10.1 um trim) and the gain peak for the record (2.32 GHz).

On the redrawn core, with the same trim, ``signoff sim signoff/cicada.toml
ac`` stopped at tt and ff_cold with "ac4.tank_peak_hz/1e9 invalid": the tank
had moved above 2.7 GHz, the top of the testbench's sweep, because the core
now holds 85 fF less on out, so the peak measure failed. The tank sweep now
runs from 2.0 to 3.0 GHz, and the trim was raised to 11.75 um, which puts the
tank at 2.455 GHz at tt in the whole ``signoff run signoff/cicada.toml``.

26. Expanding high-gain cubic with a narrow spoiler switch
==========================================================

With the 40 um spoiler switch, the model bench of the scratch ``signoff run
--only spec`` stopped at ff_cold with "cubic a3/a1 = +0.5186 expands", so
p1db_lg, model_gain and rx_nf had no value there. Before the switch the
same bench gave an input IP3 of -0.69 dBm at ff_cold. The narrow switch
took about half of the RFOUT swing, and its resistance rising with the swing
is the likely cause. With 80 um the cubic compressed again (IIP3 0.56 dBm at
ff_cold), and the 60 um switch that was kept gives 2.00 dBm at ff_cold and
0.26 dBm at ss_cold, with every model row met.

27. First cut of the stacked row
================================

The first stacked row of M1 and the cascode passed LVS, but ``python3
doc/coupling.py`` on its extraction (``signoff extract
signoff/cicada_core.toml``) gave 77.4 fF of wiring on casc against the
60 fF budget, with 26.0 fF to src and 16.1 fF to out. Every casc strip was
contacted over its whole 2 um, like the source and drain strips, so its li
faced them along the full finger. A casc strip carries no current along its
length, because each one lies between an input finger and a cascode finger.
Its contact is now one cut in the middle under the casc bus, which gives
50.2 fF. Moving the metal1 bands of the source and drain strips 0.3 um from
the bus took it to 48.6 fF.

The out row was first doubled on metal4 along the row, as the old cascode
row's out row was. On the stacked row that added 12.6 fF to out (98.8 fF
against 86.2 fF without it), so out stays on metal3 alone.

Magic's DRC also stopped the first cut on the li enclosure of the strip
contacts (the li must reach 0.08 um past the cut at the strip ends, as the
kit's generator draws it), on the 0.4 um spacing of metal3 pads to the wide
src bus, and on poly enclosure of the end contacts of the input gate bar.
The port stubs for rfin and gate came out empty, because their pins already
touched the core's left edge. core_port now keeps the pin itself in that
case.

28. Stability of the schematic core at ss_hot after the wake-up work
====================================================================

Section 19 gives the schematic core's mu in high gain at ss_hot as 1.28
before the wake-up work and 1.206 after it. Both figures were reproduced with
``signoff sim signoff/cicada.toml sparam --corner ss_hot --schematic`` on
checkouts of 4b23dd2 (1.280), of bb37219, the first-cut wake-up interface on
which section 19 was measured (1.206), and of d699707, the landed wake-up
mode (1.208). The wake-up changes were then undone one at a time on
temporary copies of spice/cicada_lna.spice and of the built netlists, and
the runs give mu_hg_min below.

.. list-table::
   :header-rows: 1
   :widths: 14 62 12

   * - Checkout
     - Change undone
     - mu
   * - 4b23dd2
     - none, before the wake-up work (trim 10 um, spoiler two 300 ohm bars)
     - 1.280
   * - bb37219
     - none (trim 10 um)
     - 1.206
   * - bb37219
     - 1.2 kohm fixed bar removed
     - 1.177
   * - bb37219
     - switched bar and 40 um pfet replaced by the two 300 ohm bars
     - 1.310
   * - bb37219
     - both, the spoiler as before the wake-up work
     - 1.280
   * - bb37219
     - pfet replaced by an ideal 97 ohm, so that its capacitance is gone
     - 1.206
   * - bb37219
     - MW and MS removed
     - 1.206
   * - bb37219
     - wake-up devices of the mode driver removed, spoil and wake held low
     - 1.205
   * - d699707
     - none (trim 11.75 um)
     - 1.208
   * - d699707
     - trim back to 10 um
     - 1.273
   * - d699707
     - 4.9 kohm fixed bar removed
     - 1.204
   * - d699707
     - switched bars and 60 um pfet replaced by the two 300 ohm bars
     - 1.218
   * - d699707
     - pfet replaced by an ideal 65 ohm
     - 1.209
   * - d699707
     - MW and MS removed
     - 1.208
   * - d699707
     - wake-up devices of the mode driver removed
     - 1.207
   * - d699707
     - trim 10 um and the spoiler as before the wake-up work
     - 1.280

The fall has two parts. On bb37219 it came from the first-cut spoiler,
whose full-bias value at ss_hot was 255 ohm (214 ohm at tt) against 174 ohm
for the two bars before it. These values are the real part of the
spoiler's impedance at 2.44 GHz in a small ngspice deck with the kit's
models at each corner, not kept. The spoiler's retuning for the wake-up gain
(section 23) brought it back to 178 ohm at ss_hot, which recovered mu, but
the trim then grew from 10 to 11.75 um to recentre the tank on the redrawn
extracted core (section 25), and that took mu back to 1.208. The pfet's
capacitance, the wake-up mirror and the driver's new loads each move mu by
0.002 or less. The trim is therefore the part that holds mu down on the
landed design, and it is the reason for the damping resistor in series with
it.

29. Trim sweeps that did not move
=================================

``signoff sim signoff/cicada.toml sparam --corner tt --at trim_damping=5,10
--at trim_side=11.75,12.25`` printed mu_hg_min = 1.2808 for all four points
on the extracted core. Both parameters were set by ``.param`` lines inside
the subcircuit cicada_lna, where a local value overrides the global one that
the testbench gets from ``--at``, so every sweep of the trim ran the value
in the file. trim_side and trim_damping are now global parameters at the top
of spice/cicada_lna.spice, and the same sweep moves the tank (2.455 GHz at
tt with trim_side = 11.75 and 2.398 GHz with 12.25, undamped).

30. Tank peak beyond the sweep under a fault
============================================

With the trim damped by 20 ohm, ``signoff run signoff/cicada.toml`` failed
its faults check on cg_lo_from_hg: under that fault the ac testbench stopped
at ff_cold with "measure tank_peak_hz when(WHEN): out of interval", so
gain_step had no value there and the fault counted as a crash, not a catch.
With cg_lo following HG, the dump units conduct in high gain, and the
impedance at RFOUT rose to the top of the 2.0 to 3.0 GHz sweep with no
maximum inside it (38.1 to 39.2 dB ohm at ff_cold, a scratch run of the
patched copy). The search for a zero slope found nothing. Both peaks of the
ac testbench are now the largest value on a 1 MHz grid (``meas ac ...
max_at``), so a peak beyond the sweep reads as its edge and fails
tank_centre. The same peaks read to the megahertz as before at the four
corners, and ``signoff run -j 6 signoff/cicada.toml --only faults`` catches
all three faults.

31. High-gain IM3 slope at tightened solver tolerances
======================================================

Row im3_slope_high missed at ff_cold (3.92) and ss_cold (3.52) with the
two-tone deck at ngspice's default tolerances and 40 time points a carrier
cycle (section 16), where the products lie 51 to 77 dB below the tones. One
attempt moved the levels 5 dB lower with a tightened solver, and further
runs kept the record's levels with the same solver. Each was run by
``signoff sim linearity/cicada_linearity.toml iip3 --corner C --out
build/...`` on the extracted core as drawn before the stacked row (commit
e262dfa), one corner a run, with linearity/iip3.sp
and the .tran line of linearity/two_tone.spice edited for the run. The
tightened solver is ``.options reltol=1e-5 abstol=1e-15 vntol=1e-9
chgtol=1e-18 method=gear trtol=1`` with a step and a largest step of 1/160
of the carrier period.

The runs are listed below, with the larger product at the mixer gate for
each level and the slopes between adjacent levels, lower pair first.

.. list-table::
   :header-rows: 1
   :widths: 10 14 16 24 12 10 10

   * - Corner
     - Levels, dBm a tone
     - Solver
     - Product, dBV
     - IM3 slopes
     - IIP3, dBm
     - Run time
   * - ff_cold
     - -35, -30, -25
     - default, 40 points
     - -103.98, -84.37, -68.26
     - 3.92, 3.22
     - +1.82
     - 60 s
   * - ff_cold
     - -40, -35, -30
     - tightened, 160 points
     - -106.08, -100.36, -85.33
     - 1.14, 3.01
     - +0.20
     - 764 s
   * - ff_cold
     - -35, -30, -25
     - tightened, 160 points
     - -101.12, -85.24, -68.49
     - 3.17, 3.35
     - +1.54
     - 743 s
   * - tt
     - -35, -30, -25
     - tightened, 160 points
     - -97.63, -84.00, -67.38
     - 2.73, 3.32
     - +0.74
     - 858 s
   * - ss_cold
     - -35, -30, -25
     - tightened, 160 points
     - -95.25, -80.53, -64.80
     - 2.94, 3.14
     - -0.29
     - 971 s
   * - ss_hot
     - -35, -30, -25
     - tightened, 160 points
     - -95.20, -82.89, -66.77
     - 2.46, 3.23
     - +0.22
     - 961 s

At the lower levels the product at -40 dBm lies only 5.7 dB below the one at
-35 dBm, so the least slope fell to 1.14, below the 2.5 of row
im3_slope_low. The product at -35 dBm at ff_cold moved by 2.9 to 3.6 dB
between the solvers, and by 0.8 dB between the two tightened runs, which
hold it as the first level once and as the second once. At the default
solver the product of the lowest level is therefore within the integration
error, and the steep slope at ff_cold lay between the two lower levels
rather than where the fifth-order term adds.

At the record's levels the tightened solver brings im3_slope_high within
3.5 at all four corners, but im3_slope_low then misses at ss_hot (2.46
against 2.5, 2.95 at the default solver), and the model's IIP3 lies 0.30 to
0.44 dB above the transient at every corner against 0.03 to 0.23 dB
before. Neither setting meets both slope rows at every corner, and
one corner takes 12 to 16 minutes against one, so the decks were kept at the
default solver and row im3_slope_high stays in signoff/pending. The 0.8 dB
that the level before moves a product points at the 12 settling cycles of
each level as the next thing to lengthen; it was not run.

On the stacked core with the damped trim, ``make linearity`` at the default
solver and the record's levels meets im3_slope_high at every corner (3.20
to 3.50, 3.498 at ff_cold) and im3_slope_low too (2.90 or more), so the row
left signoff/pending (doc/linearity.rst section 2).

32. Odd wake-up finger counts broke LVS
=======================================

Drawing MW with 38 or 39 fingers for the finger count of design review
section 7 failed LVS in ``signoff run signoff/cicada_core.toml --only
drc,lvs``, with one source/drain strip on a net of its own and an extra
device on vss. MW is drawn in two halves around MB. The wref riser of the
left half was placed on its last strip but one, which is a vss strip when
that half has an odd count, and the wref line of the right half started at
its second strip, which misses the first wref strip when that half has an
odd count. Both now take the first and last wref strip by the parity of
each half. With 38, 39 and 40 fingers the core passes DRC and LVS, and the
extraction at 40 is the same as before the change.

33. Mode driver vias drawn at their cut size
============================================

The first layout of the mode driver passed Magic's DRC but failed LVS in
``signoff run signoff/mode_driver.toml --only drc,lvs,pex``, with 29 nets in
the layout against 14 in the schematic and every port short of its gates and
drains. The script painted via1 as a 0.15 um square, the size of the cut,
but Magic draws a via with its metal enclosure, so a 0.15 um via1 writes no
cut to the GDS and no line reached its track. Via1 is now painted 0.26 um
square, via2 0.28 um and via3 0.32 um, as in the core's scripts, and the
driver passes DRC and LVS.

34. Gate contacts of the mode driver near the pfet diffusion
============================================================

Magic's full rules then gave 44 errors "poly contact spacing to P-diffusion
< 0.235um (licon.9 + psdm.5a)" on the pfet gate contacts, which sat 0.22 um
from the diffusion. The contacts and their poly bars were moved out by
0.03 um on both rows (contacts 0.25 to 0.42 um from the channel edge of the
diffusion, bars to 0.50 um), which clears the rule with the same channel.
35. Spoiler switch resistance from the schematic's default nrd
==============================================================

With the load drawn as its own leaf, the first ``signoff sim
signoff/cicada_core.toml core_ac --corner tt --samples 0`` gave 18.68 dB,
against 18.07 dB with the same devices written by hand in
spice/cicada_lna.spice. The leaf's 60 um spoiler pfet had taken the kit
symbol's default nrd and nrs of 0.29/W, which add diffusion resistance in
series with the switch, so the full-bias spoiler rose above its 150 ohm. The
hand-written line had nrd = nrs = 0, as has the extracted layout. The leaf now
sets both to 0, and the run gives 18.07 dB again.

36. The low-gain ring left Gamma_opt under the source-coil fault
=================================================================

The first low-gain noise ring of the model_noise bench took the full-bias
radius of 0.6 about the board's image of 50 ohm, and the bench holds
Gamma_opt inside the ring at every frequency of the noise block. On the
design the reach was 0.57 at most, but with the planted fault
source_coil_quality, run as ``signoff sim signoff/cicada.toml model_noise
--samples 0 -j 2`` in a patched copy, the low-gain Gamma_opt reached 0.99
of the radius at tt and left the ring at 2.30 and 2.31 GHz at ff_cold. The
bench stopped there, so rx_nf gave no value at ff_cold and the fault was
caught only by a crash. The low-gain ring now takes the wake-up radius of
0.8. Its reach is then 0.75 at most under the fault and 0.47 at most on the
design, the fit residual stays below 0.004 dB, and the same run gives rx_nf
of 4.51 to 5.30 dB at the four corners, above the 4.5 dB limit at each.

37. Tank low with the macro extracted
=====================================

The first whole extraction of the macro put about 26 fF more on RFOUT than
the extracted core alone carries (111.9 fF of wiring against 86.2 fF, from
build/extracted/ of ``signoff extract``): 10.8 fF to vss from the load's out
band and its straps, and 13.4 fF to trim_foot around the trim's own plates.
With the 11.25 um trim the ac testbench on the extracted macro (``signoff
sim`` at tt on a configuration under build/, not committed, that lists the
macro with its layout) gave a tank peak of 2.410 GHz at tt, 10 MHz inside
row tank_centre and in the lower half of the band. Trims of 10.6 and 10.8 um
gave 2.473 and 2.452 GHz. The trim is now 10.75 um, which gives 2.457 GHz at
tt and 2.423 to 2.435 GHz at the other three corners, with gain_wu at ss_hot
17.50 dB and the least mu 1.384 in high gain (ss_cold), 1.399 in low gain
(ss_cold) and 1.133 in wake-up (ff_cold) from the sparam testbench on the
same netlist.

38. Model benches without the kit's buffer
==========================================

Once signoff/cicada.toml listed the kit's sky130_fd_sc_hd__buf_2 as a cell
with the kit's own layout, in place of its SPICE netlist in [spice] include,
the first whole ``signoff run -j 5 signoff/cicada.toml`` gave no value for
p1db_lg, model_gain, rx_nf and view_error at any corner. The model's block
decks instantiate the testbench's buffer, but a command bench's netlist
holds only the cells named in its cell key, which named the macro alone, so
ngspice stopped with "unknown subckt ... sky130_fd_sc_hd__buf_2". Both model
benches now name the buffer beside the macro, and the next whole run ended
SIGNOFF PASS.

39. Mirror source switch too narrow
===================================

The first cut of MEN, the nfet that joins the common source of MB and MW to
vss, was 80 um wide at L 0.15. In a deck of the bias path on the schematic
(the core's and the isolation leaf's netlists, a pfet reference leg, ideal
enable and disable, run by hand with signoff's compatibility setting), its
drop of 0.86 to 1.5 mV moved M1's current by 1.2 to 1.8 % in full bias and by
2.1 to 3.0 % in wake-up against the same circuit with MEN shorted, because
M1 runs at a gm/Id of about 13 and 22 there. The limit was 1 %. MEN is now
320 um (64 fingers of 5 um), which drops 0.19 to 0.37 mV and moves M1 by at
most 0.44 % in full bias and 0.73 % in wake-up in the same deck. A width of
240 um gave 0.97 % in wake-up and was not kept.

40. Pass switch too slow at ss_cold
===================================

The first pass switch between the isolation resistor and M1's gate was an
nfet_01v8_lvt of 1 um. Its channel sits at 0.84 V at ss_cold, so with body
effect it conducted only near threshold, and in the same bias-path deck M1
took 716 ns after enable rose to settle within 2 % (648 ns with a plain
nfet_01v8 of 5 um). The switch was widened to 2 um, which gave 401 ns on the
schematic and 519 ns on the extracted core and leaf. Section 41 then moved
the switch off the gate node altogether.

41. Pass switch rectifying the tone on M1's gate
================================================

With the pass switch of section 40 between the isolation resistor and M1's
gate, the first whole ``signoff run -j 4 signoff/cicada.toml`` on the macro
with EN gave no value for p1db_lg and model_gain at ss_cold: the model's
small-signal cubic in low gain expanded (a3/a1 = +0.92), because the gain in
its block run rose from 7.47 dB at -24 dBm to 7.84 dB at -6 dBm before it
compressed. At ss_cold the switch conducts only near threshold, and with
the gate's RF swing across it, it rectified the tone and raised M1's bias
with the level. The same block run by hand on a copy of the extracted netlist
with the switch shorted gave 7.35 dB falling to 6.85 dB, which confirmed the
cause. The switch now joins the mirror's diode node to the resistor's far
end (x), where a 0.26 pF MOS capacitor (nfet_01v8, W 37.5 um, L 1 um) holds
x to about 2 % of the gate's swing at 2.44 GHz, so the switch sees no RF. The
resistor still takes its bias from the diode node, and nothing switches the
reference's current. ``signoff sim signoff/cicada.toml model --corner
ss_cold`` then gave 7.35 to 6.85 dB again, p1db_lg -3.43 dBm and iip3_hg
0.19 dBm, and the turn-on at ss_cold fell from 603 to 572 ns.

42. Tank trim and the MIM plate overlap
=======================================

Magic's extraction counts the metal4-over-metal3 overlap (84 aF/um2) across
the whole area of every cap_mim_m3_1, between its two plates, although the
capacitor's own top plate lies between those layers and shields them. On the
10.75 um tank trim that put 9.7 fF too much between RFOUT and the trim's
foot, and the tank peak sat at 2.457 GHz at tt only because of it. With the
overlap removed (``signoff sim signoff/cicada.toml ac --corner tt --at
mim_overlap=1``) the peak moved to 2.481 GHz, outside the 2.40 to 2.48 GHz
window of tank_centre. The ac bench now takes the overlap out with a negative
capacitor when mim_overlap is 1, and the trim was grown to 11.05 um in its
schematic and its Magic script together. On the final macro the tank peaks at
2.430 GHz with the overlap and 2.453 GHz without it (doc/tank_overlap.txt).

43. Mode driver well over an input pfet
=======================================

To keep the mode driver with MG under 60 um wide, the gap between its gate
columns was cut from 1.0 to 0.7 um. The delay resistor's position was tied
to that gap, and the n-well, which stops 1.2 um short of the resistor, then
ended 0.1 um past the pfet of INV_W0. DRC of signoff/mode_driver.toml gave
19 tap.8 errors (n-well overlap of p-diffusion under 0.18 um). The resistor
now starts 0.9 um after the gap, which restores the old 1.6 um clearance,
and the row grew from 57.1 to 57.4 um. The script's own check then stopped
it, because the row reached the right-edge pads, so the frame is 57.40 um.

44. Compacted macro too close to the MIM plates
===============================================

The first compacted floorplan put the isolation resistor 0.6 um from the
core and ran cg_lo 1.0 um above the core's bypass capacitors. Both broke the
kit's spacing from metal3 to a MIM bottom plate (capm.2b_a, 1.2 um, in
KLayout, and capm.11, 1.34 um, in Magic). The resistor now sits 1.25 um from
the core and the cascode-gate runs keep at least 1.4 um above the plates'
edges. With the mode driver as drawn (57.40 um, not 47.50 um) that floorplan
worked out at 1.207 times the leaves' area (computed from the frame sizes
that the scripts print, not built), so IBIAS now comes in at the left
edge on metal4 straight onto the resistor's pad and disable drops in the gap
between the resistor and the core. That removed two columns, and the macro
is 1.197 times its leaves by signoff's area figures.

45. Tank pulled down by the mid-gain switch
===========================================

With the mid-gain bar and its 80 um switch in the load and the compacted
floorplan, the 11.05 um trim put the tank peak at 2.316 GHz at tt with the
overlap counted (``signoff sim signoff/cicada.toml ac --corner tt`` at
commit 8a48621, extracted macro), 124 MHz below the window's centre. The switch's drain
junctions stay on RFOUT in every state, and the load's out band now runs up
to the mid-gain bars. The trim was cut to 9.6 um (2.418 and 2.434 GHz with
the overlap counted and removed) and then to 9.4 um (2.435 and 2.451 GHz),
which sets the two peaks either side of 2.44 GHz (doc/tank_overlap.txt).

46. Mid-gain switch distorting high gain
========================================

In ``signoff run -j 5 linearity/cicada_linearity.toml --out /tmp/lin2`` on
the macro with MG (commit 3eb2c28), row im3_slope_high read 3.71 at ff_cold
against 3.5, the transient high-gain P1dB fell from -5.04 to -7.43 dBm at
tt, and the compare step found the model 0.57 dB above the transient IIP3
at ss_hot. With the mid-gain bar off, the 80 um pfet switch has its gate,
source and well at VDD while its drain follows RFOUT through the bars. Its
drain junction therefore sits at zero bias and its channel conducts as
RFOUT swings above VDD, which adds odd-order distortion at RFOUT in high
gain. The wake-up P1dB moved with it (-3.95 to -7.12 dBm at tt), since the
switch is off in wake-up too, but that was not traced apart. The cause was confirmed on copies of the run folders
(the extracted netlist edited by hand, the same decks and post-processing):

- Switch removed: P1dB -5.06 dBm at tt and IM3 slope up to 3.47 at ff_cold.
  The row had 0.03 of margin at ff_cold before MG (section 2 of
  doc/linearity.rst).
- Switch as pfet_01v8_hvt: P1dB -7.17 dBm and slope up to 3.68. A higher
  threshold alone does not help, because the junction at zero bias remains.
- Switch's drain taken off the bars through an ideal 4 pF capacitor and held
  at VSS by an ideal 200 kohm resistor, so that its junction is reverse
  biased by the supply and its channel stays off: P1dB -5.09 dBm and slope
  up to 3.54.

The third arrangement restores the high-gain compression but still leaves
the slope above 3.5 at ff_cold, where the row had almost no margin before.
It has not been drawn: it needs a MIM capacitor of about 4 pF in the load,
a bias resistor of about 200 kohm that draws about 9 uA in mid gain, and a
new trim, and the mid step must be checked again with the capacitor's
reactance in series with the bars. Row im3_slope_high stays in
signoff/pending until then.

47. Mid-gain rows measuring the wrong states
============================================

The first cut of the mid-gain benches toggled MG with HG low in the tran
bench, so row mode_step_mg measured mid against low gain (5.75 to 6.13 dB
on the extracted macro, ``signoff sim signoff/cicada.toml tran`` at the four
corners), which lies in the 6 dB window only because the three gains are
evenly spaced. The same cut left wake-up low gain out of the least mu that
row wu_mu holds, although wake-up low gain is a wake-up state. The tran
bench now lets HG fall as MG rises and back, so the row measures high
against mid gain (5.62 to 5.94 dB in the run at b38a90a), and the sparam
bench takes wake-up low gain into mu_wu_all_min. Its mu lay 0.001 to 0.009
below that of wake-up at the four corners in the first cut's own sparam runs
(extracted, 11.05 um trim), and wu_mu is 1.123 at worst (ff_cold) in the run
at b38a90a.
