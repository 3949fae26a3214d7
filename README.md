# alpine-hush

alpine-hush is the readout of one column of five-transistor global-shutter pixels for high-speed security
cameras, built on SKY130 at 3.3 V with g5v0d10v5 devices and a native nfet_03v3_nvt pixel source follower.
Each selected row is read by double sampling. Between the two samples the row's floating diffusion (FD) is
reset by column-level feedback reset: an OTA compares the column line with VREF and drives the reset drain
through transmission gate K1 while the reset gate falls slowly, so that the reset noise frozen on FD lies
below kT/C. The OTA's gain is scheduled by the ramp itself, through a replica of the pixel's reset
transistor made of 8000 fingers of its own size in the OTA's output load. The pin SPEED selects a 1 us or a
6 us falling edge.

## 1 Block diagram

The loop core (dashed in the plan) is the pixel, the OTA, K1, K2 and the column load with its bias.

```
 clk reset_n frame_start expose_end row_start speed
   |
 +-v----------+  1.8 V   +--------------+  3.3 V  PR TCK SEL (row lines)
 | sequencer  |--------->| levelshift x10|------> RSTC RSTOFF SLOW K1 K2 SHS SHR
 +------------+ row_done +--------------+
                                   RSTC RSTOFF SLOW
                                          |
 +- loop core -----------------------------v-------------+
 |  pixel5t (FD) <-- RST (row driver) <-- RAMP <-- rampgen
 |     |  VRD <--K1-- ota OUT       ota RAMP <-- RAMP     |
 |     |  VRD <--K2-- VDD           ota INP  <-- VREF     |
 |     +-- COL --> ota INN                               |
 |           +--- colload (10 uA sink, bias to blocks)    |
 +----------------------------------------------------------+
              COL --> samplehold (SHS) --> OUTSIG
              COL --> samplehold (SHR) --> OUTRST
```

## 2 Results

The table below gives every locked row of the specification at tt, from the schematic with estimated wire
loads. No block is drawn yet, so no figure is from an extracted layout. Noise figures are estimates from
.noise at operating points along the ramp, integrated by model/tracking.py. RESULTS_SOURCE

RESULTS_TABLE

## 3 Use

Two commands cover daily work:

| Command | What it does |
| --- | --- |
| `make column-tt` | whole column with the sequencer through d_cosim at tt, both speeds and both steps |
| `make test` | the Python tests of the model, the estimator and the crossing reader |

The test command of the project is `.ci/run`. It installs what it uses, builds the sequencer from source,
runs the tests, then runs `signoff run signoff/alpine_hush.toml` whole and prints signoff/pending.

signoff is a tool the project needs: it runs the benches at the corners and with mismatch, and holds each
figure to the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in signoff/pending, each row with its reason.

## 4 Layout of the repository

| Folder | Contents |
| --- | --- |
| design/ | one SPICE subcircuit a block, and the levels loopcore.spice and column.spice |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | ngspice decks, the pinned-photodiode model and the command benches |
| model/ | loop.py (covariance model of the loop) and tracking.py (variance-tracking estimator) |
| signoff/ | the sign-off configuration, the copy of the locked limits, and pending |
| tests/ | pytest for the Python code, with cases/ for inputs the project writes |
| doc/ | design review and design failures |
