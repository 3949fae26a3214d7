# alpine-hush

alpine-hush is the readout of one column of five-transistor global-shutter pixels for high-speed security
cameras, built on SKY130 at 3.3 V with g5v0d10v5 devices and a native nfet_03v3_nvt pixel source follower.
Each selected row is read by double sampling. Between the two samples the row's floating diffusion (FD) is
reset by column-level feedback reset: an OTA compares the column line with VREF and drives the reset drain
through transmission gate K1 while the reset gate falls slowly, so that the reset noise frozen on FD lies
below kT/C. The OTA's gain is scheduled by the ramp itself, through a replica of the pixel's reset
transistor made of 6000 fingers of its own size in the OTA's output load, which returns to a held node B
carrying the last reset level. The ramp generator raises the reset gate to VDD at the start of the hard
reset, then lowers it to just above its window (about B + 1 V, never below a floor set from VDD), so that the
replica's channel charge leaves within the reset, and slows the fall through a window placed from B by six
sensing fingers of M1's size, with a trip current for each speed. The pin SPEED selects a 1 us or a 6 us
falling edge. The OTA is enabled (OTAEN) only from the break after the signal sample to the
end of the ramp, and the sequencer runs a priming row (a 3 us hard reset, no samples) after RESET_N and at
every frame start.

## 1 Block diagram

The loop core (dashed in the plan) is the pixel, the OTA, K1, K2 and the column load with its bias. It is
drawn by layout/loopcore.py (layout/loopcore.png) and signed off on its own (signoff/loopcore.toml).

```
 clk reset_n frame_start expose_end row_start speed
   |
 +-v----------+  1.8 V   +---------------+  3.3 V  PR TCK SEL (row lines)
 | sequencer  |--------->| levelshift x11|------> RSTC RSTOFF SLOW K1 K2 SHS SHR OTAEN
 +------------+ row_done +---------------+
                                   RSTC RSTOFF SLOW
                                          |
 +- loop core (drawn) ---------------------v-------------+
 |  pixel5t (FD) <-- RST (row driver) <-- RAMP <-- rampgen
 |     |  VRD <--K1-- ota OUT       ota RAMP <-- RAMP     |
 |     |  VRD <--K2-- VDD           ota INP  <-- VREF     |
 |     +-- COL --> ota INN          ota EN   <-- OTAEN    |
 |           +--- colload (10 uA sink, bias to blocks)    |
 +----------------------------------------------------------+
              COL --> samplehold (SHS) --> OUTSIG
              COL --> samplehold (SHR) --> OUTRST
```

## 2 Results

The figures below come from `.ci/run` on a clean clone with an empty HOME on 2026-12-21 (`signoff run
signoff/loopcore.toml` beside `signoff run signoff/alpine_hush.toml`; build/signoff/NAME/spec/values.csv holds
every corner's value). The loop core is drawn, so every bench of the column's configuration simulates its
extraction with equal fingers merged (build/extracted, 739 wiring capacitors); values.csv labels those runs
"schematic" because the blocks outside the core are schematics. Noise figures are estimates from .noise at
operating points along the ramp, integrated by model/tracking.py with M1's noise floored at 4kT g_ds. The
table lists every locked row with its limit and its figure at each corner.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
| --- | --- | --- | --- | --- | --- | --- |
| noise_reduction_6us (estimate) | 9 dB or more | 7.13 dB | 4.61 dB | 7.74 dB | extracted core | pending |
| noise_reduction_1us (estimate) | 4 dB or more | 5.21 dB | 2.76 dB | 5.04 dB | extracted core | pending (ss_cold) |
| noise_reduction_6us_stretch (estimate) | 15 dB or more, tt | 7.13 dB | | | extracted core | stretch, missed |
| offset_sigma, 30 samples, 1 us / 6 us | 2 mV or less | 4.37 / 1.21 mV | 8.78 / 8.25 mV | 2.65 / 1.08 mV | extracted core | pending |
| offset_sigma_stretch | 1 mV or less, tt | 4.37 / 1.21 mV | | | extracted core | stretch, missed |
| phase_margin | 55 degrees or more | 67.10 | 92.20 | 62.43 | extracted core | met |
| phase_margin_drawn (loop core) | 55 degrees or more | 67.1 | 92.2 | 62.43 | extracted core | met |
| bias_startup, 1 us / 1 ms supply ramp | 10 us or less | 0.25 / -40.8 us | 0.27 / -23.7 us | 0.23 / -48.0 us | schematic | met |
| column_function_tt | 1000 ns or less, tt | 268 to 333 ns | | | extracted core | met |
| settle | 1000 ns or less | 268 to 333 ns | 319 to 456 ns | 251 to 263 ns | extracted core | met |
| power, 1 us / 6 us | 240 uW or less, tt | 154.0 / 177.1 uW | | | extracted core | met |
| model_agreement | 1.5 dB or less | not built | | | | pending |
| sequencer_bench, sequencer_reset | 0 | not built | | | | pending |
| sequencer_setup_slack, hold_slack, route | 0 or better | not built | | | | pending |

A negative start-up delay means the bias is final before the supply reaches 90 %. Each column run makes its
FD step within 5 % of 100 mV or 600 mV (99.2 to 101.0 mV and 598.9 to 601.3 mV, one charge a corner for both speeds) and reads the settling band
as 0.1 % of that step times the follower gain of the same run. The power by block at tt, from the same
runs, is given below.

| Block | 1 us edge | 6 us edge |
| --- | --- | --- |
| loop core (pixel, OTA, K1, K2, column load) | 103.2 uW | 141.6 uW |
| ramp generator | 26.5 uW | 14.7 uW |
| sample-holds | 17.9 uW | 17.9 uW |
| level shifters | 6.3 uW | 2.8 uW |
| 1.8 V logic pins | 0.07 uW | 0.03 uW |

The mean reset level sits 53.6 mV (1 us) and 38.4 mV (6 us) below VREF at tt, 41.4 and 20.1 mV at
ss_cold and 60.8 and 48.6 mV at ff_hot (offset bench, same run). The noise and stability benches also
print their figures with M1 shifted against the replica and the sensing fingers; the worst are below.

| Figure, extracted core | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| phase margin at -1 / -2 / +2 sigma of M1 | 61.11 / 53.30 / 63.78 | 90.71 / 85.49 / 79.48 | 57.20 / 50.72 / 61.59 |
| noise 1 us at -2 / +2 sigma (estimate) | 5.70 / 3.35 dB | 3.93 / 0.71 dB | 6.10 / 3.48 dB |
| noise 6 us at -2 / +2 sigma (estimate) | 7.11 / 7.04 dB | 4.62 / 3.31 dB | 7.75 / 7.75 dB |
| noise on the kit's M1 noise alone, 6 us / 1 us (estimate) | 10.24 / 6.24 dB | 7.63 / 5.01 dB | 10.43 / 5.91 dB |

The schematic and the extracted core side by side at tt are below. The schematic figures come from
single-bench runs (`signoff sim ... --corner tt --schematic`) on the same tree as the CI run.

| Figure at tt | Schematic | Extracted |
| --- | --- | --- |
| phase margin, nominal / -1 / -2 / +2 sigma of M1 | 68.15 / 62.18 / 54.16 / 65.35 degrees | 67.10 / 61.11 / 53.30 / 63.78 degrees |
| noise 6 us / 1 us, floored (estimate) | 6.60 / 4.35 dB | 7.13 / 5.21 dB |
| offset sigma 1 us / 6 us, 30 samples | not made (below) | 4.37 / 1.21 mV |

The offset bench runs on KLU, which on the schematic aborts at the first hard-reset edge with a time step too
small at the photodiode model's clamp; Sparse runs the same deck there (-29.57 mV for the first 6 us sample).
The schematic's offset sigma was therefore not made (doc/failures.rst 2.17).

The loop core measures 365.5 x 129.0 um (47,148 um2), about three times the plan's figure, because its
device rows and channels take 35,000 um2 beside the 16,000 um2 hold capacitor. DRC (KLayout and Magic) and
LVS (Magic and netgen) are clean, and the planted layout fault (FD's contact to the follower's gate left out)
is caught by LVS. At the crossings outside CI every block works on its own bench, but the OTA's mirror node
misses OUT's level at fs and at ss with low passives, and the ramp generator's 1 us edge at ff, 85 C with high
passives is 0.93 us on its bench and would be about 1.05 to 1.09 us in the loop core (doc/crossings.rst).

The loop model (model/loop.py) carries the OTA's inner pole, fitted to the OTA block bench (a single pole at
7.3 MHz reproduces -132.6 degrees at its 8.97 MHz unity gain). At the second cut's measured point it reads
68.7 degrees at tt against the stability bench's 65.6 on the schematic; without that pole it read 78.4,
which is why it read 5 to 10 degrees high on the first cut. It reads the 1 us reduction low because it takes
a straight edge from VDD; with the generator's slope at the freeze it comes within 0.3 dB of the estimate
(doc/failures.rst 3.8).

The CI run took 1401 s (23 minutes) on 8 cores from the start of `.ci/run`, of which `make ci` took 1400 s:
about 2 minutes for the tests, the sequencer build, the layout and its extraction, and 21 minutes for the
column's sign-off (noise 6 to 7 minutes a corner, running beside the offset bench's 180 runs for 11
minutes, then the column's 12 runs for about 11 minutes). The drawn core's sign-off runs beside it. Each cut
that brought CI there from 53 minutes was checked at tt against the figure it moves (doc/failures.rst 2.14
and 2.16): settling by 0.5 ns or less, the offset sigma by 0.01 mV or less, noise by 0.002 dB or less and
the phase margins not at all.

## 3 Use

Two commands cover daily work. Each sets up build/venv (numpy, scipy, pytest, matplotlib) on its own where
an import fails, so both run on a fresh machine with an empty HOME.

| Command | What it does | Time on 8 cores |
| --- | --- | --- |
| `make test` | the Python tests of the loop model, the estimator, the bench readers and the finger merge | about 80 s (40 s of it the venv) |
| `make column-tt` | whole column with the sequencer through d_cosim at tt, both speeds and both steps, on the loop core's extraction (made first if missing) | about 7 min |

The test command of the project is `make ci`, which `.ci/run` calls after installing what is missing (apt
packages, the venv, KLayout's Python module). It builds the sequencer for d_cosim, runs the tests, draws
and extracts the loop core, then runs `signoff run` whole on signoff/loopcore.toml and on
signoff/alpine_hush.toml, and prints signoff/pending. `make crossings` runs each block's shortest bench at
the corner crossings outside CI (doc/crossings.rst).

signoff is a tool the project needs: it runs the benches at the corners and with mismatch, checks the drawn
core's DRC and LVS, and holds each figure to the specification's limits. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, each row with its
reason.

## 4 Layout of the repository

| Folder | Contents |
| --- | --- |
| design/ | one SPICE subcircuit a block, and the levels loopcore.spice and column.spice |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | ngspice decks, the loop-core fixture, the pinned-photodiode model and the command benches |
| layout/ | loopcore.py (klayout.db), merge_fingers.py and the layout picture |
| model/ | loop.py (covariance model of the loop) and tracking.py (variance-tracking estimator) |
| signoff/ | the two sign-off configurations, the copies of the locked limits, and pending |
| crossings/ | the configuration of the crossings run outside CI |
| tests/ | pytest for the Python code, with cases/ and faults/ |
| doc/ | design review, design failures and crossings |
