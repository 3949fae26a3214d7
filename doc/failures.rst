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

1.12 Ramp reference loop oscillated
   A threshold-referenced current loop in the ramp generator had its
   dominant pole at a high-impedance node with a large mirror capacitor and
   oscillated. Fix: a diode stack and a follower onto the resistor, with no
   loop.

1.13 Window detectors of the ramp generator
   A long (L = 20 um) sensing gate coupled OUT's fall through its channel
   charge, so the 1 us edge was never shaped, and three-device NMOS stacks
   put the threshold above VDD through body effect. Fix: a short sensing
   device over a PMOS diode in its own well for the top, and an NMOS over a
   wide weak-inversion diode for the bottom.

1.14 Ramp reference following VDD
   PMOS mirrors with L = 4 um made the reference move by 11 % at ff_hot.
   Fix: L = 12 um.

1.15 OTA gain against the phase margin, second cut
   With 240 um2 input devices, recycling mirrors at twice the first cut's
   area, 29 tail units and the gain resistor scaled to keep a gain of 15,
   the stability bench read 54.2 degrees at tt and 49.0 at ff_hot. The
   worst crossing sits near 1 MHz where the replica hands the output over
   to the gain resistor, and each unit of gain costs about 1.2 degrees
   there. A gain resistor of 0.35/60 gave 59.4 degrees at tt, 8000 replica
   fingers 59.0, and the first cut's mirror area 55.6. Fix: 6000 fingers
   and a 0.35/50 gain resistor, for a gain of 10.4 and 65.6, 93.1 and 59.9
   degrees at tt, ss_cold and ff_hot. A 33-unit tail with a 0.35/45
   resistor read 58.2 degrees at ff_hot and was not taken.

1.16 Gain resistor tied to the held node
   Returning the gain resistor to B instead of X removes the OTA's
   systematic offset, because B holds OUT's own level. The stability bench
   then found crossings at 26 to 35 kHz with 17 to 20 degrees at every
   corner, because the resistor and B's 30 pF leave the OTA's full gain
   below about 100 kHz. Fix: none; the resistor stays on X.

1.17 Floating held node in the OTA block bench
   The block bench took 4.5 minutes a corner because B, with the replica
   off, had no DC path, and in the sign-off's HSPICE-compatible mode every
   DC point of the OTA then needed gmin stepping. Fix: B is held through
   1 GOhm at its usual level, and the sweeps use 2 mV steps (1.3 minutes,
   same figures).

1.18 Sample-hold follower current
   The followers ran at 3 uA. Fix: 2 uA, which still settles the held level
   into the next stage's 0.5 pF to 0.1 % of a 0.6 V step in 339 ns at
   ss_cold (samplehold_block).

1.19 Ramp window sensing fingers on the held node
   Six M1-sized sensing fingers with their source on REF drew 0.3 to 1 pC
   from B each ramp, 1 to 3 mV on its 30 pF. Fix: an amplifier holds the
   fingers' source at REF and sees REF only at a gate, which leaves 57 to
   88 uV a ramp.

1.20 Ramp legs kicking their bias
   The legs' drains rose as they switched on at the start of the ramp and
   lifted the mirror gate by 25 to 60 mV through their overlap, so the
   1 us top and the early window ran 30 % fast. Fix: a cascode, window legs
   that already conduct during the reset, and a diode of its own for the
   top leg.

1.21 Gated ramp reference too slow to restart
   The mirror gate carries about 0.5 pF at 0.25 uA and took 1.2 us to
   restart from 0 V, which left the window end 12 % short. Fix: the
   diodes are opened and every mirror output switched off while idle, so
   the gates keep their levels between rows. The resistor chain that sets
   the clamp and window end dumped 0.1 to 0.3 V into their hold capacitors
   as it restarted. Fix: switched hold capacitors, with the chain's ends
   left at VHI while it is off.

1.22 Ramp comparator logic
   A clamp comparator's second stage fought its reset device (20 uA during
   the top), and floating or slowly falling comparator outputs caused
   shoot-through of up to 7.5 pC a row. Fix: first stages held high and
   outputs held low while idle, and the sinks returned to VSS. A single
   switched 40 uA pull-up left 0.15 V of ripple at the clamp. Fix: a strong
   source up to VHI and a weak one to the clamp.

1.23 Enable latch race at sf, 3.6 V, 85 C
   The enable latch drove its whole load itself, so the bottom switch was
   released before the latch had settled and set it again, and the bottom
   slowed to 5.6 V/us. Fix: buffered latch outputs.

1.24 Ramp top above the clamp at ff_hot
   The pull-up follower's gate was on IN, so at ff_hot, where B sits near
   1.22 V, it raised RST to VDD less a threshold (about B + 1.36 V), well
   above the clamp. The top segment was 0.7 to 0.9 V and released about
   2 pC of replica charge. Fix: the follower's gate is held one PMOS
   gate-source drop above the window reference, so the clamp sets the high
   level (top 0.27 V, 0.56 to 0.97 pC at every corner).

1.25 Second ramp of a frame longer at ss_cold
   The ramp mirror's diode ran at 0.25 uA and had not recovered from the
   window legs' kick within a 1 us hard reset, so the window end was held
   30 to 45 mV low and the second 6 us edge ran 0.6 us longer than the
   first. Fix: the diode runs at 1 uA; first and second rows now agree
   within 0.05 us.

1.26 Slower 1 us window with the loop still recovering
   Slowing the 1 us window alone lowered the estimate from 3.35 to 3.19 dB
   at tt, because the loop froze near the window start while FD was still
   recovering from the top's charge. Fix: a smaller top and a higher 1 us
   trip current (100 nA), which start the window 0.05 to 0.2 V above the
   point where M1 reaches 1 GOhm (5.32 dB at tt, estimate).

1.27 Loop-core layout against its schematic
   LVS kept the input quad's dummies as an extra device, because their
   gates were on VSS and both diffusions on TAIL. Fix: their gates are tied
   to TAIL too, so LVS drops them and they stay off. The estimated wire
   capacitors in the loop core's level were refused by LVS as ideal
   elements and were removed once the extraction replaced them. The
   replica's metal1 OUT buses beside the tap strips put 1.72 pF of wiring
   on OUT. Fix: OUT and B buses on li, further from the taps (1.04 pF).
   Two DRC slips (psdm.1 at the gain resistor's implant, via2.4 at the
   kick capacitor) were mended by moving the shapes.

1.28 Ramp edges at two crossings
   With the window legs set to the edge budget of the three sign-off
   corners, the block bench read a 6 us edge of 6.02 us at ff, 85 C with
   high passives (the PTAT window widths grow with the resistors) and a
   1 us edge of 1.03 us at sf, 3.6 V, -40 C. Fix: 7 units for the 6 us legs
   and 53 for the 1 us legs, for 5.61 us and 0.95 us there.

1.29 OTA asleep through the hard reset
   OTAEN first switched the tail's gate between the reference diode and
   VSS. With the tail drawn as 29 units of the 20 um2 reference, its gate
   holds about 1.7 pF, so each enable shared that charge with the diode's
   node and starved the reference, and the OTA stayed weak for over a
   microsecond. In the whole column B fell from 1.21 V to 0.06 V at the
   start of the next row and the column line never reached VREF. Fix: the
   tail's gate stays on the reference and OTAEN drives a 2 x 10/0.5 switch
   under the tail.

1.30 Photodiode node wired out of the drawn pixel
   PD, which stands for the pinned photodiode of the bench model, was
   routed to the port spine like every other port and carried 30 fF of
   wiring. The empty well shares that with FD at every transfer, so the
   whole column on the extracted core moved FD up by 30 to 300 mV at TCK
   whatever the light. Fix: PD is labelled on metal1 where M2 and M5 meet
   and is not wired out (0.2 fF).

1.31 Windowed ramp generator withdrawn from the column
   The ramp generator's second cut (clamp and window placed from B by
   M1-sized sensing fingers, sections 1.19 to 1.26 and 1.28) worked on its
   block bench and in loop-core transients that started with B at its
   level, and gave 6.76 dB (6 us) and 5.32 dB (1 us) at tt on the noise
   bench (estimates). In the whole column it locks up. Its high level
   during the hard reset is only about B + 0.9 V at tt, so M1 is barely on
   while the loop must move FD, and it follows B, so while B is still low
   after power-up the clamp is low and the loop cannot raise B through the
   replica. At ss_cold RST reached 0.85 V, FD reset at 0.67 V and the
   column line stayed at 0.71 V. Its window reference also slewed at about
   0.5 V/us from a 250 nA tail. Fix for now: the first cut, which drives
   RST to VDD in the hard reset, is back in the column, loaded with the
   6000-finger replica. The second cut stays in the history; a high level
   set from VDD, not from B, is its next step (sections 1.32 to 1.39).

1.32 Ramp block bench lighter than the loop core
   The third cut was first sized on the block bench, whose RAMP carried
   no wiring, while the drawn core adds 1.25 pF of RAMP wiring and draws
   about 13 % less IBRAMP. The window then ran about 0.6 times as fast in
   the loop core, and the noise bench read edges of 6.84 us and 1.29 us.
   The block bench now carries the drawn wiring (0.91 pF to VSS, 0.34 pF
   to REF), and the legs were sized on loop-core transients.

1.33 Replica charge released at the top of the ramp
   With RST at VDD through the whole hard reset and one fast top segment,
   the replica released 3 pC (tt) to 5 pC (ff_hot) as the ramp started,
   B was still 70 to 130 mV low when the window began, and the 1 us
   estimate fell to 3.0 to 3.6 dB. The hard reset now has two phases: RST
   at VDD, so that M1 and the replica are fully on whatever B holds, and
   then, from a timer, RST lowered to the window's top plus about 0.1 V
   (B + 0.9 to 1.15 V), so the charge leaves inside the reset, where the
   loop has time to return it.

1.34 Fast pull-down stopped by a comparator
   A 20 kOhm pull-down stopped by a comparator fell at 15 to 20 V/us, and
   the comparator's 20 ns delay overshot the window's top by 0.3 V, into
   the window. It was dropped.

1.35 Source-switched fast leg
   Closing the fast leg's source switch kicked its own mirror diode by
   0.19 V, so the leg gained speed over 50 ns. It was dropped.

1.36 Window comparators enabled only in the ramp
   Enabled at the start of the ramp, the window comparators woke after
   75 ns and the window was skipped. They run through the reset, as in
   the second cut.

1.37 Second-phase level from a resistor tap
   The follower's gate was first taken from a tap below the window's
   bottom. Its source-gate drop falls with temperature while the tap's
   drop rises, so the level ran from B + 1.42 V at ss_cold to B + 0.52 V at
   ff_hot, below the window's top. The gate is now the window's top
   shifted by a matched PMOS diode, for 0.05 to 0.2 V above it.

1.38 Hold source too weak
   With a hold source only 0.3 uA above the legs, the 6 us mode settled
   60 mV below the window's top and, after a cold start, RST rose from the
   floor at 0.035 V/us. The source is now about 1 uA above the legs in
   both modes. A floor (a second PMOS in series) stops the follower at 1.7
   to 2.1 V whatever REF reads, so with B at 0 V after power-up M1 and the
   replica are still on.

1.39 Ramp generator power
   The third cut draws 24.6 uW (1 us) and 14.0 uW (6 us) at tt on its block
   bench, over the plan's 20 and 10 uW, because charging the drawn RST
   line (about 8.6 pF, where the plan has 7 pF) to VDD every row costs
   about 19 uW at 1 us. The column's power row is met. Open.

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

2.4 Estimator's pole significance
   With a 5 % share as the threshold for a significant pole, the estimate
   read up to 1.1 dB more than the exact covariance of the model loop,
   because the held node B's slow pole sat near the threshold. Fix: 1 %,
   with a test against the exact propagation.

2.5 Icarus and SystemVerilog
   Icarus 13 rejects the inside operator. Fix: explicit comparisons.

2.6 Same spectrum at every noise step
   The noise bench read identical densities at every RST step, because
   ngspice names each new noise plot after the last one and setplot noise1
   always returned the first. The first estimate (3.2 dB at 6 us) was that
   artefact. Fix: every step ends with destroy all, so each step's plots are
   the only ones.

2.7 M1's current after the freeze in the noise bench
   After M1 turns off, the transient's C_FD dFD/dt - C_ov dRST/dt is the
   small difference of two equal terms, a few pA of either sign. Drawn in
   .op it forced the current through a tera-ohm M1, railed the OTA and gave
   K1 a negative noise contribution, which stopped the estimate. Fix: the
   current is clipped at zero and set to zero once it falls under 5 % of the
   overlap current it carried while the loop held FD.

2.8 Noise steps below the freeze
   Steps down to 0 V put the select device M4 in a state where the kit
   gives it negative noise and the total density goes negative, which stops
   the estimate although FD froze long before. Fix: the steps end at
   RST = 1.0 V, and the bench fails unless FD's relaxation time there is at
   least 100 times the edge time left.

2.9 Digital nets joined to the row lines
   The co-simulated sequencer's digital outputs were named like the 3.3 V
   row lines (pr, tck, sel0, sel1), so ngspice joined them: at ss_cold PR
   and TCK sat at 3.285 V over a 3.0 V supply and 0.69 mA flowed back into
   VDD. This was the reverse current of section 3.7. Fix: every digital net
   has a name of its own and is bridged explicitly.

2.10 Column bench without OTAEN
   The column level had no shifter for OTAEN, so the OTA was never enabled
   in the whole-column bench. Fix: the eleventh level shifter.

2.11 Co-simulation and the time step
   With a maximum step above 1 ns, ngspice rejected steps after Icarus had
   already advanced, which gave time-reversal errors. Fix: the column deck
   keeps its 1 ns print step as the maximum step, and its clock is made in
   the digital domain so that it adds no analog breakpoints.

2.12 Negligible negative noise
   The level shifters' fully-on pull-downs gave negative noise of up to
   2.4e-4 of the variance, which stopped the estimate. Fix: a negative
   contribution of at most 1e-3 of the variance is read as zero, and any
   larger one still stops the estimate with the device's name.

2.13 Photodiode model drained FD
   The bench model's clamp at the pinning level drained FD through M2
   during TCK (a dark step of 235 mV at tt and 457 mV at ff_hot), and its
   1.0 V pin left a 600 mV transfer incomplete at ss_cold. Fix: the clamp
   sits at 3.0 V and the pin at 0.6 V.

2.14 Offset bench maximum step and solver
   A 20 ns maximum step in the offset transient, against a 2 ns one, moved
   the reset level by 0.04 to 0.22 mV and was not taken at first. A 10 ns
   step moved every sample's reset level by about the same amount (0.006
   to 0.033 mV at tt, 0.02 to 0.04 mV at ss_cold at 1 us), so the sigma
   moved by 0.003 mV (1 us) and 0.001 mV (6 us) at tt and 0.02 mV (0.2 %)
   at ss_cold, and it was taken. A relative tolerance of 1e-3 moved the
   ss_cold levels by 3 to 12 mV and was not. The bench's own 1e-4 is not
   converged to that degree at ss_cold either: 5e-5 moves the same three
   1 us samples by 0.08 to 0.40 mV, so the ss_cold sigma carries about
   0.2 mV of solver error. In a CI run on Sparse, 9 of the 60 ss_cold runs failed gmin and
   source stepping and started from ngspice's transient fallback; the first
   row's hard reset sets the state again, but the reset level of such a
   sample moved by up to 0.5 mV once its operating point converged. KLU
   gives the same levels as Sparse where both converge and runs 1.3 to 1.7
   times faster with a 20 ns maximum step, which against 10 ns moves the
   levels by 0.001 to 0.08 mV (the sigma at tt by 0.01 mV or less), so the
   bench now runs that way (but see 2.17). KLU does not cure the fallback: in the final CI
   run 14 of the 60 ss_cold runs (samples 9, 14, 19, 21, 27, 28 and 29 at
   both speeds) still start from it, and the ss_cold sigma is read with
   them. Open.

2.15 Photocharge for the 100 mV step
   The column bench's photocharge was found at the 1 us speed from a line
   through the FD steps of 1 and 3.5 fC at each corner. The 100 mV charge
   lies in the knee where the light first brings the empty well down to
   its pin, and FD's reset level differs between the speeds, so the 100 mV
   runs made 122.2 mV at tt and 113.5 mV at ff_hot at the 6 us speed and
   108.6 mV at ff_hot at the 1 us speed, outside the bench's 5 %. Fix: the
   charge is refitted from the previous run's FD step error times that
   corner's charge per mV between the two steps. With the first-cut ramp
   generator the two speeds needed charges of their own. With the third
   cut, whose hard reset ends at nearly the same FD level at both speeds,
   their fits differ by 1.2 % or less, and one charge a corner serves both
   again.

2.16 CI time
   CI took 53 minutes on 8 cores, most of it in the column bench, whose
   runs are held at a 1 ns step by the co-simulation (2 and 5 ns gave
   time-reversal errors in Icarus). KLU solved the column's matrix at tt in
   62 % of Sparse's time with the same figures, but at ff_hot a 1 us run
   had not ended after 19 minutes where Sparse took 4, so Sparse stays. A
   relative tolerance of 1e-4 instead of 1e-5 saves a quarter of each
   column run and moves the settling by 0.37 and 0.53 ns (600 mV at tt),
   0.08 ns (100 mV at tt) and 0.003 ns (100 mV, 6 us, ss_cold), the FD step
   by 1.3 to 1.7 mV and the power by 0.2 uW or less. The settling figure is
   read to 1 ns, so this is taken. Looser vntol and abstol saved nothing.
   The noise bench now finds M1's relaxation time at 50 mV steps first and
   runs its 10 mV noise steps only over the part of the edge that the
   frozen variance still remembers to within exp(-8), reads g_ds after the
   step's last analysis instead of from an .op of its own, runs two edges
   at a time and takes five points a decade in .noise and .ac; at tt each
   change moved the figures by 0.001 dB or less. The stability sweep reads
   40 mV steps to its end and then 10 mV steps on both sides of its worst
   point; at tt all four margins were the same to 0.01 degree in 88 s
   instead of 5.5 minutes. The offset bench's step is in section 2.14.

2.17 Offset bench on KLU aborts on the schematic
   Run on the schematic netlist (signoff sim ... offset --schematic), the
   offset deck on KLU stopped at the first hard-reset edge (1.001 us) with
   a time step too small at the photodiode model's clamp diode, so most
   runs printed no reset level. The same deck on Sparse runs there (for
   example -29.57 mV for the first 6 us sample at tt, at 10 and 20 ns).
   On the extracted core every one of the 180 runs in CI ended. Open. A
   likely cause, not checked, is that the schematic's PD node carries only
   the model's 0.1 fF empty-well capacitance, where the drawn one adds
   0.2 fF of wiring.

2.18 kT/C reference taken at the wrong FD level
   The noise bench read C_FD with M1 off and FD left floating, where the
   operating point put FD at 0.41 V and the column line at 0.57 V, with
   the follower nearly off. The model bench, which reads FD's capacitance
   with the loop running, found 4.97 fF at tt against the bench's 5.77 fF.
   C_FD is bias dependent, mostly through the follower's gate, so the
   hard-reset reference kT/C_FD was too small and every reduction read
   about 0.34 dB low at tt. The bench now first lets the loop set FD with
   M1 on, then holds FD at that level through 1 GOhm with M1 off and reads
   C_FD from the imaginary part of FD's admittance, which the resistor
   does not touch. At tt C_FD is 5.34 fF at 1.35 V, and the estimates moved
   from 7.13 to 7.47 dB (6 us) and from 5.21 to 5.56 dB (1 us). The
   remaining gap to the 4.97 fF read in the loop is the follower's gate,
   which the column line follows in a hard reset and does not in the loop.

2.19 Wideband follower noise counted as frozen
   The estimate integrates FD's noise density to 10 GHz, which includes
   the follower's and select device's thermal noise coupled back through
   the follower's gate capacitance. The model bench's .noise at the freeze
   puts the other devices' part at about 0.05 kT/C at every corner, and
   most of it is that coupling. It is not charge held on FD after the
   freeze and belongs to the readout's noise, so the estimate may read the
   reduction low by up to the difference between the model's figure on M1
   alone and its whole figure (9.50 against 7.74 dB at 6 us at tt). Open.
   The model carries the same term, so that the two stay comparable, and
   prints it beside M1's part.

3. Loop
=======

3.1 OTA gain too high for the replica hand-over
   With the OTA's DC gain near 20, the loop's phase margin at the hand-over
   from the replica to the fixed load was 53.3 degrees at tt and 51 at
   ff_hot. Fix: tail from 25 to 23 units and the gain resistor from 100 to
   90 um, for a gain near 16 and 58.8, 64.1 and 56.2 degrees at tt, ss_cold
   and ff_hot.

3.2 Follower-driven gain resistor starved
   With the gain resistor driven from a follower copy of OUT, the follower's
   VGS and body effect left its output 0.18 V below the mirror diode, the
   resistor took the follower's whole sink current and the gain rose to 750.
   Fix: the level shift sits inside the output mirror, whose input node X
   drives the mirror gates through a follower that loads gates only.

3.3 Systematic OTA offset after the follower current was cut
   At 1 uA the wide level-shift follower had a small VGS, X fell to 1.42 V
   and the gain resistor carried DC current (-7.5 mV). Fix: follower
   narrowed to 20/0.5, X at 1.54 V at tt. X is two stacked VGS and does not
   follow OUT over the corners: the OTA's offset at OUT = 1.55 V is +13 mV at
   ss_cold and -27 mV at ff_hot. Open.

3.4 Replica charge release at the 1 us edge
   The replica's channel charge (about 5 pC for 8000 fingers) leaves on OUT
   and B as RST falls. On the first shaped 1 us edge, whose top fell at
   7.5 V/us, OUT, VRD and FD dropped by 120 mV and the loop froze about
   50 mV short of VREF, by an amount that varied from sample to sample: the
   reset-level offset sigma was 12.9 mV at tt. Fixes so far: the top
   segment of the 1 us edge falls at 1.5 times the window slope, and every
   leg of the ramp generator carries the kit's mult, because m copies of one
   unit took one unit's mismatch and spread the slope by 12 to 15 %. Sigma
   is 6.2 mV at tt at 1 us and 1.5 mV at 6 us. What is left is the loop's
   lag behind the replica's charge. Open.

3.5 Ramp generator trimmed to the wrong load
   The generator was trimmed on 8.3 pF, but RAMP carries 6.7 pF in the loop
   core (replica gates and the 2.3 pF row line), so the 6 us edge came out
   at 4.7 us and the noise estimate lost the slope it was shaped for. Fix:
   legs scaled by about 0.83 and the block bench loaded with 6.7 pF, for
   5.5 to 5.65 us and 0.80 to 0.97 us over the corners.

3.6 Ramp generator reference geometry
   A reference device of another width than the legs moved the 6 us edge by
   +10 % and -8 % over the corners. Fix: the reference has the legs' width.
   Devices of g5v0d10v5 longer than 20 um find no model in ngspice.

3.7 Supply bookkeeping at ss_cold in the column bench
   At ss_cold the first cut's column bench read a steady reverse current
   of 0.24 to 0.69 mA into the VDD and rest-of-column supply sources, so
   its printed power there was negative. The cause was the joining of the
   digital nets to the row lines (section 2.9), which is mended.

3.8 Model's 1 us figure below the estimate
   The loop model (model/loop.py) read the 1 us reduction 1.4 dB below the
   first cut's estimate, and at the second cut it reads 0.43 dB against the
   estimate's 1.13 dB at tt. The model takes a straight edge from VDD to
   0 V, while the first-cut generator's edge at the freeze (RST near 2.0 V)
   falls at 2.35 V/us at 1 us and 0.29 V/us at 6 us in the noise bench's
   transient at tt, 1.4 and 1.9 times slower than the straight edge. With
   the straight edge of that slope (1.40 us and 11.4 us) the model reads
   0.82 dB at 1 us, 0.3 dB below the estimate, and 7.13 dB at 6 us, which
   lies between the estimate with M1's noise floored (5.39 dB) and with the
   kit's M1 noise (7.51 dB). The model's edge must therefore be the
   generator's own slope at the freeze, not its VDD-to-0 time.

4. Noise rows
=============

The noise rows are short. Each attempt is listed with its figures, from the
schematic unless the extracted core is named (estimates).

4.1 Attempt 1
   OTA second cut (DC gm 358 uS, gain 20), shaped ramp trimmed on 8.3 pF
   (6 us edge 4.67 us in the loop core, 1 us edge 0.95 us). Estimate at tt:
   6.40 dB at 6 us and 2.94 dB at 1 us, against 9 and 4 dB. Cause: the
   kit's thick-oxide NMOS gives a gm/Id near 20, so about 360 uS is what
   40 uA buys, where the plan's figures assume 1 mS; the loop model at this
   gm and alpha 13 gives 8.2 and 1.8 dB with the shaped edge, and 5.9 and
   0.8 dB with a straight one.

4.2 Attempt 2
   OTA third cut (DC gm 321 uS, gain 16.4, loop phase margin 55 degrees or
   more at every corner), ramp generator trimmed to the loop core's RAMP
   load (6 us edge 5.58 to 5.72 us, 1 us edge 0.88 to 0.94 us in the loop
   core), noise steps ending where FD is frozen. Estimates: 7.34, 5.86 and
   7.98 dB at 6 us and 3.00, 2.48 and 3.00 dB at 1 us (tt, ss_cold,
   ff_hot). The gain that bought the phase margin costs noise, and gm is
   capped as in attempt 1. Note that the bench's check of the kit's M1 as an
   RC node reads 0.44 to 0.60 of kT/C between RST = 2.0 and 2.2 V at
   ss_cold, where M1 turns off, so the ss_cold estimate is optimistic by up
   to that factor; at tt and ff_hot the check reads 1.0 to 1.1.

4.3 Attempt 3
   Second cut of the loop: OTA at 46 uA while enabled (gm 346 uS, gain
   10.4, the most the phase margin at ff_hot allows with 6000 replica
   fingers, section 1.15), sample-holds at 2 uA, and a windowed ramp
   generator. The noise bench floors M1's contribution at 4kT g_ds,
   because the kit gives 0.56 to 0.60 of it even at tt near VDS = 0; the
   floor costs about 3 dB at 6 us. The windowed second cut of the ramp
   generator locked the column up (section 1.31), and its third cut
   (sections 1.32 to 1.39) is in the column. Estimates on the extracted
   core in the final CI run, floored (kit's M1 noise alone in brackets):

   ========  ================  ================
   Corner    6 us edge         1 us edge
   ========  ================  ================
   tt        7.13 dB (10.24)   5.21 dB (6.24)
   ss_cold   4.61 dB (7.63)    2.76 dB (5.01)
   ff_hot    7.74 dB (10.43)   5.04 dB (5.91)
   ========  ================  ================

   The 1 us row is met at tt and ff_hot and missed at ss_cold; the 6 us row
   is missed at every corner. With M1 shifted by +2 sigma against the
   sensing fingers the 1 us figure falls to 3.35 (tt), 0.71 (ss_cold) and
   3.48 dB (ff_hot). With the first-cut ramp generator the same loop gave
   5.39, 2.18 and 6.28 dB at 6 us and 1.13, 0.25 and 1.94 dB at 1 us. The
   model (model/loop.py, calibrated to the stability bench within 3.1
   degrees at tt) gives 8.0 to 8.6 dB at 6 us for this loop with a 0.35 V
   window, so gain is the limit: each unit of gain costs about 1.2 degrees
   where the replica hands over, and a gain of 16 with this loop leaves
   55 degrees or less at ff_hot.

4.4 Remaining route
   The analysis points at the gain the phase margin allows, at M1's own
   noise, and at ss_cold, where the 6 us estimate on the kit's M1 noise is
   7.6 dB and the floor takes 3 dB more. A higher gain needs a second zero
   or a lower replica ratio at the hand-over without losing the schedule.

5. Offset and power rows
========================

Each attempt is listed with its figures (extracted core unless the
schematic is named).

5.1 Attempt 1
   First cut on the schematic: offset sigma 6.21 mV at 1 us and 1.39 mV at
   6 us at tt (3.78 and 2.32 mV at ss_cold, 5.85 and 1.34 mV at ff_hot),
   power 272 uW (1 us) and 232 uW (6 us) at tt against 240 uW. The replica's
   charge near the freeze set the 1 us spread (section 3.4), and the OTA ran
   all row long.

5.2 Attempt 2
   Second cut of the loop (OTA enabled only from the break after SHS to the
   end of the ramp, sample-holds at 2 uA) with the first-cut ramp
   generator: power 153.9 uW (1 us) and 178.2 uW (6 us) at tt, which meets
   the row; offset sigma 5.58 and 1.33 mV at tt, 10.3 and 7.6 mV at
   ss_cold, 4.0 and 1.2 mV at ff_hot. The first-cut edge's top released the
   replica's charge with the loop already slewing, and the reset level sat
   97 mV (1 us) and 44 mV (6 us) below VREF at tt.

5.3 Attempt 3
   Third-cut ramp generator in the column, whose two-phase hard reset
   releases the replica's charge inside the reset. Final CI run, 30
   samples: sigma 4.37 and 1.21 mV at tt (1 us and 6 us), 8.78 and
   8.25 mV at ss_cold, 2.65 and 1.08 mV at ff_hot; the reset level sits
   53.6 and 38.4 mV below VREF at tt. Power 153.9 uW (1 us) and 177.1 uW
   (6 us) at tt, within the row. The 6 us figures are within 2 mV at tt
   and ff_hot; at ss_cold both speeds spread by about 8 mV, with the loop at
   its slowest and with two samples 25 to 30 mV from the rest, and 14 of
   those runs start from ngspice's transient fallback (section 2.14).


6. Reset-noise model
====================

Each attempt is listed with its figures at tt on the extracted core
(estimates), against the noise bench's estimate of 7.13 dB (6 us) and
5.21 dB (1 us) before the kT/C reference was corrected (section 2.18).

6.1 M1 alone at the freeze point
   The corrected expression with K read at FD's closed-loop pole and R at
   the freeze gave 9.16 dB (6 us) and 8.97 dB (1 us), 2.0 and 3.8 dB above
   the estimate. Part of the cause is that the estimate's stationary
   variance holds about 0.05 kT/C from devices other than M1. The model now
   adds a closed-loop .noise of the other devices at the freeze to M1's
   term.

6.2 Noise entering inside the loop
   Referring the column line's noise to FD with FD held added only
   0.0075 kT/C, because holding FD shorts the follower's and select device's
   wideband noise coupled through the follower's gate, which is most of the
   other devices' part. This was replaced by the closed-loop .noise of 6.1.

6.3 Freeze point at 1 us
   With the other devices added, the freeze-point figure at 1 us was
   7.36 dB against 5.21 dB. M1 carries the loop's recovery current in the
   1 us window, so R rises slowly (an effective n of 5.3) and FD keeps part
   of the variance of the levels above the freeze. The model now carries the
   expression's variance along the edge at twice the closed-loop bandwidth,
   with the estimator's tracking, which gave 7.40 dB and 5.95 dB (errors
   0.27 and 0.75 dB), and 0.35 dB at ss_cold and 1.04 dB at ff_hot.

6.4 Freeze search at the top of the edge
   The first freeze search stopped at the top of the edge with "FD is
   already frozen", because the fast top segment outruns the loop for a
   while before the window. The freeze is now the last crossing of the
   closed-loop and frozen bandwidths.

6.5 Agreement after the reference fix
   With C_FD read at the loop's level (section 2.18) both figures moved
   together, and make model-sweep gave errors of 0.82 (tt), 0.37 (ss_cold)
   and 1.24 dB (ff_hot), each at 1 us. The model reads high at 1 us, where
   the window moves RST by about 40 mV in one closed-loop time constant and
   the quasi-static loop parameters are least accurate.

7. Sequencer and flow
=====================

7.1 First logic fault gave no overlap
   K2 released one clock late did not overlap K1, because the break already
   has an idle clock between K2 off and K1 on, so the two only met on one
   edge. The planted fault keeps K2 on through both clocks of the break,
   which overlaps K1 for one clock (tests/faults/k2_late.patch).

7.2 OTAEN window read from K2
   The testbench first took OTAEN's window from the K2 output itself, so a
   K2 that lagged by a clock moved the window and gave hundreds of false
   failures. In read rows the window now comes from the reference model's
   clock count.

7.3 Reset test frame started too early
   The reset test's 6 us frame never started, because its frame_start came
   while the 1 us row was still running (200 of 239 clocks) and the
   sequencer ignores frame_start then. The test now waits 300 clocks a row.

7.4 Icarus limits in the testbenches
   Icarus 13 does not support task arguments passed by ref, an unpacked
   array parameter of names, or the keyword before as a name, and Icarus 12
   rejects return inside a task. The testbenches pass bit positions in
   packed vectors, map indices to names in a function and avoid early
   returns, and build on both versions.

7.5 Worst slack over both corners only
   The flow's own final report gives the worst path over all corners, so
   neither corner could be judged alone. flow/corner_report.tcl writes each
   corner's worst setup and hold slack, which the flow bench reads.

8. Planted faults
=================

8.1 Replica of 600 fingers breaks the layout
   A replica of 600 fingers (a slipped zero) was the first choice for the
   fault that moves the model's alpha. With four rows of 150 the layout
   script leaves the replica's OUT bus unconnected to the OTA (LVS: 48 nets
   against 47). Eight rows (1200 fingers) and twenty (3000) are drawn and
   match. The cause in the generator was not looked into, and it is not
   mended, because the product draws 40 rows. The fault enters 1200 fingers
   in the schematic and in the layout's table, which LVS matches, and the
   phase margin falls to 31.9 degrees at tt (stability bench outside CI)
   and 25.2 degrees at ff_hot (a fault run outside CI); ss_cold keeps 79.6.
