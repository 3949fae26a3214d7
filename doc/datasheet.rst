=====================================================
alpine-hush column readout with feedback reset
=====================================================

1. Description
==============

alpine-hush reads one column of five-transistor global-shutter pixels for
high-speed security cameras. It is built on SKY130 at 3.3 V with g5v0d10v5
devices and a native nfet_03v3_nvt pixel source follower. Each selected row is
read by double sampling: the signal level is sampled first, the row's floating
diffusion (FD) is then reset, and the reset level is sampled last.

FD is reset by column-level feedback reset. During the reset an OTA compares
the column line with VREF and drives the reset drain VRD through transmission
gate K1, while the reset gate RST falls slowly. The loop holds FD at the level
that puts the column line at VREF and suppresses the reset transistor's noise
within the loop bandwidth, so the noise frozen on FD when the reset transistor
turns off lies below kT/C. The OTA's gain is scheduled by the ramp itself: a
replica of the pixel's reset transistor, 6000 fingers of its own size, loads
the OTA's output and returns to a held node B that keeps the last reset level.
The gain is low while FD's pole is fast and rises as RST falls, which keeps the
loop stable along the whole edge. The ramp generator falls fast to a window
placed from B by six sensing fingers of the reset transistor's size, slowly
through the window where the loop freezes, and fast to 0 V. The pin SPEED
selects a 1 us or a 6 us falling edge. K2 returns VRD to VDD for readout.

1.1 Block diagram
-----------------

The loop core (dashed) is drawn in layout and signed off on its own. The ramp
generator, the sample-holds and the level shifters are hand-written
schematics, and the sequencer is synthesisable SystemVerilog.

.. code-block:: text

    clk reset_n frame_start expose_end row_start speed
      |
    +-v----------+  1.8 V  +----------------+  3.3 V   PR TCK SEL (row lines)
    | sequencer  |-------->| levelshift x11 |------->  K1 K2 SHS SHR OTAEN
    +------------+         +----------------+          RSTC RSTOFF SLOW
                                                             |
                                                       +-----v-----+
                                         B, IBRAMP --->|  rampgen  |---> RAMP to
                                                       +-----+-----+     the row drivers
                                                             | RAMP
    +- loop core (drawn) - - - - - - - - - - - - - - - - - - -v- - - - +
    :  pixel5t: M1 from VRD to FD, gate RST; follower onto COL          :
    :  VRD <--K1-- ota OUT          ota INP <-- VREF, INN <-- COL       :
    :  VRD <--K2-- VDD              ota RAMP (replica to B) <-- RAMP    :
    :  COL --> colload (10 uA sink, bias to every block)                :
    +- - - - - - - - - - - - - - - - - - - - - - - - - - - - - - - - - -+
          COL --> samplehold (SHS) --> OUTSIG
          COL --> samplehold (SHR) --> OUTRST

The blocks are listed below with their files.

.. list-table::
   :header-rows: 1
   :widths: 14 22 64

   * - Block
     - File
     - Function
   * - pixel5t
     - design/pixel5t.spice
     - M1 reset, M2 transfer, M3 native follower (4/0.5 um), M4 select, M5
       global reset; FD of 5.3 fF at tt at the reset level (extracted)
   * - ota
     - design/ota.spice
     - recycling folded cascode, NMOS input quad in common centroid, gain
       limited to about 10 by a poly resistor, replica of M1 (6000 fingers)
       to the held node B on 30 pF, enabled by OTAEN
   * - tgate
     - design/tgate.spice
     - K1, K2 and the sample switches
   * - colload
     - design/colload.spice
     - cascoded 10 uA column sink and the beta-multiplier bias with start-up
   * - rampgen
     - design/rampgen.spice
     - current-starved reset-gate driver, two-phase hard reset, window placed
       from B, one trip current for each speed, strong pull-down on RSTOFF
   * - samplehold
     - design/samplehold.spice
     - sample switch, MIM hold capacitor and PMOS follower (two instances)
   * - levelshift
     - design/levelshift.spice
     - cross-coupled 1.8 V to 3.3 V shifter, eleven instances
   * - sequencer
     - rtl/sequencer.sv
     - frame and row timing at 50 MHz, 1.8 V standard cells

2. Pins
=======

The analog level (design/column.spice, subcircuit column) has the pins below.
Logic inputs ending in L come from the sequencer at 1.8 V.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Pin
     - Type
     - Function
   * - VDDCORE, VDDRAMP, VDDSH, VDDLS
     - supply
     - 3.3 V for the loop core, the ramp generator, the sample-holds and the
       shifters' output side; separate so that each block's current can be
       read
   * - VDDL
     - supply
     - 1.8 V logic supply of the shifters' input side
   * - VSS
     - ground
     -
   * - VREF
     - input
     - column-line reset target, 1.4 V
   * - COL
     - analog
     - column line, 2 pF for the rest of the column
   * - VRD
     - analog
     - reset-drain line, 2 pF for the rest of the column
   * - RST, RAMP
     - analog
     - the drawn pixel's reset gate, and the ramp generator's output to the
       row drivers, 2 pF for the rest of the row
   * - PD
     - analog
     - the drawn pixel's photodiode node (bench model)
   * - PR, TCK, SEL, SELB
     - output
     - 3.3 V row and global lines for the row drivers
   * - OUTSIG, OUTRST
     - output
     - signal and reset samples, each into 0.5 pF of the next stage
   * - PRL to OTAENL
     - input
     - the sequencer's eleven 1.8 V outputs

The sequencer (rtl/sequencer.sv) has the ports below. Every output is a
register, reset low by RESET_N.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Type
     - Function
   * - clk
     - input
     - 50 MHz clock
   * - reset_n
     - input
     - asynchronous reset, active low; a priming row follows its release
   * - frame_start
     - input
     - starts a frame (priming row, PR, exposure) and latches SPEED
   * - expose_end
     - input
     - ends the exposure with the global TCK pulse
   * - row_start
     - input
     - reads one row once the frame is in its read state
   * - speed
     - input
     - 1 selects the 6 us edge, 0 the 1 us edge; latched at frame_start
   * - pr, tck, sel, rstc, rstoff, k1, k2, shs, shr, slow, otaen
     - output
     - control lines, through the level shifters
   * - row_done
     - output
     - one-clock pulse at the end of a read row
   * - busy
     - output
     - high while a row, read or priming, is running

3. Timing
=========

3.1 Row timing
--------------

Each read row runs the phases below at the 50 MHz clock (20 ns). SEL is high
for the whole row. The two breaks keep K1 and K2 apart, and SHS and SHR never
track during the hard reset or the ramp.

.. list-table::
   :header-rows: 1
   :widths: 18 46 12 12 12

   * - Phase
     - Signals
     - Clocks
     - 1 us mode
     - 6 us mode
   * - Signal read
     - K2 on, SHS tracks for 49 clocks and opens for the last
     - 50
     - 1.00 us
     - 1.00 us
   * - Break
     - K2 off, then K1 on; OTAEN rises with K2 off
     - 2
     - 40 ns
     - 40 ns
   * - Hard reset
     - RSTC high, RST at VDD, then lowered to the window's top
     - 50
     - 1.00 us
     - 1.00 us
   * - Ramp
     - RST falls at the selected slope, loop active; RSTOFF in the last
       clock pulls RST to 0 V
     - 60 or 350
     - 1.20 us
     - 7.00 us
   * - Break
     - K1 off with OTAEN, then K2 on
     - 2
     - 40 ns
     - 40 ns
   * - Reset read
     - SHR tracks for 74 clocks and opens for the last
     - 75
     - 1.50 us
     - 1.50 us
   * - Row
     -
     - 239 or 529
     - 4.78 us
     - 10.58 us

3.2 Frame and priming row
-------------------------

A frame starts at frame_start, which latches SPEED for all its rows. The
sequencer first runs a priming row, a hard reset of 3 us (150 clocks) with K1
on and no samples followed by a ramp at the latched speed, so that B is
charged to the reset level before the first delivered row. A priming row also
runs after RESET_N is released. PR then empties every photodiode for 0.5 us
(25 clocks), the exposure lasts until expose_end, and TCK moves the charge onto
every FD for 1 us (50 clocks). Rows are then read one at a time on row_start,
and each ends with a row_done pulse. The first frame after power-up is
discarded, because FD holds no reset level from a previous frame.

3.3 Reset edge
--------------

The table below gives the RST edge, from the top of the edge to 0 V with
RSTOFF held low, measured on the extracted loop core with the ramp generator
by the noise bench (CI run named in Section 5). The noise bench starts each
edge from an operating point, with B and the window references settled, at
RST's level at the end of the hard reset. In whole-column runs outside CI,
where each edge follows the row before and B and the window references carry
over from row to row, the 1 us edge at ss_cold is longer than 1 us. No bench
of the project measures the edge in the whole column. The 1 us mode's ramp
phase (1.20 us, Section 3.1) still ends after the longer edge.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - 6 us edge (limit 6 us)
     - 4.70 us
     - 5.02 us
     - 4.31 us
   * - 1 us edge (limit 1 us)
     - 0.867 us
     - 0.930 us
     - 0.777 us
   * - RST at the top of the edge, 6 us / 1 us
     - 2.23 / 2.30 V
     - 2.59 / 2.63 V
     - 1.92 / 1.99 V

.. figure:: plots/reset_edge.png

   RST, VRD, FD and the column line during the second of two rows at both
   speeds, tt, extracted loop core (offset bench without mismatch, made by
   doc/plots/reset_edge.py from build/plots/offset). The freeze is marked
   where FD first stands 50 mV from VRD.

4. Operating conditions
=======================

The IP is specified and simulated over the conditions below. The three
sign-off corners are tt (tt, 3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, high
resistors and capacitors) and ff_hot (ff, 3.6 V, 85 C, low resistors and
capacitors).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - VDD (VDDCORE, VDDRAMP, VDDSH, VDDLS)
     - 3.0
     - 3.3
     - 3.6
     - V
   * - VDDL
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - VREF
     -
     - 1.4
     -
     - V
   * - Clock
     -
     - 50
     -
     - MHz
   * - Column line and VRD line, rest of the column
     -
     - 2
     -
     - pF
   * - RST line, rest of the row
     -
     - 2
     -
     - pF

5. Results
==========

The table below lists every locked row of the specification with its limit
and its figure at each corner. Unless a row says otherwise, the figures come
from the CI run (`.ci/run` on a clean clone, 2026-12-21, 21.6 minutes, commit 6df536b), which simulates the
loop core's extraction with equal fingers merged and every other block as
its schematic. The schematic lines come from single-bench runs on the same
tree with the loop core as its schematic (`signoff sim ... --schematic`,
2026-12-21). Noise figures are estimates from .noise at operating points
along the ramp, integrated by model/tracking.py with M1's noise floored at
4kT g_ds.

.. list-table::
   :header-rows: 1
   :widths: 24 14 12 12 12 12 14

   * - Row
     - Limit
     - Netlist
     - tt
     - ss_cold
     - ff_hot
     - Status
   * - noise_reduction_6us (estimate)
     - 9 dB or more
     - extracted
     - 7.47 dB
     - 5.18 dB
     - 7.91 dB
     - missed, pending
   * -
     -
     - schematic
     - 7.05 dB
     - 4.79 dB
     - 7.48 dB
     -
   * - noise_reduction_1us (estimate)
     - 4 dB or more
     - extracted
     - 5.56 dB
     - 3.33 dB
     - 5.34 dB
     - missed at ss_cold, pending
   * -
     -
     - schematic
     - 5.07 dB
     - 1.89 dB
     - 4.83 dB
     -
   * - noise_reduction_6us_stretch (estimate)
     - 15 dB or more, tt
     - extracted
     - 7.47 dB
     -
     -
     - stretch, missed
   * - offset_sigma, 1 us / 6 us
     - 2 mV or less
     - extracted
     - 4.37 / 1.21 mV
     - 8.78 / 8.25 mV
     - 2.65 / 1.08 mV
     - missed, pending
   * -
     -
     - schematic
     - not made
     - not made
     - not made
     -
   * - offset_sigma_stretch, 1 us / 6 us
     - 1 mV or less, tt
     - extracted
     - 4.37 / 1.21 mV
     -
     -
     - stretch, missed
   * - phase_margin
     - 55 degrees or more
     - extracted
     - 67.10
     - 92.20
     - 62.43
     - met
   * -
     -
     - schematic
     - 68.15
     - 94.43
     - 62.93
     -
   * - phase_margin_drawn (loop core's own sign-off)
     - 55 degrees or more
     - extracted
     - 67.1
     - 92.2
     - 62.43
     - met
   * - bias_startup, 1 us / 1 ms supply ramp
     - 10 us or less
     - schematic
     - 0.25 / -40.8 us
     - 0.27 / -23.7 us
     - 0.23 / -48.0 us
     - met
   * - column_function_tt, both speeds and steps
     - 1000 ns or less, tt
     - extracted
     - 268 to 333 ns
     -
     -
     - met
   * - settle, both speeds and steps
     - 1000 ns or less
     - extracted
     - 268 to 333 ns
     - 319 to 456 ns
     - 251 to 263 ns
     - met
   * - power, 1 us / 6 us
     - 240 uW or less, tt
     - extracted
     - 154.0 / 177.1 uW
     -
     -
     - met
   * - model_agreement, worse edge
     - 1.5 dB or less
     - extracted
     - 0.82 dB
     - 0.37 dB
     - 1.24 dB
     - met
   * - sequencer_bench (failures)
     - 0
     - RTL
     - 0
     -
     -
     - met
   * - sequencer_reset (unknown outputs)
     - 0
     - RTL
     - 0
     -
     -
     - met
   * - sequencer_setup_slack, worse corner
     - 0 ns or more
     - routed
     - 12.696 ns
     -
     -
     - met
   * - sequencer_hold_slack, worse corner
     - 0 ns or more
     - routed
     - 0.175 ns
     -
     -
     - met
   * - sequencer_route (violations)
     - 0
     - routed
     - 0
     -
     -
     - met

A negative start-up delay means that the bias is final before the supply
reaches 90 %. Each column run makes its FD step within 5 % of 100 mV or
600 mV and reads the settling band as 0.1 % of that step times the follower
gain of the same run. The measured row starts as the row before it ends, so
the column line starts near its final level. The first row of a frame, where
the column line starts near 0 V, and a row started later than the end of the
row before settle more slowly than these figures. The model's and the
estimate's reductions behind the model_agreement row are in Section 9.3. The
sequencer's rows are judged once, because logic simulation has no corner and
the flow reports the worse of its own slow and fast corners (Section 10).

5.1 Margins with M1's mismatch
------------------------------

The noise and stability benches also print their figures with M1's threshold
shifted against the replica and the sensing fingers, and the noise bench
prints the estimate on the kit's own M1 noise without the 4kT g_ds floor. The
table below gives those figures from the same CI run (extracted loop core).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Phase margin, M1 nominal (degrees)
     - 67.10
     - 92.20
     - 62.43
   * - Phase margin, M1 at -1 sigma
     - 61.11
     - 90.71
     - 57.20
   * - Phase margin, M1 at -2 sigma
     - 53.30
     - 85.49
     - 50.72
   * - Phase margin, M1 at +2 sigma
     - 63.78
     - 79.48
     - 61.59
   * - Unity-gain crossing, M1 nominal (MHz)
     - 0.632
     - 0.246
     - 0.837
   * - Reduction at 6 us, M1 at -2 / +2 sigma (estimate)
     - 7.45 / 7.37 dB
     - 5.20 / 4.00 dB
     - 7.93 / 7.91 dB
   * - Reduction at 1 us, M1 at -2 / +2 sigma (estimate)
     - 6.00 / 4.06 dB
     - 4.47 / 1.28 dB
     - 6.19 / 3.94 dB
   * - Reduction at 6 / 1 us on the kit's M1 noise, no floor (estimate)
     - 10.58 / 6.71 dB
     - 8.21 / 5.60 dB
     - 10.60 / 6.30 dB

The specification's phase margin row is judged at M1's nominal threshold. At
-2 sigma, a threshold shifted down and so a loop gain raised against RAMP,
the margin falls below 55 degrees at tt and ff_hot (53.3 and 50.7 degrees);
it stays above 50 degrees at every corner in this run. At +2 sigma, a
threshold shifted up, the 1 us reduction falls by 1.4 to 2.0 dB from its
nominal figure, and at ss_cold it falls to 1.28 dB.

.. figure:: plots/loop_margin.png

   Unity-gain crossing and phase margin of the reset loop against RST at
   tt, extracted loop core (stability bench, made by doc/plots/loop_margin.py
   from build/plots/stability).

.. figure:: plots/column_settle.png

   Column line after SEL for the 100 mV and 600 mV FD steps, 1 us mode, tt,
   extracted loop core with every other block as its schematic (column
   bench, made by doc/plots/column_settle.py from build/plots/column).

6. Reset level offset
=====================

The reset level is read on the column line 1.4 us after K2 returns VRD to
VDD, in the second of two rows at the same speed, and its offset is taken
against VREF. The table below gives the offset over 30 fixed-seed mismatch
samples on the extracted loop core at each corner (offset bench, CI run named
in Section 5, table made by doc/offset_stats.py from its run folders). The
sigma is the specification's row (2 mV or less), and the mean is the
systematic part, which correlated double sampling removes with the rest of the
column's offset. B is the held reset level that the replica returns to.

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 14 16 16 12

   * - Corner
     - Edge
     - Mean (mV)
     - Sigma (mV)
     - Min (mV)
     - Max (mV)
     - B (V)
   * - tt
     - 1 us
     - -53.64
     - 4.37
     - -66.77
     - -48.48
     - 1.258
   * - tt
     - 6 us
     - -38.44
     - 1.21
     - -41.40
     - -36.11
     - 1.275
   * - ss_cold
     - 1 us
     - -41.42
     - 8.78
     - -70.81
     - -31.68
     - 1.397
   * - ss_cold
     - 6 us
     - -20.06
     - 8.25
     - -42.41
     - -5.30
     - 1.421
   * - ff_hot
     - 1 us
     - -60.80
     - 2.65
     - -66.62
     - -57.18
     - 1.133
   * - ff_hot
     - 6 us
     - -48.55
     - 1.08
     - -50.05
     - -45.58
     - 1.150

The sigma meets its row only at 6 us at tt and ff_hot. At 1 us the loop has
not fully recovered from the replica's charge when it freezes, so the bias
currents that set the recovery spread the level. At ss_cold, where the loop is
slowest, two samples sit 25 to 30 mV from the rest, and 14 of the 60 runs
start from ngspice's transient operating point (doc/failures.rst 2.14 and
5.3). The model's estimate of
the mean offset and its spread is in Section 9.

7. Power
========

The column bench reads each block's supply current through its own 0 V
source and averages it over the measured row. The table below gives the power
by block from the runs with the 600 mV step (the 100 mV runs differ by 0.1 uW
or less), on the extracted loop core, in the CI run named in Section 5. Only
the tt column is a specification row (240 uW or less).

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Block (uW)
     - tt 1 us
     - tt 6 us
     - ss_cold 1 us
     - ss_cold 6 us
     - ff_hot 1 us
     - ff_hot 6 us
   * - Loop core (pixel, OTA, K1, K2, column load)
     - 102.9
     - 141.5
     - 63.0
     - 89.3
     - 158.4
     - 215.7
   * - Ramp generator
     - 26.5
     - 14.7
     - 18.8
     - 10.4
     - 35.3
     - 19.6
   * - Sample-holds (two)
     - 18.0
     - 18.0
     - 10.8
     - 10.8
     - 27.8
     - 27.8
   * - Level shifters (eleven)
     - 6.3
     - 2.8
     - 4.9
     - 2.2
     - 8.0
     - 3.7
   * - 1.8 V logic pins
     - 0.07
     - 0.03
     - 0.05
     - 0.02
     - 0.09
     - 0.04
   * - Column
     - 153.9
     - 177.1
     - 97.6
     - 112.7
     - 229.6
     - 266.8

The 6 us mode draws more than the 1 us mode, because the OTA is enabled from
the break after SHS opens to the end of the ramp phase, which is 76 % of the
6 us row against 47 % of the 1 us row. The ramp generator draws less in the
6 us mode, because its pull-down current is lower. The sequencer's own power
is not simulated.

8. Area
=======

Only the loop core is drawn. Its area comes from the layout (layout/loopcore.py,
365.5 x 129.0 um, loop core sign-off in the CI run named in Section 5), and
the sequencer's from the standard-cell flow (Section 10). For every block the
table below also gives its device area, the sum of transistor gate areas,
poly resistor bodies and MIM capacitor plates from the schematic, made by
`python3 doc/device_area.py BLOCK ...`. Device area is a lower bound on a
drawn block, because it leaves out diffusion, contacts, wells, spacing and
wiring. The loop core's layout is 2.5 times its device area.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Block
     - Transistors (um2)
     - Resistors (um2)
     - Capacitors (um2)
     - Drawn area (um2)
   * - Loop core
     - 4,404
     - 97
     - 14,425
     - 47,148 (layout)
   * - of which OTA with replica and hold capacitor
     - 3,920
     - 18
     - 14,400
     -
   * - of which column load and bias
     - 433
     - 79
     - 25
     -
   * - Ramp generator
     - 979
     - 255
     - 386
     - not drawn
   * - Sample-hold (each of two)
     - 52
     - 0
     - 256
     - not drawn
   * - Level shifter (each of eleven)
     - 24
     - 0
     - 0
     - not drawn
   * - Column (all of the above)
     - 5,756
     - 352
     - 15,323
     - not drawn
   * - Sequencer
     - standard cells
     -
     -
     - 2,714 um2 (cell area)

.. figure:: ../layout/loopcore.png

   The drawn loop core, 365.5 x 129.0 um, made by layout/loopcore.py --png.

The hold capacitor B (16 plates of 30 x 30 um) sets most of the core's area.
It is stacked over the replica's 6000 fingers, and the device rows and
channels around them take the rest. A column pitch of a few um needs a
smaller gain schedule shared between columns, which is outside this IP.

9. Reset-noise model
====================

The model (model/reset_noise.py) gives the reset noise from a handful of
loop parameters, each taken from a block simulation of the same netlist at
the same corner by the model bench (benches/model.py). Its noise term is the
feedback-reset expression of Li et al. ("Reset noise reduction through
column-level feedback reset in CMOS image sensors", Section 2.2), with the
in-band term corrected for a loop that moves FD's pole out by 1 + K as well
as dividing its level:

.. code-block:: text

    v^2 / (kT / C_FD) = (2 / pi) [ atan(x / (1 + K)) / (1 + K) + pi / 2 - atan(x) ],   x = R C_FD w0

It tends to 1 for a slow loop (x to 0, a hard reset) and to 1 / (1 + K) for a
flat loop gain (x to infinity). R is the reset transistor M1's channel
resistance, K the loop gain seen from FD at FD's closed-loop pole and w0 the
frequency where that gain has fallen by 3 dB.

9.1 Freeze point and tracking
-----------------------------

M1's resistance grows along the edge as exp(-dV / n U_T), so FD's closed-loop
time constant R C_FD / (1 + K) grows at the freeze bandwidth slope / (n U_T),
where the slope is RST's in the window and n comes from M1's R(V). The
variance relaxes at twice the closed-loop bandwidth, and the frozen variance
is its stationary value weighted along the edge. For a time constant that
grows exponentially that weight is centred where the closed-loop bandwidth
is the freeze bandwidth over 2 exp(gamma) (gamma is Euler's constant), which
gives the freeze point. Because M1 carries the loop's recovery current in
the 1 us window, R rises more slowly than n U_T alone would give, so the
model carries the expression's variance along the whole edge with the same
tracking as the estimator (model/tracking.py) and prints the freeze-point
figure beside it. The other devices' noise at FD (OTA, follower, select
device, K1) is added from one closed-loop .noise at the freeze.

9.2 Block simulations
---------------------

The model bench simulates the loop core with the ramp generator through
$SIGNOFF_NETLIST: the ramp transient (RST against time and M1's current along
the edge), .op and .ac of the loop core at 20 mV steps of RST with a 1 A AC
current drawn out of FD (K(jw) = -VRD / FD and FD's capacitance from FD's
admittance), M1's g_ds at each step (R(V) and n), C_FD and the RST coupling
with M1 off (the noise bench's own measurement), and a .noise at the freeze.
The table below gives the parameters at the freeze that result, on the
extracted loop core (make model-sweep, 2026-12-21, runs in build/model).

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 10 10

   * - Parameter at the freeze
     - tt 6 us
     - tt 1 us
     - ss_cold 6 us
     - ss_cold 1 us
     - ff_hot 6 us
     - ff_hot 1 us
   * - RST level (V)
     - 1.874
     - 1.940
     - 2.346
     - 2.441
     - 1.495
     - 1.540
   * - RST slope in the window (V/us)
     - 0.063
     - 0.405
     - 0.040
     - 0.220
     - 0.093
     - 0.603
   * - n from M1's R(V)
     - 2.03
     - 4.98
     - 2.01
     - 1.71
     - 1.82
     - 7.78
   * - K at FD's closed-loop pole
     - 8.56
     - 7.98
     - 3.78
     - 2.46
     - 9.29
     - 8.95
   * - DC loop gain
     - 8.88
     - 8.91
     - 4.03
     - 4.05
     - 9.69
     - 9.69
   * - w0 (MHz)
     - 0.96
     - 1.00
     - 0.89
     - 1.26
     - 1.08
     - 1.10
   * - Closed-loop bandwidth (kHz)
     - 53.7
     - 144
     - 43.9
     - 286
     - 73.8
     - 132
   * - M1's resistance R (GOhm)
     - 5.70
     - 1.97
     - 3.25
     - 0.35
     - 4.62
     - 2.51
   * - C_FD in the loop (fF)
     - 4.97
     - 5.03
     - 5.33
     - 5.46
     - 4.81
     - 4.80
   * - M1's noise at FD (mV rms)
     - 0.295
     - 0.303
     - 0.355
     - 0.414
     - 0.316
     - 0.322
   * - Other devices' noise at FD (mV rms)
     - 0.199
     - 0.202
     - 0.192
     - 0.194
     - 0.213
     - 0.217

The hard-reset reference is kT / C_FD with C_FD read with M1 off and FD held
at the loop's level (5.34, 5.59 and 5.00 fF at tt, ss_cold and ff_hot). The
loop gain at the freeze at ss_cold (2.5 to 3.8, DC 4.0) is less than half
that at the other corners, and this is what holds the ss_cold figures down. The other devices' noise is
about 0.05 kT/C at every corner, and most of it is the follower's and select
device's wideband noise coupled back through the follower's gate, which the
estimator counts as well (doc/failures.rst 2.19). On M1's noise alone the
model gives 9.50 and 9.27 dB at tt.

9.3 Agreement with the transistor estimate
------------------------------------------

The model bench prints the model's reduction and the transistor estimate of
the same corner side by side, and its figure error_db is the worse of the two
edges' differences (specification: 1.5 dB or less). The table below is from
make model-sweep (2026-12-21, build/model); the CI run's own figures are in
Section 5.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - 6 us model
     - 6 us estimate
     - 1 us model
     - 1 us estimate
     - error_db
     - Source
   * - tt
     - 7.74 dB
     - 7.47 dB
     - 6.38 dB
     - 5.56 dB
     - 0.82
     - extracted
   * - ss_cold
     - 5.33 dB
     - 5.18 dB
     - 3.70 dB
     - 3.33 dB
     - 0.37
     - extracted
   * - ff_hot
     - 8.18 dB
     - 7.91 dB
     - 6.58 dB
     - 5.34 dB
     - 1.24
     - extracted

Every figure in the table is an estimate. The model reads high at 1 us,
because it treats the loop as quasi-static where the 1 us window moves RST
by about 40 mV in one closed-loop time constant.

9.4 Sweep of the edge time
--------------------------

make model-sweep runs the model bench at tt, ss_cold and ff_hot and writes
build/model/sweep.csv (model/sweep.py). Edges other than 1 and 6 us are not
made by the ramp generator, so the model takes the levels of the nearer mode
and scales their times by the edge time. The table below gives the model's
reduction against edge time, with the transistor estimate at 1 and 6 us in
brackets (make model-sweep, 2026-12-21, every corner ran).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - 1 us
     - 2 us
     - 3 us
     - 4 us
     - 6 us
     - 10 us
   * - tt
     - 6.38 (5.56)
     - 7.39
     - 7.51
     - 7.62
     - 7.74 (7.47)
     - 7.83
   * - ss_cold
     - 3.70 (3.33)
     - 4.67
     - 4.97
     - 5.17
     - 5.33 (5.18)
     - 5.44
   * - ff_hot
     - 6.58 (5.34)
     - 7.74
     - 7.90
     - 8.04
     - 8.18 (7.91)
     - 8.31

.. figure:: plots/reduction_vs_edge.png

   Reduction against edge time (estimates), model lines and transistor
   markers, made by doc/plots/reduction_vs_edge.py from build/model/sweep.csv.

Beyond about 2 us the reduction grows by only 0.4 to 0.8 dB for five times
the edge time, because the loop gain at the freeze, not the slope, sets it.
On the expression at the tt freeze point, 9 dB at 6 us needs a loop gain of
about 13 at the freeze with the other devices' noise as it is, which the
phase margin at ff_hot does not allow with this replica (doc/failures.rst
section 4).

9.5 Offset and charge injection
-------------------------------

As RST falls from the freeze level to 0 V, M1's overlap couples
-C_ov / C_FD times that level onto FD. The mean reset offset at the column
line is the loop's systematic offset at the freeze plus that step times the
follower gain. Its spread is the Pelgrom sum of the OTA's input quad, the
follower divided by one plus the loop gain, and M1, whose threshold moves the
freeze level and with it the coupled step, with the kit's coefficients
(8.2 mV um for nfet_g5v0d10v5, 14 mV at W/L = 1/0.5 for the native
follower). The table below compares the model with the offset bench
(Section 6).

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 12 12

   * - Figure
     - tt 6 us
     - tt 1 us
     - ss_cold 6 us
     - ss_cold 1 us
     - ff_hot 6 us
     - ff_hot 1 us
   * - Injection at FD, model (mV)
     - -55.3
     - -56.6
     - -62.1
     - -63.2
     - -47.5
     - -49.0
   * - Mean offset, model (mV)
     - -31.3
     - -33.3
     - -4.8
     - -6.8
     - -39.1
     - -40.9
   * - Mean offset, offset bench (mV)
     - -38.4
     - -53.6
     - -20.1
     - -41.4
     - -48.6
     - -60.8
   * - Sigma, model (mV)
     - 0.95
     - 0.95
     - 1.33
     - 1.33
     - 0.94
     - 0.94
   * - Sigma, offset bench (mV)
     - 1.21
     - 4.37
     - 8.25
     - 8.78
     - 1.08
     - 2.65

At 6 us at tt and ff_hot the model's sigma is within 0.3 mV of the bench's
and its mean within 10 mV. At 1 us and at ss_cold the bench spreads much
more: the model leaves out the loop's lag behind the replica's charge, the
recycling mirrors and the bias references, which set the 1 us spread
(doc/failures.rst 3.4 and section 5).

10. Sequencer implementation
============================

The sequencer is implemented on sky130hd standard cells by the PDK's stock
OpenROAD flow through flow/run.sh and flow/config.mk, at a 20 ns clock with a
5 % early and late derate, input and output delays of 20 % of the period, and
timing repaired at a slow and a fast corner. The kit has no library at the
logic supply's limits, so the slow corner is ss at -40 C and 1.60 V (the
slower of the two ss libraries at 1.60 V) and the fast corner is ff at -40 C
and 1.95 V. The table below gives the flow bench's figures after detailed
routing (flow bench, CI run of 2026-12-21 named in Section 5, flow wall time 193 s).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Slow
     - Fast
     - Row
   * - Setup slack
     - 12.696 ns
     - 15.054 ns
     - 0 ns or more
   * - Hold slack
     - 0.318 ns
     - 0.175 ns
     - 0 ns or more
   * - Routing violations
     - 0
     -
     - 0
   * - Standard-cell area, with taps and repair buffers
     - 2,714 um2
     -
     -
   * - Core area at 43 % utilisation
     - 6,350 um2
     -
     -

Synthesis maps the sequencer to 231 cells (2,295 um2) before placement.
The sequencer's function is checked by its self-checking testbench
(rtl/sequencer_tb.sv) against a reference model of the row timing in
Section 3, over a priming row after reset and three frames of two rows at
1 us, 6 us and 1 us, with SPEED toggled within frames and changed between
them. Every clock it checks that K1 and K2 are never on together, that SHS
and SHR never track during the hard reset or the ramp, that RSTOFF is high
only in the last clock of the ramp, that OTAEN rises only after SHS opens and
stays within its window, and that SLOW holds the speed latched at frame
start. The reset test (rtl/sequencer_reset_tb.sv) holds RESET_N low with the
clock stopped and running, releases it, and counts every unknown or floating
output bit. Both run in Icarus in the sequencer bench (CI run of 2026-12-21 named in Section 5: 0 failures, 0 unknown outputs). Note that
the priming row after RESET_N always uses the 1 us ramp, because SLOW resets
low, and that the reset drain floats between rows, where K1 and K2 are both
off.

11. What was not run
====================

The items below were not run, or were run only in part, and are stated
here so that no figure is read beyond what was simulated.

* The offset sigma was not made on the schematic, because the offset deck
  on KLU aborts there at the first hard-reset edge (doc/failures.rst 2.17).
  It is made on the extracted loop core only.
* The whole-column bench runs on the extracted loop core only, and the bias
  start-up bench on the column load's schematic only.
* Mismatch is run with 30 fixed-seed samples on the offset bench. The noise
  and stability benches shift M1's threshold by -2 to +2 sigma against the
  replica and the sensing fingers instead of sampling.
* Noise figures are estimates from .noise at quasi-static points, because
  ngspice's devices are silent in a transient. The estimate counts the
  follower's wideband noise coupled through its gate as frozen, which may
  read the reduction low (doc/failures.rst 2.19).
* The model's reductions at 2, 3, 4 and 10 us are the model's alone,
  because the ramp generator makes only the 1 us and 6 us edges.
* The ramp generator, the sample-holds, the level shifters and the sequencer
  are not drawn in layout with the loop core, and their wiring between
  blocks is estimated.
* The sequencer is simulated at RTL in Icarus and in the column's
  co-simulation, not as its routed netlist, and its power is not simulated.
  Its flow is timed at 1.60 V and 1.95 V, the kit's nearest libraries to the
  logic supply's 1.62 V and 1.98 V.
* At the corner crossings outside CI (doc/crossings.rst) every block's
  shortest bench was run. The OTA's mirror node misses OUT's level at fs and
  at ss with low passives (signoff/pending, crossings-ota), and the 1 us edge
  in the extracted loop core at ff, 85 C, 3.6 V with high passives is
  1.019 us against 1 us on the noise bench (signoff/pending,
  crossings-rampgen). In whole-column runs outside CI the 1 us edge is also
  longer than 1 us at ss_cold and at sf, -40 C, 3.6 V (Section 3.3,
  doc/crossings.rst).
* The layout generator of the loop core does not draw a replica of fewer
  than eight rows (doc/failures.rst 8.1). The product's 40 rows are drawn
  and match.
