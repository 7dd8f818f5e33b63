=====================================
cicada-rx design review
=====================================

1. Findings
===========

The plan was reviewed before any design work by reviewers who had no part in
it and who worked only from the requirements and the plan. A second reading of
the plan added case S1. Each finding below is a case that fails on the plan as
first written, with the change made and the run that now covers it. Figures
come from the schematic runs of ``signoff run signoff/cicada.toml`` unless
stated otherwise.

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
       the pad. The core carries a 30 fF estimated load at RFIN on top of the
       150 fF pad in the board fixture.
     - Rows s11_hg and s11_lg at every corner. The noise testbench prints NF
       at 35 ohm, 70 ohm and 50 +/- j25 ohm beside NF at 50 ohm, and every one
       of them lies above the 50 ohm figure at every corner.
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
     - About 150 pF of nfet_01v8 gate capacitance behind a 2.2 ohm poly
       damping resistor, in parallel with 20 pF of MIM, inside the core.
       The supply impedance is 2.8 ohm or less from 1 to 4 GHz at every
       corner.
     - The sparam testbench prints zvdd_max_ohm from 1 to 4 GHz beside mu.
       Rows gain_step, mode_step, mu_hg and mu_lg at every corner.
   * - R4
     - A fault planted in the core schematic moves nothing once the core has
       a layout, because every testbench then simulates the extracted core.
     - serious
     - Circuit faults go into the mode driver and the top-level SPICE, which
       are simulated from source. The 2:2 steering split becomes a layout
       fault caught by LVS.
     - Fault cg_lo_from_hg fails row gain_step. The model fault and the
       layout fault are on the pending list until the model and the layout
       exist.
   * - R5
     - A 1:35 mirror over-biases M1 by 20 to 25 % because of DIBL at the
       different drain voltages, so supply power approaches 8 mW.
     - serious
     - The mirror ratio is taken from the typical operating point and not
       from the width ratio alone. At 1:35 by width (MB 4 fingers, M1 140
       fingers of 2 um) the tran testbench gives 3.41 mA at tt, so the excess
       predicted by hand is not seen in the kit's models.
     - Row power at tt. The tran testbench prints i_m1_ma beside power_mw.
   * - S1
     - If the testbench tunes the gate coil in every run, S11 can pass at
       each corner with a different board and no single coil that serves.
     - serious
     - One gate coil value (9.0 nH, chosen at tt) is set once in
       benches/fixtures.spice and used unchanged by every testbench, corner,
       mode and mismatch sample. It is retuned once after extraction.
     - Every row that uses the board fixture.
   * - m1
     - Gate resistance is not simulated because the kit sets rgatemod = 0.
     - minor
     - Fingers of 2 um contacted at both ends are planned for the layout,
       and the estimate is to be carried by the model as a stated NF term.
     - Pending with the model and the layout.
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
     - The model will use the RFIN pin with the pad as its one plane. The
       sparam ports serve mu only.
     - Pending with the model.

2. Blocks with no loop
======================

No block of the macro has a feedback loop or is self-biased. The bias is a
mirror from the reference current and the mode driver is static CMOS, so the
only stability question is the RF one, answered by mu from 0.1 to 10 GHz in
both modes.
