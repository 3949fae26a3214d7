=============================
alpine-hush design failures
=============================

Each note gives what failed, its cause and its fix. Figures are from the
schematic at tt unless a corner is named.

1. Blocks
=========

1.1 Input pair at L = 0.5 um
   The two same-side input devices of the OTA carried 8.5 and 5.6 uA
   because their drains sit at 2.9 V and 2.0 V, and the folding current
   collapsed to 2.2 uA. Cause: drain-induced barrier lowering at minimum
   length. Fix: L = 1 um.

1.2 OTA bias diode too wide
   With a 1/3 IBIAS diode the PMOS cascode gate sat so high that the
   recycling mirror outputs were in triode, and gm fell to 85 uS. Fix: a
   0.6/4 diode.

1.3 Level shift in series with the OTA's mirror input
   A 146 kOhm resistor that lifts the gain resistor's far end to OUT's level
   cut the DC short-circuit gm from about 420 to 136 uS, and the mirror
   errors divided by it gave an input offset sigma of about 4 mV. A bypass
   capacitor helps only above 0.2 MHz. Fix: the far end is taken from a
   low-impedance node at OUT's level (second cut of the OTA).

1.4 Level-shifter pull-down at fs
   A 0.42 um pull-down needed 107 ns to flip at fs, -40 C, 1.62 V in and
   3.6 V out. Cause: fs is the weak-NMOS corner of the g5v0d10v5 devices.
   Fix: 4 um pull-downs, 3.5 ns at that crossing.

1.5 Bias start-up at ss_cold with a 1 us supply ramp
   The beta multiplier stayed off. Cause: the start-up's pull-up is gated by
   VP, which the PMOS mirror's capacitance dragged up with the supply. Fix:
   a 50 fF MIM kick capacitor from VDD, with the weak pull-up kept to hold
   the kick.

1.6 Start-up pull-up too strong
   A 0.42/20 PMOS with its gate at VSS drew 1.6 uA and moved the bias to
   1.58 uA. Fix: its gate follows VP, so it copies about 1/50 of the bias.

1.7 Bias mirror outputs 5 % low
   W = 40 and W = 16 devices fall in other model bins than the W = 4 unit.
   Fix: every multiple is an m copy of the unit.

1.8 Column sink at ss_cold
   10 uA at tt gave 6.7 uA at ss_cold, because the weak-inversion beta
   multiplier runs PTAT over R. Fix: 10.45 uA at tt, 7.1 uA at ss_cold.

1.9 Ramp generator fast edge
   The fast edge came out 15 times the slow slope instead of 6, because the
   fast leg's switch coupled 44 mV onto the 0.25 uA mirror gate. Fix: 5 pF
   on that gate and the leg ratios trimmed with the remaining kick.

1.10 Uncompensated ramp at ss_cold
   The first ratios gave 6.77 us and 0.91 us edges at ss_cold, longer than
   6 us. Fix: ratios trimmed to the ss_cold edge, then a compensated and
   shaped edge (second cut of the ramp generator).

1.11 FD capacitance
   With minimum M1 source area C_FD was 2.5 fF. Fix: the FD junction is
   drawn at 3.5 um2, which gives 4.6 fF.

2. Benches
==========

2.1 Pinned-photodiode model above its pin
   With 1 aF of empty-well capacitance the gate overlaps of M2 and M5 threw
   PD to 8 V, and the exposure charge went into discharging it. Fix: 0.1 fF
   above the pin and a clamp diode to the pinning level.

2.2 Shared reset line in the whole-column bench
   With both pixels on one RST line, the dark row's reset wiped the measured
   pixel's signal before it was read, and the measured step was 169 mV on
   the column line for a 600 mV FD step. Fix: RAMP is a separate port of
   the loop core, and row drivers in the bench pass it to the selected row
   only.

2.3 C_FD sign in the noise bench
   The AC current source draws current out of FD, so the transimpedance is
   negative and the first C_FD came out negative. Fix: the sign is taken
   from the source's direction.

2.4 Icarus and SystemVerilog
   Icarus 13 rejects the inside operator. Fix: explicit comparisons.
