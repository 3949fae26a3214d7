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

Every figure below is from the schematic with estimated wire loads, because no block is drawn yet. Noise
figures are estimates from .noise at operating points along the ramp, integrated by model/tracking.py. They
come from the whole sign-off run of 2026-12-20 (`.ci/run` on a clean clone, `signoff run
signoff/alpine_hush.toml`, whose build/signoff/alpine_hush/spec/values.csv holds every corner's value). The
table lists every locked row with its limit, the figure at tt and the worst corner.

| Row | Limit | At tt | Worst corner | Source | Status |
| --- | --- | --- | --- | --- | --- |
| noise_reduction_6us (estimate) | 9 dB or more | 7.34 dB | 5.86 dB, ss_cold | schematic | pending |
| noise_reduction_1us (estimate) | 4 dB or more | 3.00 dB | 2.48 dB, ss_cold | schematic | pending |
| noise_reduction_6us_stretch (estimate) | 15 dB or more, tt | 7.34 dB | | schematic | stretch, missed |
| offset_sigma, 30 samples | 2 mV or less | 6.21 mV (1 us), 1.39 mV (6 us) | 6.21 mV, tt 1 us | schematic | pending |
| offset_sigma_stretch | 1 mV or less, tt | 6.21 mV | | schematic | stretch, missed |
| phase_margin | 55 degrees or more | 58.8 degrees | 56.2 degrees, ff_hot | schematic | met |
| bias_startup | 10 us or less | 0.25 us | 0.27 us, ss_cold | schematic | met |
| column_function_tt | 1000 ns or less, tt | 434 ns | | schematic | met |
| settle | 1000 ns or less | 434 ns | 434 ns, tt | schematic | met |
| power | 240 uW or less, tt | 272 uW (1 us), 232 uW (6 us) | | schematic | pending |
| model_agreement | 1.5 dB or less | not built | | | pending |
| sequencer_bench, sequencer_reset | 0 | not built | | | pending |
| sequencer_setup_slack, hold_slack, route | 0 or better | not built | | | pending |

The stability bench also prints the margin with the pixel's M1 shifted against the OTA's replica by -1 and
-2 sigma of its threshold mismatch: 52.4 and 45.0 degrees at tt, 50.7 and 44.6 at ff_hot. The reset loop
brings the column line to within 11.7 mV of VREF by the end of the hard reset at tt. The noise bench's check
of the kit's M1 channel noise as an RC node reads 1.0 to 1.1 of kT/C where M1 turns off at tt and ff_hot, but
0.44 to 0.60 at ss_cold, so the ss_cold noise estimate is optimistic by up to that factor.

The loop model (model/loop.py), run at the design point (gm 321 uS, K_max 16.4, alpha 13.3, shaped edge),
gives 7.48 dB at 6 us and 1.61 dB at 1 us at tt, against the transistor estimates of 7.34 and 3.00 dB. It
reproduces the plan's loop table within 1 dB and 5 degrees (tests/test_loop.py).

The whole run took 41 and 52 minutes in two runs on 8 cores, 2312 s and 2843 s of it in the specification
benches (the column bench's twelve transients and the offset bench's 180 mismatch runs dominate). On a
2-core machine it would exceed CI's two hours. The column bench's supply
currents at ss_cold show a steady reverse current into the supply sources, so its printed power there is
negative and not a figure; power is a row at tt only, and the cause is open (doc/failures.rst).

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
