==========================================
alpine-hush block benches at the crossings
==========================================

1. Crossings
============

The specification's ranges (3.0 to 3.6 V, -40 to 85 C) allow corners that
the sign-off configuration does not run. Each block's shortest bench was run
once at the crossings below, outside CI, with
``signoff sim crossings/crossings.toml BENCH`` (``make crossings``). All
figures are from the schematic.

.. list-table::
   :header-rows: 1

   * - Name
     - Devices
     - Supply
     - Temperature
     - Passives
     - Logic supply
   * - ss_hot
     - ss
     - 3.0 V
     - 85 C
     - high R and C
     - 1.62 V
   * - ff_cold
     - ff
     - 3.6 V
     - -40 C
     - low R and C
     - 1.98 V
   * - ff_hot_3v0
     - ff
     - 3.0 V
     - 85 C
     - low R and C
     - 1.62 V
   * - sf_cold_3v0, sf_cold_3v6
     - sf
     - 3.0 V, 3.6 V
     - -40 C
     - typical
     - 1.62 V, 1.98 V
   * - fs_cold_3v0, fs_cold_3v6
     - fs
     - 3.0 V, 3.6 V
     - -40 C
     - typical
     - 1.62 V
   * - ss_cold_passives_low
     - ss
     - 3.0 V
     - -40 C
     - low R and C
     - 1.62 V
   * - ff_hot_passives_high
     - ff
     - 3.6 V
     - 85 C
     - high R and C
     - 1.98 V

Note that fs is the weak-NMOS, strong-PMOS corner of the g5v0d10v5 devices,
so fs_cold_3v6 with 1.62 V logic is the level shifter's worst case.

2. Results
==========

The table below gives each block's main figures at each crossing. The level
shifter's delays are from a 1.8 V-domain edge to its 3.3 V output, K1's
on-resistance is the worst over 1.0 to 2.5 V, the sample-hold settles a
0.6 V step to 0.1 % into 0.5 pF, and the OTA block runs on a fixed 1 uA
bias.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Level shifter delay (ns)
     - K1 on-resistance (Ohm)
     - Sample-hold settle (ns)
     - Column sink (uA)
     - OTA gain, gm (uS), offset (mV)
   * - ss_hot
     - 4.29 / 3.83
     - 661
     - 259
     - 10.7
     - 9.8, 292, -10.0
   * - ff_cold
     - 2.24 / 2.46
     - 273
     - 239
     - 9.7
     - 11.2, 412, 10.5
   * - ff_hot_3v0
     - 3.37 / 3.13
     - 476
     - 198
     - 14.2
     - 6.7, 302, -39.3
   * - sf_cold_3v0
     - 3.24 / 3.89
     - 588
     - 299
     - 8.1
     - 12.6, 436, 2.2
   * - sf_cold_3v6
     - 2.29 / 2.91
     - 312
     - 280
     - 8.4
     - 12.8, 445, 1.6
   * - fs_cold_3v0
     - 3.78 / 3.43
     - 616
     - 294
     - 8.0
     - 7.1, 160, 42.7
   * - fs_cold_3v6
     - 3.45 / 3.26
     - 312
     - 275
     - 8.3
     - 7.3, 184, 40.7
   * - ss_cold_passives_low
     - 3.91 / 3.98
     - 836
     - 256
     - 9.7
     - 5.6, 203, 39.4
   * - ff_hot_passives_high
     - 2.58 / 2.48
     - 339
     - 247
     - 10.6
     - 10.2, 314, -29.7

Every level shifter flips within 4.3 ns with under 1.3 nA of static current,
K1 stays under its 1 kOhm budget, the sample-hold settles within 300 ns and
the column sink keeps 7 uA or more. The OTA is the block that moves: its
output mirror's input node X is two stacked gate-source drops and does not
follow OUT's 1.55 V, so at fs and at ss with low passives X sits at 1.9 to
2.0 V, the gain resistor carries DC current, gm falls to 160 to 203 uS and
the input offset is about +40 mV, and at ff_hot_3v0 X falls to 1.25 V
(-39 mV). This is listed in signoff/pending as a crossing the OTA misses,
together with its effect on the loop (Section 3).

The ramp generator's third cut, which is in the column, was run at the
crossings on its block bench (``signoff sim crossings/crossings.toml
rampgen_block``). Its load is the drawn RST line with the replica's gates
and RAMP's extracted wiring. The table below gives each edge from its high
level to 0 V with OFF held low, and the block's power over a row.

.. list-table::
   :header-rows: 1

   * - Crossing
     - 6 us edge (us)
     - 1 us edge (us)
     - Power, 6 us (uW)
     - Power, 1 us (uW)
   * - ss_hot
     - 4.87
     - 0.860
     - 12.4
     - 20.5
   * - ff_cold
     - 3.86
     - 0.703
     - 16.4
     - 30.4
   * - ff_hot_3v0
     - 4.00
     - 0.710
     - 13.7
     - 23.4
   * - sf_cold_3v0
     - 4.32
     - 0.779
     - 10.5
     - 18.8
   * - sf_cold_3v6
     - 4.32
     - 0.778
     - 27.1
     - 28.5
   * - fs_cold_3v0
     - 4.30
     - 0.770
     - 10.3
     - 18.1
   * - fs_cold_3v6
     - 4.29
     - 0.789
     - 15.5
     - 28.6
   * - ss_cold_passives_low
     - 3.50
     - 0.635
     - 10.3
     - 18.8
   * - ff_hot_passives_high
     - 5.30
     - 0.933
     - 18.7
     - 31.7

Every edge is within its limit on the block bench. In the loop core the
same edges run 12 to 17 % longer than on the block bench (1 us edge at tt
0.776 us on the block, 0.867 to 0.910 us in loop-core transients), so at
ff_hot_passives_high the 1 us edge would reach about 1.05 to 1.09 us there.
The noise bench was then run once at that crossing on the extracted loop
core (``signoff sim crossings/crossings.toml noise --corner
ff_hot_passives_high``): the 1 us edge is 1.019 us (1.001 and 1.035 us with
M1 shifted by -2 and +2 sigma) and the 6 us edge 5.74 us, so the 1 us edge
misses its limit there by 2 % and is listed in signoff/pending. The
estimates at that crossing are 8.08 dB (6 us) and 5.83 dB (1 us). The
crossings configuration simulates the loop core's extraction since that run;
the block benches and the stability runs above were made with the loop core
as its schematic.

These runs start each edge from an operating point. In whole-column runs
outside CI (datasheet, Section 3.3) the 1 us edge is also longer than 1 us at
sf_cold_3v6 and at the sign-off corner ss_cold, so the 12 to 17 % above does
not bound it there.

At sf_cold_3v6 the enable latch sets and clears again after the bottom
segment until OFF, which draws 8 to 13 uA for that time (27.1 uW at 6 us);
the second cut did the same there. The loop's phase margin at fs_cold_3v0
and ss_cold_passives_low (stability bench) is 95.1 and 89.1 degrees.
