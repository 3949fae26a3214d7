=====================================
alpine-hush design review: findings
=====================================

1. Scope
========

The plan of the column readout was reviewed before design work by reviewers
who had only the requirements and the plan. Their findings are kept here with
the failing case, its severity, the fix or the reason for none, and the test
or run that covers it. Findings D1 to D12 come from the first round, R1 to R5
from the check of the revised loop, S1 to S5 from the check of the
gain-scheduled loop, C1 to C5 from a second reading of the plan and the
specification, and T1 to T5 from the review of the plan's second revision
against the first cut. Where a covering run is listed as pending, the row in
signoff/pending names it.

2. First round
==============

The table below lists the first round's findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Feedback divides the FD variance by (1 + K), not (1 + K)^2, so a loop
       gain of 4 caps the reduction at 7.0 dB.
     - Misses both noise rows
     - Gain scheduled by a replica of M1 in the OTA's output load, K_max
       about 20, recycling folded cascode.
     - noise and stability benches; tests/test_loop.py reproduces the plan's
       loop table within 1 dB and 5 degrees.
   * - D2
     - The reference's Eq. (8) as printed overstates the reduction by 2 to
       4.6 dB.
     - Misses model agreement
     - The model keeps the out-of-band term and uses atan(x/(1+K))/(1+K).
     - model bench at every corner (model_agreement); tests/test_reset_noise.py
       checks the RC and flat-gain limits.
   * - D3
     - The offset budget used half the kit's mismatch coefficients.
     - Misses offset sigma
     - Input pair of 100 um2 per device, follower 4/0.5, large recycling
       mirrors in strong inversion.
     - offset bench, 30 samples at each corner and speed; ota_block with
       mismatch.
   * - D4
     - 59 degrees nominal left 4 degrees for corners and extraction.
     - Erodes phase margin
     - Superseded by D1. The model carries the folding and mirror poles.
     - stability bench at every corner.
   * - D5
     - The kit's subthreshold factor is 1.0 to 1.15, so the loop freezes
       earlier than the draft assumed.
     - Misses the 1 us row
     - Budgets use n U_T of 24 to 36 mV.
     - noise bench; model/loop.py corners.
   * - D6
     - ngspice's gmin drains FD by 0.6 mV/us, so a settle figure taken
       against a later level fails.
     - Misses settle
     - Final level is a line fitted over the last 1 us of a 2 us clock hold,
       gmin 1e-15, tolerances for a 0.1 mV band.
     - column bench, which prints droop_mv_per_us.
   * - D7
     - One start of the column line is run.
     - Settle holds for one case
     - A dark row is read just before the measured one; the rise from the
       idle line is slower, not easier, and is not run.
     - column bench.
   * - D8
     - One poly bias sets every current, and its spread broke settling and
       the ramp phase.
     - Misses settle at ss_cold
     - Sink 10.45 uA at tt and 7.1 uA at ss_cold, RSTOFF pulls RST to 0 V
       in the last clock.
     - column bench at ss_cold; colload_block and rampgen_block at every
       corner.
   * - D9
     - SPEED sampled at each row mixes reset speeds within a frame.
     - Image artefact
     - SPEED is latched at frame start only.
     - sequencer bench (rtl/sequencer_tb.sv toggles SPEED within two frames
       and checks SLOW against the speed latched at frame start);
       sequencer_cosim bench (speed_change_ns = 0).
   * - D10
     - The level-shifter crossing was planned at ss, but fs is the weak-NMOS
       corner of the g5v0d10v5 devices.
     - Stuck control line
     - 4 um pull-downs, run at fs and sf, -40 C, 1.62 V in, 3.6 V out.
     - levelshift_block by hand at the crossings (3.3 to 3.8 ns).
   * - D11
     - A fault aimed at offset reruns 180 transients; default reltol allows
       1.4 mV.
     - CI time, solver noise
     - Faults aim at short benches (stability, start-up, the sequencer
       bench); the column deck sets reltol 1e-4, checked against 1e-5.
     - CI log times in the README.
   * - D12
     - A hard-on switch can make .noise read low or nan.
     - Silently wrong estimate
     - The estimator checks every device's contribution and stops naming the
       device.
     - tests/test_tracking.py; noise bench.

3. Revised loop
===============

The table below lists the findings on the loop with a compensation capacitor.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An integrating loop leaves the stationary variance at kT/C.
     - Misses both noise rows
     - Capacitor removed, gain scheduled instead.
     - tests/test_tracking.py (pure integrator gives kT/C); noise bench.
   * - R2
     - A loop can have three crossings, and the lowest has 5 to 9 degrees.
     - Misses phase margin
     - Every crossing at or above 25 kHz is read at each operating point.
     - stability bench; a three-crossing case in tests/test_tracking.py.
   * - R3
     - tau = S(0)/(4 s2) reads tau decades short with a high loop gain.
     - CI passes a failing circuit
     - tau from the slowest significant closed-loop pole of FD's
       transimpedance (vector fitting).
     - Resonant two-pole known answer in tests/test_tracking.py.
   * - R4
     - The ramp couples 69 pA (6 us) and 0.41 nA (1 us) through M1's overlap
       into FD.
     - Overstates the reduction by 2 to 4 dB
     - Each operating point draws M1's current from FD (see C3).
     - noise bench prints the coupling current.
   * - R5
     - The capacitor's stored charge lengthened the hard reset.
     - Erodes margin
     - Removed with the capacitor.
     - column bench prints vref_distance_mv.

4. Gain-scheduled loop
======================

The table below lists the findings on the gain-scheduled loop.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A same-size replica with a gate offset cannot give the ratio.
     - Phase margin below zero
     - 8000 fingers of M1's own size, no offset, drawn as one instance with
       the kit's mult so that its mismatch scales with its area.
     - ota_block prints the replica-to-M1 conductance ratio against RST at
       every corner (8000 at each level and corner).
   * - S2
     - A DC reference at the replica's return node breaks the 1 us offset.
     - Misses offset at 1 us
     - The replica returns to node B, held by 30 pF.
     - offset bench at both speeds; column bench's vref_distance_mv.
   * - S3
     - The recycling mirror's pole-zero pair was not in the model.
     - Misses phase margin at ff_hot
     - model/loop.py carries the pair; alpha near 15.
     - model/loop.py; stability bench.
   * - S4
     - The 1 us row is short by structure.
     - Misses the 1 us row
     - None found within 240 uW; the row stays pending with its best figure.
       The 1 us edge's top now falls at 1.5 times its window slope, because
       the replica's charge release on a faster top moved the reset level.
     - noise bench; attempts in doc/failures.rst.
   * - S5
     - M1's mismatch spreads the phase margin across pixels.
     - Erodes margin
     - alpha near 15; the spread is printed. In the CI run of 2026-12-21 the
       margin at -2 sigma is 53.3 degrees at tt and 50.7 at ff_hot, below the
       55 degrees that the specification sets at M1's nominal threshold
       (datasheet Section 5.1); this finding stays open.
     - stability bench prints the margin with M1 at -1, -2 and +2 sigma.

5. Second reading of the plan
=============================

These cases were found by reading, without simulation. Each was checked with
the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Nothing in a cascoded folded cascode sets K_max of 20; a gain of 100
       leaves about 24 degrees.
     - Phase margin, noise
     - A res_high_po resistor (0.35/90) from OUT to the output mirror's input
       node X, which sits at OUT's level and near 1/gm, sets the DC gain:
       16.4 at tt, 16.4 at ss_cold and 16.5 at ff_hot with each corner's
       bias. It draws no DC current at balance and is not tied to B.
     - ota_block prints dc_gain at every corner; stability bench.
   * - C2
     - A recycling folded cascode gives about 660 uS at 40 uA, not 1 mS.
     - Noise budget
     - Budgets redone on model/loop.py at the measured gm. The kit's
       thick-oxide NMOS reaches a gm/Id of about 20 here, so the OTA gives
       321 uS at 39.8 uA. The noise rows stay pending (doc/failures.rst,
       section 4).
     - ota_block prints gm_low_us and gm_eff_us; model/loop.py.
   * - C3
     - Drawing Cov x slope from FD after M1 turns off keeps FD from freezing.
     - Estimate reads about 3 dB for a perfect loop
     - M1's current at each step is taken from the ramp transient as
       C_FD dFD/dt - C_ov dRST/dt, which vanishes as M1 turns off.
     - tests/test_tracking.py (coupled ramp with a known frozen variance);
       noise bench.
   * - C4
     - The noise rows can pass at ss_cold with edges slower than 6 us and
       1 us.
     - Noise rows judged on the wrong edge
     - The noise bench measures each edge with RSTOFF held low and fails if
       it is longer than 6 us or 1 us; the ramp generator is compensated.
     - noise bench (edge_6us_us, edge_1us_us); rampgen_block.
   * - C5
     - The sequencer cannot run a frame: no exposure, row count or row
       advance interface.
     - Function
     - Inputs frame_start, expose_end, row_start and outputs row_done, busy;
       SPEED latched at frame start only.
     - sequencer_cosim runs two frames of two rows; the sequencer bench
       checks the row timing against a reference model over three frames.

6. Second revision of the plan
==============================

These cases were found by reading the second revision of the plan (gated OTA,
a window placed by M1's resistance, measured budgets) against the first cut's
netlists and results.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A 0.3 V window cannot hold the freeze band (9.2 n U_T) and the
       19.3 mV sigma between M1 and its sensing fingers; at 6 us and ff_hot
       the freeze lands 1.1 sigma before the fast bottom.
     - Misses the 6 us row for about one pixel in seven at ff_hot
     - Each speed's window placed from B by six M1-sized sensing fingers
       with a trip current of its own. Built in the second cut, withdrawn
       (doc/failures.rst 1.31), and kept in the third cut, which is in the
       column (1.32 to 1.39).
     - noise and stability benches print their figures with M1 shifted by
       -2 and +2 sigma against RAMP, at every corner.
   * - T2
     - The 1 us edge budget does not close from VDD: the top takes 0.21 to
       0.35 us and the replica keeps releasing charge into the window.
     - Misses the 1 us edge time or window slope
     - A clamp above B alone locked the column up at power-up
       (doc/failures.rst 1.31). The third cut resets in two phases: RST at
       VDD first, then lowered to the window's top plus about 0.1 V
       (B + 0.9 to 1.15 V, never below a floor of 1.7 to 2.1 V set from
       VDD), so the replica's charge leaves inside the reset and the top
       segment is short (1.33, 1.38). This is lower than the plan's
       B + 1.6 V.
     - rampgen_block prints the edge times at every corner; the noise bench
       fails on an edge longer than 6 us or 1 us.
   * - T3
     - OTAEN rising while SHS tracks kicks the column line by 10 to 20 mV.
     - Misses settle at ss_cold
     - Only the tail is switched, the bias reference keeps running, and
       OTAEN rises in the break after SHS opens.
     - column bench, whose settle figure and SHS sample include the enable.
   * - T4
     - B starts at 0 V after power-up and leaks back after a long idle, so
       the first delivered row freezes FD at least 0.2 V low.
     - Bad first row; benches that start from an operating point measure it
     - The sequencer runs a priming row (3 us hard reset, no samples) after
       RESET_N and at every frame start; benches start from a preceding row.
     - sequencer bench (priming row of 150 clocks or more after RESET_N and
       at every frame start); sequencer_cosim bench; offset bench runs two
       rows and reads the second.
   * - T5
     - Thousands of replica fingers extracted as separate devices multiply
       the loop-core benches' run time about a hundred times.
     - CI time
     - Equal fingers are merged into one device with m and mult in the
       netlist the benches simulate, checked against the schematic.
     - loop core's analog configuration (LVS of the merged netlist); CI
       time printed in the README.
