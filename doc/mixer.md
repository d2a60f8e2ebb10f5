# mixer: four-phase passive mixer front end (design point and the rules ahead of the cells)

## 1. Design
The mixer is not built yet, and signoff/pending lists it as suiro:cell:mixer. This note holds its design point,
the LTI model behind it, the model's check against a simulation, and the rules that its cells must keep. The
structure and budgets are those of "Suiro architecture", section 6. The model is that of "Low Power Dual Mode
Bluetooth 5.1/Bluetooth Low Energy Receiver Design", section 4.3.2, and the divider and the 25 % clock
generation follow its section 4.3.5.

The RF pin drives four switches of the quad (doc/quad.md), each of which connects it to one baseband load for a
quarter of the LO period. Each load is R_B parallel C_B to VSS, built from resarray (B, four 586 Ohm rppd
segments in parallel) and caparray_30p (50 cap_cmim units). I is BBIP - BBIN and Q is BBQP - BBQN.

## 2. LTI model
suiro/model.py holds equations 4.3 to 4.12 of the thesis for an odd LO harmonic n, with complex numbers
throughout. The baseband load enters as Z_B = R_B || C_B at the IF, in place of the thesis's R_B, so that
Z_in = R_sw + gamma Z_B || R_sh with gamma = 2 / (n pi)^2 and R_sh = 4 gamma / (1 - 4 gamma) (R_a + R_sw).
The noise factor follows equation 4.10 with the real branch gamma R_B, as the thesis's Appendix B script does.

model.response() solves the charge balance of equation 4.1 for each output on its own and returns phasors per
volt of source EMF: the RF pin's voltage and current at n f_LO + f_IF and the four outputs at the IF. The gain is
the bench's own figure, the smaller of |I| and |Q| over the pin's amplitude. With all four switches on, the result
equals equation 4.12 to round-off. Because each output takes charge only in its own quarter period, a switch that
never turns on leaves its output at zero and the pin open for that quarter. The differential output that it
belongs to then falls to half, and the pin draws three quarters of the clean mixer's current. A tone above f_LO gives Q leading I by 90 degrees, and one below it
gives Q lagging.

The inputs and the values that the model accepts are listed below. A missing input, one that is not a real
number, or one outside its range raises ModelError naming it.

| input | unit | accepted |
|-------|------|----------|
| n     |      | odd whole number, 1 or more |
| R_a   | Ohm  | finite, above 0 |
| R_sw  | Ohm  | finite, 0 or more |
| R_B   | Ohm  | finite, above 0 |
| C_B   | F    | finite, 0 or more |
| f_IF  | Hz   | finite, negative for a tone below n f_LO |
| on    |      | four booleans, at least one true, and a non-zero f_IF when one is false |

tests/test_model.py checks gamma for n = 1 and 3, the R_sh ratio of 43.23 between them, equation 4.10 against a
line-for-line copy of the Appendix B script at three R_B, equation 4.3 at five harmonics and 4.5 at three. The
limiting cases, each against its closed-form value, are R_sw = 0 (gain pi / sqrt 2, 6.93 dB, whatever R_B), C_B = 0 and f_IF = 0
(both give the real R_in of equation 4.11, 47.596 Ohm at R_sw = 20 Ohm and R_B = 150 Ohm) and a shorted baseband
(Z_in = R_sw). Each accepted range has a case just inside and one just outside.

## 3. Design point
The design point takes the cells as they are built. R_sw is quad_ron of the extracted 40 um quad
(doc/quad.md, section 4), R_B is resarray's B (doc/resarray.md, section 8), and C_B is caparray_30p, 50 units of
doc/caparray.md, section 6, plus its 88.9 fF of wiring. C_RF is the capacitance at the extracted quad's RF
node with G0 on and every other node at AC ground (section 4). The model takes C_RF as a shunt at the pin,
where it moves only S11. The inputs at each corner are listed below, with the schematic quad's values for 0.2.

| corner | R_sw, extracted | R_B | C_B | C_RF, extracted | R_sw, schematic | C_RF, schematic |
|---|---|---|---|---|---|---|
| tt | 20.08 Ohm | 149.226 Ohm | 30.25 pF | 140.8 fF | 15.54 Ohm | 116.1 fF |
| ss_hot | 25.99 Ohm | 164.410 Ohm | 33.26 pF | 146.5 fF | 21.45 Ohm | 116.9 fF |
| ff_cold | 17.07 Ohm | 134.620 Ohm | 27.24 pF | 136.8 fF | 12.54 Ohm | 116.3 fF |

suiro/design_point.py holds these inputs. `python -m suiro.design_point` prints the tables of this section, in
order, and checks the design conditions. tests/test_design_point.py runs it in `make test` and fails when the
tables here differ from its output in any line, a stale or missing row or table included. The model's figures for the extracted quad are listed below, for the clean design, for
the switch cut to a quarter (4 R_sw) and for P1's switch never on. The model's gain does not depend on f_LO, and
C_RF moves S11 by about 0.2 dB across the band.

| corner | case | R_sw | Z_in | gain | S11, 2.399 GHz | S11, 2.441 GHz | S11, 2.482 GHz |
|---|---|---|---|---|---|---|---|
| tt | clean | 20.08 Ohm | 47.5 - j0.71 Ohm | +2.17 dB | -23.82 dB | -23.71 dB | -23.61 dB |
| tt | quarter | 80.32 Ohm | 109.0 - j0.77 Ohm | -4.67 dB | -8.46 dB | -8.46 dB | -8.45 dB |
| tt | dead | 20.08 Ohm | 80.0 - j0.94 Ohm | -5.88 dB | -12.37 dB | -12.35 dB | -12.34 dB |
| ss_hot | clean | 25.99 Ohm | 56.2 - j0.94 Ohm | +1.54 dB | -21.10 dB | -21.02 dB | -20.95 dB |
| ss_hot | quarter | 103.96 Ohm | 135.6 - j1.04 Ohm | -5.70 dB | -6.61 dB | -6.61 dB | -6.60 dB |
| ss_hot | dead | 25.99 Ohm | 91.6 - j1.25 Ohm | -6.22 dB | -10.38 dB | -10.37 dB | -10.37 dB |
| ff_cold | clean | 17.07 Ohm | 42.0 - j0.52 Ohm | +2.40 dB | -19.80 dB | -19.76 dB | -19.72 dB |
| ff_cold | quarter | 68.28 Ohm | 94.2 - j0.57 Ohm | -4.29 dB | -10.08 dB | -10.07 dB | -10.07 dB |
| ff_cold | dead | 17.07 Ohm | 72.6 - j0.70 Ohm | -5.89 dB | -14.19 dB | -14.17 dB | -14.16 dB |

The design conditions are checked at every corner and f_LO with the margins listed below. They judge the clean
mixer alone.

| condition | corners | limit |
|---|---|---|
| clean gain | tt, ss_hot, ff_cold | 0 dB or more (3 dB above the row) |
| clean S11 | tt, ss_hot, ff_cold | -15 dB or less (5 dB below the row) |
| R_B at tt | tt, ss_hot, ff_cold | between the worst-corner S11 optima with and without the edge allowance |

The clean margins hold back what the model leaves out. A plan sketch with 40 ps gate edges read the real part of
Z_in about 10 Ohm above the model at ss_hot and S11 several dB worse (design review E8), and the whole mixer adds
its own wiring. Every condition holds. The clean design keeps 4.54 dB of gain margin at ss_hot and S11 of
-19.72 dB or better at every corner.

R_B is chosen for S11, the row that the model is least sure of. Gain and the noise figure both improve as R_B
rises, but slowly, while S11 has an optimum. At low R_B, Z_in at ff_cold falls under 50 Ohm, and at high R_B,
Z_in at ss_hot rises over it, so the worst-corner S11 is lowest where the two corners cross. The table below
scales R_B at tt to each corner with the kit's rppd corners and gives the worst S11 over the three corners and
f_LO of the rows, the same with the 10 Ohm of E8 added in series with Z_in at ss_hot (the edge allowance), the
least gain over the corners, and the noise figure of equation 4.10 at tt, where the stretch row nf_dsb is
judged.

| R_B at tt | worst S11 | worst S11, edge allowance | least gain | noise figure, tt |
|---|---|---|---|---|
| 100.0 Ohm | -14.30 dB | -14.30 dB | -0.09 dB | 8.18 dB |
| 125.0 Ohm | -16.90 dB | -16.90 dB | +0.86 dB | 7.49 dB |
| 131.0 Ohm | -17.57 dB | -17.56 dB | +1.05 dB | 7.35 dB |
| 149.2 Ohm | -19.72 dB | -16.13 dB | +1.54 dB | 6.97 dB |
| 155.0 Ohm | -20.31 dB | -15.74 dB | +1.68 dB | 6.86 dB |
| 175.0 Ohm | -18.33 dB | -14.55 dB | +2.10 dB | 6.53 dB |
| 200.0 Ohm | -16.38 dB | -13.35 dB | +2.52 dB | 6.18 dB |

The worst-corner S11 is lowest at 155 Ohm by the model and at 131 Ohm with the edge allowance. The slower edges
at ss_hot raise Z_in there, so they move the optimum down, and the real optimum lies between the two. R_B must
lie in that bracket, and within it the upper end is taken, because the noise figure falls by about 0.02 dB and
the gain rises by about 0.02 dB per ohm. resarray's B, four 2 x 4.3 um rppd segments in parallel, gives
149.2 Ohm at tt. It lies 0.6 dB from the model's best worst-corner S11 and 1.4 dB from the best with the
allowance, and gives 0.11 dB more noise figure than 155 Ohm. The LO-path issue replaces the allowance with the
mixer's own edges, and the bracket is drawn again from them. C_B sets only the baseband corner,
1 / (2 pi C_B (R_B || 4 (R_a + R_sw))) = 54 MHz at tt. At 1 MHz it changes the gain by less than 0.001 dB and
adds the 0.71 Ohm of reactance seen in Z_in at tt. Its 30 pF serves the out-of-band rejection that the iip3
bench will judge.

Equation 4.10 gives the noise figures of the clean design listed below.

| corner | R_sw | R_B | noise factor | noise figure |
|---|---|---|---|---|
| tt | 20.08 Ohm | 149.2 Ohm | 4.977 | 6.97 dB |
| ss_hot | 25.99 Ohm | 164.4 Ohm | 5.341 | 7.28 dB |
| ff_cold | 17.07 Ohm | 134.6 Ohm | 4.953 | 6.95 dB |

The baseband resistors set most of it. At tt the term (R_a + R_sw)^2 / (gamma R_B R_a) gives 3.25 of the 3.98 of
excess noise factor, R_sw 0.40 and R_sh 0.33. The stretch row nf_dsb will be measured by the noise bench.

The planted faults are checked on the design chosen for its rows and never bound it. A fault that the chosen
design lets pass stays in signoff/pending as not caught, with its analysis, and the design stands. The model
counts a fault as caught when it misses its row by the margins listed below, so that a catch does not rest on
a fraction of a dB (design review R10).

| fault | corners | caught when |
|---|---|---|
| quarter-width gain | tt, ss_hot | -4 dB or less (1 dB below the row) |
| quarter-width S11 | tt, ss_hot | -9 dB or more (1 dB above the row) |
| dead-switch gain | tt, ss_hot | -4 dB or less |

The table below gives the fault cases at tt and f_LO = 2.441 GHz against the same R_B.

| R_B at tt | quarter gain, tt | quarter S11, tt | dead gain, tt |
|---|---|---|---|
| 100.0 Ohm | -7.23 dB | -9.38 dB | -7.77 dB |
| 125.0 Ohm | -5.77 dB | -8.88 dB | -6.67 dB |
| 131.0 Ohm | -5.47 dB | -8.77 dB | -6.46 dB |
| 149.2 Ohm | -4.67 dB | -8.46 dB | -5.88 dB |
| 155.0 Ohm | -4.44 dB | -8.36 dB | -5.72 dB |
| 175.0 Ohm | -3.72 dB | -8.06 dB | -5.23 dB |
| 200.0 Ohm | -2.97 dB | -7.71 dB | -4.72 dB |

The model catches every fault for R_B at tt from 119 to 166 Ohm, so the chosen 149.2 Ohm is caught with room
on both sides. The quarter-width switch misses gain by 1.67 dB and S11 by 1.54 dB at tt, and the dead switch
misses gain by 2.88 dB at tt. Below 119 Ohm the quarter-width switch's Z_in falls toward 50 Ohm far enough that
its S11 at tt comes under -9 dB, and above 166 Ohm its gain at tt comes within 1 dB of the row. These limits are
printed beside the choice as a check and were not used to choose R_B.

At 0.2 the faults are judged on the schematic (architecture section 8), whose quad reads 15.54 Ohm at tt. The
model's figures with the schematic's R_sw and C_RF are listed below.

| corner | case | R_sw | Z_in | gain | S11, 2.399 GHz | S11, 2.441 GHz | S11, 2.482 GHz |
|---|---|---|---|---|---|---|---|
| tt | clean | 15.54 Ohm | 42.8 - j0.70 Ohm | +3.02 dB | -20.78 dB | -20.74 dB | -20.70 dB |
| tt | quarter | 62.16 Ohm | 90.6 - j0.76 Ohm | -3.13 dB | -10.63 dB | -10.62 dB | -10.61 dB |
| tt | dead | 15.54 Ohm | 73.8 - j0.93 Ohm | -5.23 dB | -13.98 dB | -13.97 dB | -13.95 dB |
| ss_hot | clean | 21.45 Ohm | 51.5 - j0.93 Ohm | +2.25 dB | -25.12 dB | -25.00 dB | -24.89 dB |
| ss_hot | quarter | 85.80 Ohm | 117.3 - j1.02 Ohm | -4.49 dB | -7.82 dB | -7.82 dB | -7.81 dB |
| ss_hot | dead | 21.45 Ohm | 85.3 - j1.24 Ohm | -5.66 dB | -11.46 dB | -11.45 dB | -11.44 dB |
| ff_cold | clean | 12.54 Ohm | 37.3 - j0.52 Ohm | +3.37 dB | -16.34 dB | -16.33 dB | -16.32 dB |
| ff_cold | quarter | 50.16 Ohm | 75.8 - j0.56 Ohm | -2.48 dB | -13.47 dB | -13.46 dB | -13.45 dB |
| ff_cold | dead | 12.54 Ohm | 66.4 - j0.69 Ohm | -5.16 dB | -16.43 dB | -16.42 dB | -16.40 dB |

There the quarter-width switch misses gain at tt by only 0.13 dB, passes S11 at tt (-10.62 dB), and passes
both at ff_cold. At ss_hot it misses gain by 1.49 dB and S11 by 2.18 dB, so on the schematic the two
switch_w_quarter faults are caught by the ss_hot corner of the rf bench (design review T2).

## 4. Model against a simulation
`make char-lti` runs benches/char/lti_check.sh. It extracts the quad into its run folder, measures R_on of the
four switches (lti_ron.sp, DC, 1 mV across) and the RF node capacitance (lti_crf.sp, AC at 2.442 GHz, outputs and
gates at AC ground) of both netlists at every corner, and runs lti_quad.sp on the schematic quad at tt and ss_hot.
That deck drives the four gates with ideal 25 % pulses of 5 ps edges at f_LO = 2.441 GHz, whose 50 % points lie a
quarter period apart, loads each output with the corner's R_B and C_B, and feeds a 10 mV tone at f_LO + 1 MHz
through 50 Ohm. After 30 ns of settling, ten baseband time constants, it records one whole IF period of 1 us at
a 2 ps step limit. lti_check.py takes the phasors over that window with suiro.measure.phasor, which integrates
the piecewise-linear waveform exactly and so needs no resampling. The gain, Z_in and the phase of Q relative to I
are compared with the model at the R_sw and C_RF of the same netlist and corner. The check passes at tt when
gain agrees within 0.5 dB, Z_in within 10 % and the phase of Q within 5 degrees. ss_hot is printed but not gated.

The figures of run build/char/lti/20261220T093536Z (`make char-lti` at a1d87e6) are listed below.

| figure | tt, simulated | tt, model | ss_hot, simulated | ss_hot, model |
|--------|---------------|-----------|-------------------|---------------|
| R_sw (lti_ron) | 15.54 Ohm | | 21.45 Ohm | |
| C_RF (lti_crf, G0 on) | 116.1 fF | | 116.9 fF | |
| gain | +2.90 dB | +3.02 dB | +2.12 dB | +2.25 dB |
| Z_in | 42.23 - j4.93 Ohm | 42.47 - j3.93 Ohm | 50.86 - j6.72 Ohm | 50.86 - j5.61 Ohm |
| Z_in, model without C_RF | | 42.82 - j0.70 Ohm | | 51.47 - j0.93 Ohm |
| S11 | -20.03 dB | -20.74 dB | -23.48 dB | -25.00 dB |
| phase of Q relative to I | +89.99 degrees | +90 degrees | +90.02 degrees | +90 degrees |
| I/Q amplitude ratio | 0.998 | 1 | 1.000 | 1 |

The check passes. Gain agrees within 0.12 dB at tt and 0.13 dB at ss_hot, and Z_in within 2.4 % and 2.2 %.
Without C_RF the model's Z_in is 10.0 % and 11.3 % off, nearly all of it reactance, so the RF node's capacitance
must stay in the model (design review T1). What remains is about 1 Ohm of extra capacitive reactance in the
switched circuit, 0.7 dB of S11 at tt and 1.5 dB at ss_hot. tests/test_lti_check.py shows that a factor of 2 in
gain or Z_in, or Q and its complement swapped, fails the check.

The RF node capacitance and the on-resistance of both netlists are listed below, from the same run. The
design point of section 3 takes the extracted crf_on.

| netlist | corner | R_on, mean of four | C_RF, G0 on | C_RF, all gates off |
|---------|--------|--------------------|-------------|---------------------|
| extracted | tt      | 20.08 Ohm | 140.8 fF | 151.6 fF |
| extracted | ss_hot  | 25.99 Ohm | 146.5 fF | 154.0 fF |
| extracted | ff_cold | 17.07 Ohm | 136.8 fF | 150.0 fF |
| schematic | tt      | 15.54 Ohm | 116.1 fF | 104.4 fF |
| schematic | ss_hot  | 21.45 Ohm | 116.9 fF | 106.0 fF |
| schematic | ff_cold | 12.54 Ohm | 116.3 fF | 103.8 fF |

The extracted R_on agrees with doc/quad.md to 0.01 Ohm. The extracted RF node holds 141 fF at tt, under half of
the 0.3 pF that "Suiro architecture", section 6.2, assumed, so S11 at the design point reads about 5 dB better
than there. The mixer's own RF wiring is not in it yet.

Two more runs of the same decks read crf_on 0.8 to 1.2 % higher at each corner and every other figure but the
CPU times the same: build/char/lti/20261220T093149Z, from a working copy before a1d87e6, and
build/char/lti/20261220T093812Z, after the char scripts took their kit settings from benches/char/kit.sh. Each
extraction of the same layout held a different resistor network, so C_RF is known to about 1 %, which moves S11
by less than 0.1 dB.

The schematic quad's transient of 1.03 us took 40.8 CPU-s at tt (656181 time points) and 46.6 CPU-s at ss_hot,
0.66 and 0.75 CPU-min per microsecond at the 2 ps limit on one thread. The two other runs took 33.1 and 38.1 CPU-s,
and 42.8 and 37.5 CPU-s.

The mixer's benches do not run whole IF periods. Their phase-stepped snapshots, the time step, the simulator's
tolerance and the settling windows, and the replay of one whole mixer sign-off are in doc/measure.md.

## 5. lo_div2, the divide-by-two
The divider has no reset, so it must divide from every state that it can power up in, at every corner. A state
that holds still is a dead LO.

A ring I -> Q -> Ib -> Qb -> I of four clocked inverters on alternate clock phases has four inversions. Started at
I = Ib = 0 and Q = Qb = 1, every stage already holds the inverse of its input, so no clock edge changes a node.
Keepers hold that state too, and the mixer has no LO. A bench that starts from a complementary state passes every
row and never shows it (design review D1, doc/design_review.rst).

lo_div2 must therefore hold I against Ib and Q against Qb with cross-coupled inverters strong enough to break an
equal state within one clock period, or have every state on its divide-by-two cycle. The bench lo_start starts it
from I = Ib = 0 with Q = Qb = 1, from I = Ib = 1 with Q = Qb = 0, and from the plain operating point, each seeded
with 1 mV on I - Ib and Q - Qb in both signs. It prints lo_start.divides = 1 only when, from 10 ns on, P0 to P3
rise in order a quarter period apart, no two are high at once, and |I - Ib| exceeds 0.8 vdd. The row lo_start
(min 1, every corner) comes with lo_div2, and signoff/pending holds it as mixer:spec:lo_start until then.

## 6. Start state of a working divider
A divider that divides from every start state may still start in either of its phases. That turns all four phases
together by a multiple of 90 degrees and changes no figure of one run. Every bench other than lo_start starts the
divider by .ic in one fixed state on its cycle, the same in every run of a deck, because phase-stepped runs combine
only when their phases agree (design review E1).
