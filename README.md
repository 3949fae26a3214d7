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

The datasheet (doc/datasheet.rst) gives the pins, the row timing, the operating conditions, every result
with its run, power and area by block, the reset-noise model and its sweep, and what was not run.

## 1 Results

The figures below come from `.ci/run` on a clean clone with an empty HOME on 2026-12-21 (`signoff run
signoff/loopcore.toml` beside `signoff run signoff/alpine_hush.toml`; build/signoff/NAME/spec/values.csv holds
every corner's value). Every bench of the column's configuration simulates the loop core's extraction with
equal fingers merged; values.csv labels those runs "schematic" because the blocks outside the core are
schematics. Noise figures are estimates from .noise at operating points along the ramp, integrated by
model/tracking.py with M1's noise floored at 4kT g_ds. The table lists every locked row at its worst corner.

| Row | Limit | Worst figure (corner) | Status |
| --- | --- | --- | --- |
| noise_reduction_6us (estimate) | 9 dB or more | 5.18 dB (ss_cold); 7.47 dB at tt | missed, pending |
| noise_reduction_1us (estimate) | 4 dB or more | 3.33 dB (ss_cold); 5.56 dB at tt | missed at ss_cold, pending |
| offset_sigma, 1 us / 6 us | 2 mV or less | 8.78 / 8.25 mV (ss_cold); 4.37 / 1.21 mV at tt | missed, pending |
| phase_margin, phase_margin_drawn | 55 degrees or more | 62.43 (ff_hot) | met |
| bias_startup | 10 us or less | 0.27 us (ss_cold, 1 us supply ramp) | met |
| column_function_tt, settle | 1000 ns or less | 456 ns (ss_cold; row started as the previous one ends) | met |
| power | 240 uW or less at tt | 177.1 uW (6 us mode) | met |
| model_agreement | 1.5 dB or less | 1.24 dB (ff_hot) | met |
| sequencer_bench, sequencer_reset | 0 | 0 failures, 0 unknown outputs | met |
| sequencer_setup_slack, sequencer_hold_slack | 0 ns or more | 12.696 ns setup, 0.175 ns hold | met |
| sequencer_route | 0 | 0 violations | met |

The stretch rows (15 dB at 6 us and 1 mV offset sigma, at tt) are missed. The four planted faults (a
replica of 1200 fingers instead of 6000 in the schematic and the layout, the bias start-up device on the
wrong gate line, K2 held through the break into K1, and FD's gate contact left out of the layout) are each
caught by the row they aim at. The rows still missed, and the crossings that miss outside CI, stand in
signoff/pending with their best figures. The figures come from the CI run of 2026-12-21 (`.ci/run` on a
clean clone of commit 6df536b with an empty HOME, 8 cores), which took 21.6 minutes: 34 s of tests, under
a minute for the loop core's layout and extraction, then 18.4 minutes for the specification's rows and 2
minutes for the planted faults, with the loop core's own sign-off (about 1.5 minutes) running alongside.

## 2 Use

Two commands cover daily work. Each sets up build/venv (numpy, scipy, pytest, matplotlib) on its own where
an import fails, so both run on a fresh machine with an empty HOME.

| Command | What it does | Time on 8 cores |
| --- | --- | --- |
| `make test` | the Python tests of the models, the estimator, the bench readers, the finger merge and the datasheet's scripts | about 100 s (40 s of it the venv) |
| `make column-tt` | whole column with the sequencer through d_cosim at tt, both speeds and both steps, on the loop core's extraction (made first if missing) | about 7 min |

The test command of the project is `make ci`, which `.ci/run` calls after installing what is missing (apt
packages, the venv, KLayout's Python module) and checking that OpenROAD, Yosys and the OpenROAD flow are
there. It builds the sequencer for d_cosim, runs the tests, draws and extracts the loop core, then runs
`signoff run` whole on signoff/loopcore.toml and on signoff/alpine_hush.toml, and prints signoff/pending.
The runs that are too long for CI are make targets whose results are recorded in the datasheet:
`make model-sweep` (the reset-noise model over 1 to 10 us at the three corners, about 8 minutes),
`make plots` (the datasheet's plots from runs at tt, about 15 minutes), `make flow` (the sequencer through
the OpenROAD flow alone, about 4 minutes) and `make crossings` (each block's shortest bench at the corner
crossings, doc/crossings.rst).

signoff is a tool the project needs: it runs the benches at the corners and with mismatch, checks the drawn
core's DRC and LVS, and holds each figure to the specification's limits. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, each row with its
reason.

## 3 Layout of the repository

| Folder | Contents |
| --- | --- |
| design/ | one SPICE subcircuit a block, and the levels loopcore.spice and column.spice |
| rtl/ | the sequencer, its d_cosim wrapper, its self-checking testbench and its reset test |
| benches/ | ngspice decks, the loop-core fixture, the pinned-photodiode model, the command benches and netlist.py (the netlist reader that the model bench and the area table share) |
| layout/ | loopcore.py (klayout.db), merge_fingers.py and the layout picture |
| model/ | reset_noise.py (reset-noise model), sweep.py (its sweep), loop.py (covariance model of the loop) and tracking.py (variance-tracking estimator) |
| flow/ | the OpenROAD flow script of the sequencer, its configuration and constraints |
| signoff/ | the two sign-off configurations, the copies of the locked limits, and pending |
| crossings/ | the configuration of the crossings run outside CI |
| tests/ | pytest for the Python code, with cases/ and faults/ (the four planted faults) |
| doc/ | datasheet, design review, design failures, crossings, the plots and the scripts that make them and the datasheet's tables |
