=====================================
cicada-rx design review
=====================================

1. Findings
===========

The plan was reviewed before any design work by reviewers who had no part in
it and who worked only from the requirements and the plan. A second reading of
the plan added case S1. Each finding below is a case that fails on the plan as
first written, with the change made and the run that now covers it. Figures
come from ``signoff run signoff/cicada.toml`` with the core extracted from its
layout and the mode driver from its schematic, unless stated otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With omega_T x Ls set to 50 ohm at the gate, the 150 fF pad and about
       30 fF of DC-block bottom plate and route pull the resistance seen at the
       source down to 24 to 31 ohm. S11 then fails at ss_hot, and the noise
       match moves away from the source as well.
     - serious
     - The match is set where the source sees it, through the gate coil and
       the pad. Extraction gives the DC block's bottom plate and the core's
       RFIN wiring (33 fF), and the RFIN route to the pad is a 30 fF estimate
       in spice/cicada_lna.spice, both on top of the 150 fF pad. After
       extraction the match became a pi with a board shunt capacitor
       (doc/match.rst).
     - Rows s11_hg and s11_lg at every corner. The noise testbench prints NF
       at 35 ohm, 70 ohm and 50 +/- j25 ohm beside NF at 50 ohm. On the
       extracted core (``signoff sim signoff/cicada.toml noise`` at each
       corner) NF at 35 ohm, 70 ohm and 50 - j25 ohm lies above the 50 ohm
       figure everywhere. NF at 50 + j25 ohm lies 0.004 to 0.06 dB below it
       at tt, ss_cold and ff_cold, so the noise optimum sits slightly on the
       inductive side of 50 ohm, and within 0.06 dB of it.
   * - R2
     - ngspice runs the source resistor at the corner temperature, so at
       85 C a true 4.5 dB reads about 0.35 dB wrong.
     - serious
     - The source resistor of the noise testbench is noiseless and nf.py adds
       4kT0Rs with T0 = 290 K. The resistor's ``temp`` instance parameter was
       tried first and gave 317 K for 16.85 C in ngspice 45, so it is not used.
     - tests/test_nf.py runs a matched 3.01 dB attenuator at 85 C through the
       same measure and expects 3.49 dB.
   * - R3
     - 30 pF of plain VDD decoupling resonates with the 1 nH bond wire at
       0.92 GHz with a Q near 29. Every drain current returns through VDD, so
       the supply impedance pulls the gain step down to about 10.2 dB.
     - serious
     - About 150 pF of nfet_01v8 gate capacitance behind a poly damping
       resistor, in parallel with 20 pF of MIM, inside the core. The damping
       is 1.8 to 2.5 ohm with the resistor's contacts and the bank's channel,
       of which 0.47 ohm is simulated (case b1). The simulated supply
       impedance on the extracted core is 1.18 ohm or less from 1 to 4 GHz
       at every corner.
     - The sparam testbench prints zvdd_max_ohm from 1 to 4 GHz beside mu.
       Rows gain_step, mode_step, mu_hg and mu_lg at every corner.
   * - R4
     - A fault planted in the core schematic moves nothing once the core has
       a layout, because every testbench then simulates the extracted core.
     - serious
     - Circuit faults go into the mode driver and the top-level SPICE, which
       are simulated from source. The 2:2 steering split becomes a layout
       fault caught by LVS.
     - Fault cg_lo_from_hg fails row gain_step and fault
       source_coil_quality fails the model row rx_nf in ``signoff run
       signoff/cicada.toml``. Fault high_unit_gate_on_cg_lo fails lvs in
       ``signoff run signoff/cicada_core.toml``.
   * - R5
     - A 1:35 mirror over-biases M1 by 20 to 25 % because of DIBL at the
       different drain voltages, so supply power approaches 8 mW.
     - serious
     - The mirror ratio is taken from the typical operating point and not
       from the width ratio alone. At 1:35 by width (MB 4 fingers, M1 140
       fingers of 2 um) the tran testbench gives 3.41 mA at tt, on the
       schematic and on the extracted core alike, so the excess predicted by
       hand is not seen in the kit's models.
     - Row power at tt. The tran testbench prints i_m1_ma beside power_mw.
   * - S1
     - If the testbench tunes the gate coil in every run, S11 can pass at
       each corner with a different board and no single coil that serves.
     - serious
     - One gate coil value and one board shunt capacitor are set once in
       benches/fixtures.spice and used unchanged by every testbench, corner,
       mode and mismatch sample. They were retuned once on the extracted core
       at tt (9.0 nH and no capacitor before, 8.5 nH and 1.1 pF after).
     - Every row that uses the board fixture.
   * - m1
     - Gate resistance is not simulated because the kit sets rgatemod = 0.
     - minor
     - M1 is drawn as 140 fingers of 2 um. In the stacked row each is
       contacted at one end, on the gate bar below the row, because the
       cascode gates hold the other end (both ends were contacted before,
       for 0.93 ohm). model/gate.py counts the fingers in the extracted
       netlist and takes the poly sheet and contact resistance from the
       kit's Magic rules (48.2 ohm/sq and 152 ohm), for 2.62 ohm at nominal
       sheet resistance. The model adds it as a series noise voltage at the
       gate.
     - The noise bench of the model prints gate_resistance_ohm and
       nf_gate_term_db (0.118 to 0.141 dB at 50 ohm over the four corners)
       and holds the term in nf50_model_db and rx_nf_db.
   * - m2
     - The first gain estimate was optimistic by about 1 dB.
     - minor
     - The gain is taken from the testbenches. The tank is 7 nH with a
       150 ohm Q-spoiler.
     - Rows gain_hg, function and gain_hg_mismatch.
   * - m3
     - res_high_po spreads by +18 % and -16 %, and its low end meets the
       highest fT at ff_cold.
     - minor
     - mu is judged at every corner, ff_cold with low resistance included.
     - Rows mu_hg and mu_lg.
   * - m4
     - The model and the sparam testbench used two reference planes, which
       would count the gate coil twice.
     - minor
     - The model's block decks (benches/model/) put port 1 at the RFIN pin
       with the 150 fF pad there, and model/board.py adds the board match in
       Python. The sparam ports serve mu only.
     - Row model_gain at every corner: the model's gain equals the ac
       testbench's to 0.0001 dB. The fitted NF at 50 ohm equals the noise
       testbench's to 0.0002 dB.

2. Review of the first circuit
==============================

The first circuit, with every row met on the schematic, was reviewed as
netlists and runs, and the plan for drawing and extraction was read against
it. The cases below were found, and each is covered by the run named.
Figures are from the extracted core unless stated otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A1
     - The two leaf schematics were typed out by a 232-line Python writer
       that was edited instead of the schematics.
     - serious
     - The writer and its comparison test are retired. The .sch files are
       the sources, and each says in its header how it was first typed out.
     - ``make netlists`` builds from the .sch files, and LVS of cicada_core
       matches the drawn core.
   * - A2
     - The tran testbench toggled HG one way only, so a return to high gain
       was never judged.
     - serious
     - HG is toggled high, low and high. gain_hg_db is the lower high-gain
       window and step_db the step farther from 12 dB.
     - Rows function and mode_step at every corner: worst 18.20 dB
       (ff_cold) and 11.66 dB (ss_hot). The first run found the slow
       switching of doc/failures.rst section 11.
   * - A3
     - Ideal wire loads inside cicada_core would fail LVS and count the
       wiring twice once it is extracted.
     - serious
     - They are deleted from the core. The routes outside it (RFIN to the
       pad, RFOUT to the mixer) are 30 fF estimates each in
       spice/cicada_lna.spice.
     - LVS of cicada_core, and the S11 and gain rows on the extracted core.
   * - B1
     - Magic extracts each 2 um finger as its own device, and the kit's
       corner shifts scale with an instance's total W. ``make binning``
       (benches/finger_binning.sp at Vgs 0.79 V and Vds 0.9 V) gives one
       W = 280 um, nf = 140 device and 140 fingers of 2 um 3.89 and 3.89 mA
       at tt, 2.67 and 2.43 mA at ss, and 5.52 and 5.97 mA at ff with
       ``set ngbehavior=hsa``. Without it the whole device gives 4.98 mA at
       tt.
     - serious
     - MB is drawn from the same 2 um finger as M1, in line with it, so the
       mirror tracks. The margins at ss_hot and ff_cold were read first
       after the first extraction, before retuning (doc/match.rst). The only
       decks run with plain ngspice are the record decks of ``make binning``
       and ``make channel``, which write their own .spiceinit.
     - Every row on the extracted core at every corner.
   * - B5
     - The extracted core holds many more devices than the schematic, and
       the tran testbench runs longer with A2.
     - minor
     - The bank is drawn as 96 fingers of 25 um instead of 480 of 5 um. The
       extracted core holds 532 devices (404 fingers at L = 0.15 um, 96 bank
       fingers, 6 resistor bars and 26 MIM units). No run was dropped.
     - ``time signoff sim signoff/cicada.toml tran --corner tt`` took 34 s
       with the extraction, and ``signoff run signoff/cicada.toml`` 47 s.
       The CI time is given in the README.
   * - b1
     - The kit's res_generic_po has no contact resistance, and the MOS bank
       has no channel resistance in BSIM4 without its non-quasi-static
       option, so the supply impedance reads lower than it is.
     - minor
     - RD is sized with its contacts and the bank's channel counted, for
       about 2.2 ohm in all. It is six bars of 28 um by 1.65 um, a body of
       0.47 ohm, and 984 poly contacts at 152 ohm each (Magic's extraction
       rules) add 0.62 ohm. ``make channel`` (benches/bank_channel.sp) gives
       a bank series resistance of 0.94 ohm at tt, 1.39 ohm at ss_hot,
       0.84 ohm at ss_cold and 0.66 ohm at ff_cold. The damping is then 1.8
       to 2.5 ohm, of which the testbenches simulate the 0.47 ohm body only.
       With three bars the damping would have been 2.8 to 3.6 ohm, and an
       exploratory schematic run with that value put zvdd_max_ohm at 3.3 to
       3.8 ohm, above the 3 ohm budget.
     - The sparam testbench's zvdd_max_ohm (1.13 to 1.18 ohm simulated at
       the four corners), with the estimates beside it in benches/sparam.sp.
   * - B2
     - The gain is defined at the mixer gate, behind the 1 pF coupling
       capacitor, so a model that stops at RFOUT reads high. The estimate
       was 0.4 to 0.5 dB.
     - serious
     - The model's chain (model/macro.py) runs from the 50 ohm source
       through the board, the macro's two-port at the RFIN pin, the mixer's
       input admittance as the RFOUT load and the mixer's gate transfer,
       both from the mixer's own block run (benches/model/mixer.sp). The
       figure that stops at RFOUT reads 0.25 to 0.34 dB above the gain,
       less than estimated, because the mixer's gate transfer is -0.30 dB
       at tt.
     - Row model_gain at every corner (0.0000 dB), the model bench's
       gain_rfout_db beside it, and tests/test_gain_chain.py with a known
       RC divider.
   * - B3
     - No realistic circuit slip can fail a model row of the specification,
       because both sides of model_gain come from one netlist and p1db_lg
       is met with about 10 dB of margin.
     - serious
     - The model fault is caught by a row of the project's own, rx_nf, on
       the model's receiver NF with the given mixer and the gate term,
       held to the specification's 4.5 dB. The design gives 2.91 to
       3.70 dB. Three slips of spice/cicada_lna.spice were run with the
       model bench (section 3).
     - Fault source_coil_quality fails rx_nf in ``signoff run
       signoff/cicada.toml``.
   * - B4
     - Friis is ill-posed for a capacitive, voltage-driven mixer: the
       receiver NF depends on which gain and which mixer NF are taken.
     - serious
     - The mixer is given by its input noise (2.68 nV/sqrt(Hz) and
       1 pA/sqrt(Hz), not correlated, in benches/fixtures.spice). Its F is
       taken at the LNA's output impedance from the two-port (100 to
       136 ohm over the corners) and the LNA's gain is the available gain
       there (8.6 to 9.5 dB). benches/model/rx_noise.sp runs the same
       receiver directly in .noise with the mixer's noise as sources at its
       input, the resistors that make them held at 290 K through dtemp.
     - The model bench prints rx_nf_friis_db beside rx_nf_direct_db. The
       two agree within 0.0001 dB at every corner. tests/test_friis.py
       covers two unequal stages in both orders.
   * - b2
     - IBIAS sits near 0.79 V at tt and 0.84 V at ss_cold, not the 0.6 V
       first planned.
     - minor
     - The datasheet quotes the measured pin voltage at each corner.
     - The tran testbench's ibias_v in ``signoff run signoff/cicada.toml``
       (doc/datasheet.rst section 2).

3. Model fault
==============

Three slips that a designer could type into spice/cicada_lna.spice were run
with the model bench (``python3 -m model.bench`` on a patched copy, with the
header and extracted netlist of ``signoff sim`` at the corners named). The
table below gives what each moved against the unpatched design. Every figure
is from the model bench on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 30 14 18 18 20

   * - Slip
     - Gain at tt, dB
     - Model NF at 50 ohm, tt / ss_hot, dB
     - rx_nf_db, tt / ss_hot, dB
     - Outcome
   * - none
     - 18.48
     - 2.11 / 2.76
     - 3.22 / 3.70
     - every row met
   * - Isolation resistor L = 2 instead of 20 (1 kohm)
     - 17.73
     - 2.79 / 3.45
     - 3.92 / 4.39
     - rx_nf met at all four corners (worst 4.39 dB at ss_hot), so not
       caught. The noise testbench gives 3.41 dB at ss_hot, within the
       specification's row as well.
   * - Source coil quality 1 instead of 10 (20 ohm series)
     - 15.09
     - 3.32 / 4.24
     - 5.03 / 5.61
     - rx_nf fails at tt and ss_hot. The noise testbench gives 3.29 and
       4.21 dB and the gain is 15.09 and 15.31 dB there, inside the
       specification's rows at both corners. This is the planted fault.
   * - Croute_in 30 pF instead of 30 fF
     - not formed
     - not formed
     - not formed
     - At tt the noise optimum leaves the source ring and the model bench exits
       with an error, so a row would fail for want of a figure and not on
       its value. Not used.

The fault is tests/faults/source_coil_quality.patch. It moves the model's
receiver NF by 1.8 dB at tt, and the rx_nf row, 0.8 dB from its limit in the
design, catches it by its value.

4. Blocks with no loop
======================

No block of the macro has a feedback loop or is self-biased. The bias is a
mirror from the reference current and the mode driver is static CMOS, so the
only stability question is the RF one, answered by mu from 0.1 to 10 GHz in
both modes.

5. Coupling on the input and cascode rows
=========================================

The review of the drawn core at commit 4b23dd2 found that the wiring of the
input and cascode rows coupled gate, casc and out to each other and to the
supplies (case A5). The rows were redrawn with their floorplan, the bank and
its damping unchanged. The case and its fix are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A5
     - The extracted core held 42.0 fF from gate to casc, 53.6 fF from casc
       to out and 63.3 fF from out to vdd, with about 320 fF of wiring on
       casc. mu at ss_hot was 1.143 against 1.28 with the schematic core.
     - serious
     - M1's gate is fed on two narrow metal3 lines over its gate bars
       instead of a sheet over the row. Metal1 covers only the half of each
       source and drain strip that holds its via, in M1 and in the cascode
       row. out has no metal2 row: each drain steps up to metal3 on its own
       pad, and metal3 lies only over the out segments. The out row is held
       1 um from vdd, which runs on metal2 along it. casc rises on two
       metal5 straps instead of a plate.
     - The coupling table below, printed by doc/coupling.py. Rows mu_hg and
       mu_lg at every corner, nf_hg at tt.

The table below is printed by ``python3 doc/coupling.py`` from
build/extracted/cicada_core.spice, written by ``signoff extract
signoff/cicada_core.toml`` at commit 4b23dd2 (before), on the redrawn core
(after) and on the stacked row of M1 and the cascode at commit c68fb83
(stacked). It holds the wiring capacitance only, in fF. The junctions and
overlaps of the devices stay in their models. wake and wref are the nets of
the wake-up mirror, which the core at 4b23dd2 did not have. The stacked
row's new pairs under 3 fF (gate to cg_hi, cg_lo and vdd, out to ibias, wref
and wake) are counted in the totals only.

.. list-table::
   :header-rows: 1
   :widths: 16 16 14 14 14

   * - Net
     - To
     - Before
     - After
     - Stacked
   * - gate
     - casc
     - 42.0
     - 33.7
     - 9.8
   * - gate
     - src
     - 41.8
     - 33.6
     - 34.4
   * - gate
     - vss
     - 60.5
     - 61.9
     - 54.6
   * - gate
     - wref
     - 0.0
     - 6.5
     - 0.2
   * - gate
     - ibias
     - 8.7
     - 6.9
     - 0.7
   * - gate
     - rfin
     - 209.2
     - 209.2
     - 205.4
   * - gate
     - out
     - 0.0
     - 0.0
     - 5.3
   * - gate
     - total
     - 362.2
     - 351.9
     - 318.6
   * - casc
     - out
     - 53.6
     - 25.8
     - 8.0
   * - casc
     - src
     - 53.6
     - 27.7
     - 14.0
   * - casc
     - vss
     - 95.5
     - 96.2
     - 5.9
   * - casc
     - vdd
     - 39.5
     - 19.9
     - 6.1
   * - casc
     - cg_hi
     - 15.5
     - 12.0
     - 1.7
   * - casc
     - cg_lo
     - 15.5
     - 12.0
     - 1.7
   * - casc
     - ibias
     - 5.3
     - 6.5
     - 0.4
   * - casc
     - wref
     - 0.0
     - 2.4
     - 0.4
   * - casc
     - total
     - 320.5
     - 236.2
     - 48.0
   * - out
     - vdd
     - 63.3
     - 14.5
     - 22.1
   * - out
     - vss
     - 17.9
     - 17.3
     - 15.9
   * - out
     - cg_hi
     - 19.4
     - 15.2
     - 16.4
   * - out
     - cg_lo
     - 5.1
     - 1.0
     - 11.2
   * - out
     - src
     - 0.0
     - 0.0
     - 5.3
   * - out
     - total
     - 159.3
     - 73.8
     - 86.2

gate to rfin is mostly the rfin plate over the DC block and lies in parallel
with it. Of the 25.8 fF left from casc to out, about 20 fF lies between the
source and drain strips on local interconnect inside the cascode devices,
which Magic extracts as wiring (the device cells' own extraction gives
0.137 fF for each pair of strips, 144 pairs). A hierarchical extraction of
the two rows puts about 60 fF of casc's capacitance to the substrate in the
cascode row and 44 fF in the input row, mostly under the casc buses.

On the stacked row casc holds 48.0 fF of wiring. Each casc strip is
contacted by one cut in its middle under a metal1 bus, and the two halves of
the row join on metal4 over the mirror, so most of what is left lies between
those contacts and the source and drain strips beside them. out gains
12.4 fF of wiring over the redrawn core, because its drains rise on metal2
beside the gate risers of the cascode pairs and its row runs the length of
the stacked row. The input gates are contacted at the bar below the row
only, the end away from the cascode gates.

The stacked row was judged in the whole board by ``signoff sim
signoff/cicada.toml ac sparam noise --corner ss_hot --samples 0`` and ``ac
--corner tt`` on the extracted core, with the trim and every board value as
at commit e262dfa. The table below compares it with the same runs at
e262dfa.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure, extracted core
     - e262dfa
     - Stacked, c68fb83
   * - Gain, high gain, ss_hot
     - 18.87 dB
     - 18.85 dB
   * - Gain, wake-up, ss_hot
     - 16.49 dB
     - 19.58 dB
   * - NF, high gain, ss_hot
     - 2.62 dB
     - 2.38 dB
   * - NF, wake-up, ss_hot
     - 8.47 dB
     - 6.19 dB
   * - mu, high gain, ss_hot
     - 1.154
     - 1.171
   * - mu, wake-up and mode change, ss_hot
     - 1.026
     - 1.030
   * - Tank peak, ss_hot
     - 2.391 GHz
     - 2.425 GHz
   * - Tank peak, tt
     - 2.455 GHz
     - 2.455 GHz

The stability and noise of the whole macro with the extracted core are given
below. The before figures are those of the README at 4b23dd2, from its last
whole ``signoff run signoff/cicada.toml``. The next three columns come from
``signoff sim signoff/cicada.toml sparam`` and ``noise`` at the corner
named, with the first cut of the wake-up circuit (commit bb37219, whose
high-gain gain read about 2 dB above the final circuit's). The mirror-drawn column has the wake-up
mirror drawn and the gate on its two lines (commit bb8e25e), with both rows
otherwise as before, and the schematic column is the schematic core in the
same board (``--schematic``). The last column is the final circuit (spoiler
of section 23 of doc/failures.rst, trim 11.75 um) on the redrawn core, from
the whole ``signoff run signoff/cicada.toml``.

.. list-table::
   :header-rows: 1
   :widths: 24 13 14 13 13 13

   * - Figure
     - Before, 4b23dd2
     - Mirror drawn, bb8e25e
     - Redrawn
     - Schematic core
     - Final, redrawn
   * - mu, high gain, ss_hot
     - 1.143
     - 1.098
     - 1.145
     - 1.206
     - 1.154
   * - mu, low gain, ss_hot
     - 1.152
     - 1.106
     - 1.139
     - 1.194
     - 1.151
   * - mu, high gain, ff_cold
     -
     - 1.183
     - 1.255
     - 1.337
     - 1.287
   * - mu, low gain, ff_cold
     -
     - 1.203
     - 1.270
     - 1.363
     - 1.305
   * - mu, high gain, tt
     -
     -
     - 1.194
     - 1.263
     - 1.212
   * - mu, high gain, ss_cold
     -
     -
     - 1.150
     - 1.211
     - 1.159
   * - NF at tt, 50 ohm
     - 2.06 dB
     - 1.95 dB
     - 1.92 dB
     - 1.85 dB
     - 2.00 dB

The wake-up interface lowered mu before any drawing changed, since the
schematic core gave 1.206 at ss_hot against 1.28 at 4b23dd2, and it gives
1.208 with the final circuit (``signoff sim signoff/cicada.toml sparam
--schematic``). With the
redrawn rows the extracted core recovers 0.047 of mu at ss_hot and 0.072 at
ff_cold over the mirror-drawn core, and NF at tt is 0.14 dB below the figure
at 4b23dd2. The 1.25 stretch for mu is met at ff_cold only. It cannot be met
at ss_hot by the layout, because the schematic core stays below it there
(doc/failures.rst section 19).

On the redrawn core the ac testbench gives S11 of -13.8 dB or less in both
modes, high-gain gain of 20.5 dB or more and a gain step of 11.80 to
12.02 dB at the four corners (``signoff sim signoff/cicada.toml ac``,
extracted, one run per corner), so the board was not retuned.

The redrawn core carries 85 fF less on out, which moves the tank up.
Exploratory runs of the ac deck swept from 1.8 to 3.2 GHz at tt (not kept)
put the high-gain peak at 2.40 GHz against 2.36 GHz for the mirror-drawn
core, and the wake-up peak (WU high) at 2.57 GHz against 2.45 GHz. The
wake-up gain at 2.44 GHz falls from 18.71 to 17.39 dB at tt for that reason.
With 85 fF added back from out to vss in the extracted netlist it reads
18.65 dB, so the smaller casc wiring does not show at the load in wake-up.
A likely reason is that less of casc's current now reaches out through the
casc to out coupling, which offsets the smaller loss to ground. The same
85 fF added back lowers mu at ss_hot from 1.145 to 1.113, so part of the
stability gained here is lost again if the tank trim puts the capacitance
back (case A4).

6. Wake-up mode
===============

The wake-up mode and the review of the drawn core brought the cases below.
Figures come from the whole ``signoff run signoff/cicada.toml`` on the
redrawn and extracted core unless stated otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A4
     - The high-gain tank peaked at 2.33 GHz on the extracted core, below
       the band.
     - minor
     - The trim was recentred on the redrawn core (11.75 um square). The
       impedance at RFOUT now peaks at 2.455 GHz at tt (2.39 to 2.46 GHz
       over the corners). The high-gain gain still peaks at 2.30 to
       2.35 GHz, because the input network peaks lower. On the core drawn
       before the redraw, pulling it into the band with a smaller trim cost
       2.3 dB of wake-up gain at tt (doc/failures.rst section 25).
     - Row tank_centre at tt. The ac testbench prints gain_peak_ghz beside
       tank_peak_ghz at every corner.
   * - A5
     - Coupling on the input and cascode rows (section 5).
     - serious
     - Section 5.
     - Section 5, and the stretch rows mu_hg_stretch and mu_lg_stretch.
       Both are missed at tt, ss_hot and ss_cold (1.154 and 1.151 at
       ss_hot), and met at ff_cold. Every mu minimum lies at 10 GHz, and
       the schematic core gives 1.208 at ss_hot, so the layout alone cannot
       reach 1.25 (doc/failures.rst section 19).
   * - A6
     - The model's low-gain P1dB came from a cubic fitted at small levels
       and lay 10 dB below the transient's.
     - serious
     - The low-gain cubic is fitted through the describing-function gain up
       to its 1 dB point. The high-gain IIP3 stays on the small-signal
       levels.
     - doc/linearity.rst, from ``make linearity``.
   * - W1
     - S11 in wake-up was estimated at -4.6 to -8 dB with the board
       unchanged.
     - serious
     - Not confirmed. The board is unchanged, and S11 in wake-up is
       -11.29 dB at worst (ss_hot), -10.40 dB in wake-up low gain.
     - Row wu_s11 at every corner.
   * - W2
     - With the main unit alone in wake-up, the cascode's noise and the
       loss into the cascode node would give an NF near 8.6 dB at ss_hot.
     - serious
     - HG sets the split at either bias, so main and high conduct in
       wake-up, and the cascode node was cut (A5). The row is still
       missed: 8.47 dB at ss_hot against 7.0 dB, 5.74 dB at tt. The cascode
       carries 58 % of the output noise at ss_hot, and 7.0 dB needs about
       1.3 times the current, over the wake-up power row. Four attempts
       are recorded (doc/failures.rst section 24).
     - Rows wu_nf (pending, out of reach with its attempts) and
       wu_nf_typical (stretch), wu_gain (16.49 dB at ss_hot).
   * - W3
     - The mirror's drain-voltage error would put M1 over 0.40 mA and the
       wake-up power over 1.0 mW.
     - serious
     - The wake-up fingers were set from the tt operating point: 40 in MW,
       44 in the reference in all, where the width ratio alone would give
       fewer (doc/failures.rst section 21).
     - Row wu_power: 0.965 mW at tt, with i_m1_ma 0.436 beside it.
   * - W4
     - The spoiler sets both the wake-up gain and mu, and its switch sits
       in the full-bias spoiler.
     - serious
     - A fixed 4.9 kohm bar is the wake-up spoiler. Two bars and a 60 um
       pfet in series make the full-bias spoiler, about 177 ohm at ss_hot
       with the pfet's 65 ohm counted (doc/failures.rst section 23).
     - Rows wu_gain (16.49 dB at ss_hot) and wu_mu (1.023 at ss_cold), and
       mu_hg (1.154) and gain_hg (18.16 dB) at every corner.
   * - W5
     - The spoiler switch opened in nanoseconds while M1 still carried its
       full-bias current.
     - serious
     - The mode driver raises the spoiler through an RC of res_high_po and
       cap_mim_m3_1 and restores it at once through a NAND with WU. The
       spoiler rises 184 to 294 ns after WU rises, with M1 within 0.5 % of
       its wake-up current, and falls 0.3 to 0.5 ns after WU falls, before
       M1 has risen by 10 % (3.8 to 5.5 ns).
     - Row wu_sequence (1.0045 at worst against 1.10) from the settle
       testbench. Row wu_mu holds wake-up, the spoiler raised at 1.15
       times the wake-up reference, and the spoiler in at 12 and 35 uA of
       reference. Fault driver_outputs_swapped fails wu_sequence.
   * - W6
     - A fault planted in the mode driver's schematic would move nothing
       once the driver is drawn.
     - serious
     - The wake-up fault first swapped the driver's wake and spoil outputs
       on its instance line in spice/cicada_lna.spice. With the driver
       drawn it patches a schematic and its Magic script together
       (section 8).
     - Section 8.
   * - W7
     - A macro listed only in the models configuration would leave the
       spoiler, its switch, the trim and the seams unchecked by DRC and
       LVS.
     - serious
     - Closed with the drawn macro (section 8).
     - Section 8.

7. Cascode node
===============

The review of the wake-up mode (main at d699707) found the cases below. M1
and the cascode were then drawn as one stacked row, and the tank trim was
damped by a series resistor. Figures come from the whole ``signoff run -j 5
signoff/cicada.toml`` at commit 6a25a9f on the extracted core, which ended
SIGNOFF PASS, unless stated otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A7
     - The wake-up noise row was declared out of reach at 8.47 dB (ss_hot)
       against 7.0 dB. casc held about 1.1 pF, of which 236 fF was wiring
       between two rows, so most of the cascode's own noise current reached
       RFOUT.
     - serious
     - M1 and the cascode are one stacked row. Every casc strip is a
       diffusion shared by one input gate and one cascode gate, and one
       metal1 bus over the row joins the casc strips. The cascode has M1's
       140 fingers of 2 um, split 20:60:60 and interdigitated, mirrored
       between the row's two halves. casc holds 48.0 fF of wiring
       (section 5).
     - Row wu_nf: 6.35 dB at ss_hot, 4.25 dB at tt (stretch wu_nf_typical
       met). nf_hg 2.41 dB at ss_hot. Coupling table of section 5.
   * - A8
     - The out_of_reach entry of wu_nf listed sentences, which signoff
       reads as missing files, so every run printed an error line.
     - serious
     - The row is met, so the entry and the pending row are removed.
     - ``signoff run signoff/cicada.toml`` prints no error line.
   * - A9
     - mu was 1.154 at ss_hot against the 1.25 stretch, and the wake-up
       mode was stable by 0.023. Every minimum lay at 10 GHz, set by the
       capacitance on RFOUT, to which the trim belongs.
     - serious
     - A res_generic_po resistor of 20 ohm, contacts counted, is in series
       with the trim, and the trim is 11.25 um. Damping from 12.5 to 25 ohm
       was swept with the trim on the stacked core (table below). 20 ohm
       keeps the wake-up gain at ss_hot 1.4 dB above its 16 dB budget and
       gives wu_mu 1.13 or more.
     - Stretch rows mu_hg_stretch and mu_lg_stretch met at every corner
       (1.418 and 1.434 at ss_cold). Row wu_mu 1.132 at ff_cold, row
       tank_centre 2.458 GHz at tt, row wu_gain 17.42 dB at ss_hot.
   * - A10
     - The fall of the schematic core's mu at ss_hot from 1.28 to 1.21
       during the wake-up work was put on the wake-up interface without
       naming the part.
     - minor
     - Found on the schematic core by undoing the changes one at a time. On
       the first cut it was the spoiler (255 ohm at ss_hot against 174 ohm
       before), and on the landed design the trim grown from 10 to
       11.75 um. The pfet's capacitance, the wake-up mirror and the driver
       move mu by 0.002 or less.
     - doc/failures.rst section 28, with its runs.
   * - A11
     - Row im3_slope_high of the linearity record missed at ff_cold (3.92)
       and ss_cold (3.52), with products near the solver's own error.
     - minor
     - One attempt at lower levels with tightened transient tolerances and
       a finer step made the low slope fall to 1.14, and the tightened
       solver at the record's levels missed im3_slope_low at ss_hot, so the
       decks were kept (doc/failures.rst section 31). On the stacked core
       the record meets the row at every corner, 3.498 at worst (ff_cold).
     - ``make linearity`` (doc/linearity.rst section 2).
   * - C1
     - A first estimate took its mu gains from a tank left detuned.
     - serious
     - Every trial below keeps the tank in the band at tt.
     - Row tank_centre with mu at every corner, in the sweep below.
   * - C2
     - A first estimate lowered the full-bias spoiler, which would cost
       1.2 dB of gain at every corner.
     - serious
     - The spoiler stays as it is (two bars and the 60 um pfet).
     - gain_hg 17.73 dB at ff_cold, nf_hg 2.41 dB at ss_hot.
   * - C3
     - The model bench, with its cubic transient, was rerun whole at every
       corner by the fault source_coil_quality, and CI took 17.5 minutes.
     - serious
     - The model is two benches. model (``python3 -m model.bench
       linearity``) gives the cubic figures and the gain check, and
       model_noise (``python3 -m model.bench noise``) the noise fit, the
       receiver NF and the wake-up figures. rx_nf reads model_noise, so the
       fault reruns only the short bench.
     - The CI time in the README: 3 min 21 s on a fresh clone, 2 min 38 s
       of it for signoff/cicada.toml.

The figures below compare the landed core with the stacked row before and
after the trim was damped. The landed column comes from ``signoff sim
signoff/cicada.toml ac sparam noise settle --corner tt,ss_hot,ss_cold,ff_cold
--samples 0`` at e262dfa, whose core is drawn as at d699707. The stacked
column has the stacked row with the trim as landed (11.75 um, undamped):
sparam and settle from the same command at commit aab9874, and ac and noise
at ss_hot from ``signoff sim signoff/cicada.toml ac sparam noise --corner
ss_hot --samples 0`` at c68fb83, on the same core. The final column is the
whole run named above. All three are on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 40 16 16 16

   * - Figure
     - Landed
     - Stacked row
     - Final
   * - casc wiring (coupling table)
     - 236.2 fF
     - 48.0 fF
     - 48.0 fF
   * - NF, wake-up, ss_hot
     - 8.47 dB
     - 6.19 dB
     - 6.35 dB
   * - NF, high gain, ss_hot
     - 2.62 dB
     - 2.38 dB
     - 2.41 dB
   * - Gain, wake-up, ss_hot
     - 16.49 dB
     - 19.58 dB
     - 17.42 dB
   * - mu, high gain, tt / ss_hot / ss_cold / ff_cold
     - 1.212 / 1.154 / 1.159 / 1.287
     - 1.233 / 1.171 / 1.176 / 1.318
     - 1.435 / 1.434 / 1.418 / 1.476
   * - mu, low gain, tt / ss_hot / ss_cold / ff_cold
     - 1.214 / 1.151 / 1.158 / 1.305
     - 1.246 / 1.175 / 1.182 / 1.347
     - 1.457 / 1.447 / 1.434 / 1.517
   * - mu, wake-up and mode change, tt / ss_hot / ss_cold / ff_cold
     - 1.027 / 1.026 / 1.023 / 1.032
     - 1.031 / 1.030 / 1.027 / 1.033
     - 1.161 / 1.191 / 1.181 / 1.132
   * - Wake-up power at tt (M1 current)
     - 0.965 mW (0.436 mA)
     - 0.950 mW (0.428 mA)
     - 0.950 mW (0.428 mA)

The trim and its damping were set from the sweep below, ``signoff sim
signoff/cicada.toml sparam --corner tt,ss_hot,ss_cold,ff_cold`` and ``ac
noise --corner tt,ss_hot``, both with ``--samples 0 --at
trim_damping=12.5,15,20,25 --at trim_side=11.25,11.5,11.75``, on the
stacked core at commit 2c27df3. Each mu is the least over the four corners,
and the damping is the total resistance with the contacts counted.

.. list-table::
   :header-rows: 1
   :widths: 11 11 11 11 11 12 12 11 11

   * - Damping
     - Trim
     - mu high gain
     - mu low gain
     - mu wake-up
     - Tank at tt
     - Wake-up gain, ss_hot
     - NF, ss_hot
     - Wake-up NF, ss_hot
   * - 12.5 ohm
     - 11.5 um
     - 1.314
     - 1.326
     - 1.094
     - 2.452 GHz
     - 18.24 dB
     - 2.40 dB
     - 6.29 dB
   * - 15 ohm
     - 11.5 um
     - 1.350
     - 1.363
     - 1.108
     - 2.446 GHz
     - 17.94 dB
     - 2.40 dB
     - 6.31 dB
   * - 20 ohm
     - 11.25 um
     - 1.418
     - 1.434
     - 1.132
     - 2.458 GHz
     - 17.42 dB
     - 2.41 dB
     - 6.35 dB
   * - 25 ohm
     - 11.25 um
     - 1.487
     - 1.506
     - 1.158
     - 2.447 GHz
     - 16.93 dB
     - 2.41 dB
     - 6.39 dB

The stacked row leaves mu where it was, because the trim that holds the tank
centred puts back the capacitance that the row takes off RFOUT. The damping
buys mu above the band at the cost of 0.5 dB of high-gain gain at ss_hot and
2.2 dB of wake-up gain there. At 12.5 ohm the wake-up mode is still stable
by less than 0.10. M1's drain sits at 0.651 V at ss_cold in full bias against
a saturation voltage of 0.075 V (m1_vds_v and m1_vdsat_v of the tran
testbench, from a replica finger held at M1's voltages).

The wake-up fingers were set again from the tt operating point on the final
circuit, by ``signoff sim signoff/cicada.toml settle noise --corner
tt,ss_hot --samples 0`` with MW drawn and netlisted at each count (extracted
core, every count passing DRC and LVS). MW stays at 40 fingers, which keeps
5 % of the wake-up power row in hand while wu_nf has 0.65 dB.

.. list-table::
   :header-rows: 1
   :widths: 16 20 20 22 22

   * - MW fingers
     - M1 at tt
     - Wake-up power at tt
     - Wake-up NF at tt
     - Wake-up NF at ss_hot
   * - 40
     - 0.428 mA
     - 0.950 mW
     - 4.25 dB
     - 6.35 dB
   * - 39
     - 0.437 mA
     - 0.966 mW
     - 4.19 dB
     - 6.25 dB
   * - 38
     - 0.446 mA
     - 0.983 mW
     - 4.12 dB
     - 6.15 dB

8. Whole macro
==============

Every on-chip device is now drawn: the core, the mode driver with its RC
delay, the load leaf (the three spoiler bars, their 60 um pfet switch, the
trim and its damping resistor) and the bias isolation resistor.
layout/cicada_macro.tcl places the four leaves into cicada_macro and labels
its pins on the boundary, and spice/cicada_macro.spice is its schematic, one
hand-written level over the leaves. spice/cicada_lna.spice keeps only the
coils and the route estimates to the pad and the mixer. The extracted macro
puts about 26 fF more on RFOUT than the core alone, so the trim was cut from
11.25 to 10.75 um (doc/failures.rst section 37). Figures come from the whole
``signoff run -j 6 signoff/cicada.toml`` at commit 23f0e07 on the extracted
macro, which ended SIGNOFF PASS with no error line, and from the runs of the
other configurations at the same commit, each of which ended SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W6
     - Once the mode driver is drawn, a fault planted in its schematic
       changes only an LVS reference.
     - serious
     - The circuit faults patch what is simulated from source, or a leaf's
       schematic and its Magic script together, so that LVS stays clean
       and a testbench must catch them. cg_lo_from_hg feeds the driver's
       INV_LO from hg_n in xschem/mode_driver.sch and layout/mode_driver.tcl.
       driver_outputs_swapped swaps the wake and spoil outputs where the
       macro wires them, in spice/cicada_macro.spice and
       layout/cicada_macro.tcl. source_coil_quality still patches the
       source coil in spice/cicada_lna.spice.
     - The faults check of ``signoff run signoff/cicada.toml``:
       cg_lo_from_hg fails gain_step, driver_outputs_swapped fails
       wu_sequence and source_coil_quality fails rx_nf (3 of 3 caught).
   * - W7
     - signoff/cicada.toml is kind models and runs no DRC, LVS or lef
       check, so the spoiler, its switch, the trim, the isolation resistor
       and the seams between leaves would go unchecked there.
     - serious
     - signoff/cicada_macro.toml (kind analog, with the locked
       cicada_macro.limits.toml) runs DRC, LVS, extraction and the lef
       check on the macro, seams included, and DRC and LVS on the load
       and the isolation resistor alone. signoff/mode_driver.toml does the
       same for the driver. signoff/cicada.toml lists the macro with its
       layout, so every row there runs on the macro extracted whole.
     - drc, lvs, pex and lef of signoff/cicada_macro.toml, with its own row
       macro_gain_hg (18.12 dB at ff_cold, at least 15 dB) and its layout
       fault cg_hi_strap_on_cg_lo, a strap of the assembly drawn onto the
       next port, which fails lvs. signoff/mode_driver.toml with its own
       row cg_edge (3.58 ns at ss_cold, at most 4 ns).
   * - C4
     - The Touchstone views could not be checked where they were first
       planned: the block runs exist only inside a sign-off run, the
       project's reader refused a noise block, and no low-gain noise
       parameters existed.
     - serious
     - The model_noise bench writes a Touchstone two-port with its noise
       block for high gain, low gain and wake-up at its corner (S from 0.1
       to 10 GHz, noise from 2.30 to 2.60 GHz, port 1 the RFIN pin with
       the pad, port 2 RFOUT) and reads each back with scikit-rf. The noise
       rings have a low-gain state. model/macro.py reads the noise block.
       ``make views`` writes the LEF with Magic and gathers it, the
       SystemVerilog blackbox and the twelve views in build/views, and
       fails when the blackbox's pins differ from the LEF's.
     - Own row view_error (0.0000 dB at every corner, at most 0.01 dB),
       tests/test_touchstone.py on tests/cases/twoport_noise.s2p, and
       ``make views`` in .ci/run after the sign-off.

Before and after, on the extracted core alone (commit 6a25a9f, the trim
11.25 um) and on the extracted macro (commit 23f0e07, the trim 10.75 um):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Core extracted
     - Macro extracted
   * - Tank peak at tt
     - 2.458 GHz
     - 2.457 GHz
   * - High-gain gain, ff_cold
     - 17.73 dB
     - 18.12 dB
   * - High-gain NF, ss_hot
     - 2.41 dB
     - 2.39 dB
   * - Wake-up NF, ss_hot
     - 6.35 dB
     - 6.36 dB
   * - Wake-up gain, ss_hot
     - 17.42 dB
     - 17.50 dB
   * - Least mu, high gain
     - 1.418 (ss_cold)
     - 1.384 (ss_cold)
   * - Least mu, wake-up
     - 1.132 (ff_cold)
     - 1.133 (ff_cold)
   * - Receiver NF, ss_hot (model)
     - 3.60 dB
     - 3.53 dB

9. Power-down
=============

The macro gained the EN pin. A switch (MEN, 320 um) in the common source of
MB and MW stops the reference's current, a pass switch joins the mirror's
diode node to the isolation resistor through a MOS-bypassed node, and a clamp
holds M1's gate at vss. The mode driver makes enable and disable from EN, and
its output pfets are high-Vt. The testbench reference is a pfet mirror leg.
The figures come from the whole ``signoff run -j 6 signoff/cicada.toml`` at
commit 207d7f2 on the extracted macro, which ended SIGNOFF PASS with no
error line, from the runs of the other three configurations at the same
commit, each of which ended SIGNOFF PASS, and from ``signoff run -j 5
crossings/cicada_crossings.toml`` at the same commit, which ended SIGNOFF
PASS.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - A switch between the IBIAS pin and the diode node leaves the
       isolation resistor on the pin, which drives M1's gate to the
       reference's compliance in power-down and over-biases M1 with EN
       high.
     - serious
     - No switch stands between the pin and the diode node, so the pin is
       the diode node. The resistor takes its bias from the diode node
       through the pass switch, which carries no DC current, and the gate
       is clamped in power-down.
     - pd bench at every corner: M1's gate at 4.6 uV and M1 at 0.74 nA in
       power-down at tt, row ibias_pin (0.844 V at ss_cold, at most
       1.0 V). Fault bias_switch_wrong_phase (enable and disable swapped
       where the macro wires them) fails pd_current.
   * - D2
     - No series switch can carry 100 uA at the 0.84 V diode node at
       ss_cold, and the driver's off output pfets leak about 1.2 uA at ff,
       1.98 V, 85 C.
     - serious
     - MEN has full gate drive and moves M1's current by at most 0.44 % in
       full bias and 0.73 % in wake-up (doc/failures.rst section 39). The
       driver's output pfets are pfet_01v8_hvt, 24 um for the cascode
       gates, which keeps cg_edge at 3.29 ns at ss_cold. The pass switch
       sees no RF (doc/failures.rst section 41).
     - Rows pd_current (0.028 uA at ss_hot, at most 1 uA) and ibias_pin
       at every corner, pd_current_fast_hot of the crossings (0.31 uA at
       ff, 1.98 V, 85 C, at most 2 uA), cg_edge of
       signoff/mode_driver.toml.
   * - D3
     - The ideal 100 uA reference forces its current through any off
       switch and hides any loss of compliance.
     - serious
     - benches/fixtures.spice drives IBIAS from a pfet_01v8 mirror leg on
       VDD (L 2 um, 160 um), fed by the ideal 100 uA into its diode side.
       Every testbench and model block deck uses it, and the power rows
       count the leg's current.
     - Every row of signoff/cicada.toml. Rerun through the new reference
       alone before any other change, the rows moved by 0.03 dB or less in
       NF and gain and 0.02 mW in power; the mismatch rows moved by up to
       0.3 dB because the two new devices shift the random draws.
   * - D5
     - Magic counts the metal4-over-metal3 overlap across every MIM
       between its plates. Removed from the 10.75 um trim, it moves the
       tank to 2.481 GHz at tt.
     - moderate
     - The trim is 11.05 um. The ac bench takes the overlap out with
       mim_overlap = 1 (doc/failures.rst section 42).
     - tank_centre (2.430 GHz at tt) and the run with the overlap removed
       (2.453 GHz), recorded in doc/tank_overlap.txt.
   * - D6
     - The README gave 0.6 us for the EN turn-on, which extracted runs
       outside the records exceed over mismatch at ss_cold and at fs,
       1.62 V, -20 C.
     - minor
     - The README gives 1 us.
     - Row pd_turn_on, nominal corners only.

10. Mid gain
============

The macro gained the MG pin. Two res_high_po bars (5.73 um by 1.4 um, in
parallel) in series with an 80 um pfet switch join RFOUT to VDD beside the
full-bias spoiler, about 110 ohm at tt against the spoiler's 148 ohm (the
bars and switches alone, schematic sizes, an ngspice operating point run by
hand), and the
mode driver turns the switch on with HG low, MG high and WU low, while it
holds the split cascode as in high gain. The trim is 9.4 um for the switch's
junctions. The figures come from the whole ``signoff run -j 6
signoff/cicada.toml --out /tmp/full2`` at commit b38a90a on the extracted
macro, which ended SIGNOFF PASS with no error line, and from ``signoff run
-j 2 crossings/cicada_crossings.toml --out /tmp/cross2`` at the same commit.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D4
     - A mid state made by the split (cg_hi and cg_lo both high) dumps
       current to VDD, so each cascode group's channel noise divides between
       RFOUT and VDD, and its NF reaches 4.46 dB at ss_hot and 4.61 dB at a
       crossing corner.
     - serious
     - The split is never used for the mid state. The step is taken from the
       load by the switched mid-gain bar, with the split as in high gain,
       so the cascode's noise still circulates inside it. The step is
       5.62 to 5.94 dB, spacing the three gains evenly.
     - Rows step_mg (5.62 to 5.94 dB), mode_step_mg (5.62 to 5.94 dB),
       s11_mg (-14.06 dB at ff_cold), mu_mg (1.573 at ff_cold) and nf_mg
       (2.74 dB at ss_hot, at most 4.5 dB) at every corner, nf_mg of the
       crossings (2.89 dB at ss_hot_low_rc, the worst of the seven). Fault mid_bar_on_in_high_gain (the driver's
       mid-gain gate blind to HG) fails gain_hg.
