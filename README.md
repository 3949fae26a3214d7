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

@@readme_results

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
| benches/ | ngspice decks, the loop-core fixture, the pinned-photodiode model and the command benches |
| layout/ | loopcore.py (klayout.db), merge_fingers.py and the layout picture |
| model/ | reset_noise.py (reset-noise model), sweep.py (its sweep), loop.py (covariance model of the loop) and tracking.py (variance-tracking estimator) |
| flow/ | the OpenROAD flow script of the sequencer, its configuration and constraints |
| signoff/ | the two sign-off configurations, the copies of the locked limits, and pending |
| crossings/ | the configuration of the crossings run outside CI |
| tests/ | pytest for the Python code, with cases/ and faults/ (the four planted faults) |
| doc/ | datasheet, design review, design failures, crossings, the plots and the scripts that make them and the datasheet's tables |
