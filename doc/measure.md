# measure: figures of the mixer benches, and the step and windows they run at

## 1. Design
The mixer's benches print their figures from suiro/measure.py, which reads the raw files that the decks write
and turns waveforms into phasors. The rf, irr and leak benches use phase-stepped snapshots, because one whole IF
period of the extracted mixer costs more than CI can spend ("Suiro architecture", sections 6.4 and 6.5). The
iip3 bench keeps a coherent DFT of one whole IF period, as its row asks.

A deck runs three transients of one sample with the RF source's phase theta at 0, 120 and 240 degrees. Each
run settles for T_s and then gives one snapshot over a window of K whole LO periods. Over the window the 1 MHz
IF turns by less than 0.02 rad, so every baseband channel is taken as its mean over the window, and the RF
pin's voltage and current as their phasors at f_LO. Averaging over whole LO periods removes the LO ripple and
its harmonics. Each snapshot is split by how it turns with theta:

    x_k = W exp(j theta_k) + M exp(-j theta_k) + F

W is the wanted term, M the image term and F the fixed term (DC offset at baseband, LO leakage at the pin).
For the steps of 0, 120 and 240 degrees, W = (1/3) sum x_k exp(-j theta_k). A real baseband channel has
M = conj(W), and its tone's phasor is 2W. The wanted terms of the pin and of I and Q are all referred to the
window's centre and carry the same window average, so their ratios are the mixer's transfer functions.

The three runs of a deck combine only when the LO started in the same state in each (design review E1).
phase_stepped() therefore takes P0's phase at f_LO over each window and fails when two runs differ by more than
1 degree. stepped() holds P0's phase to the same 1 degree over every window of every run.

The figures follow the rows of mixer.limits.toml. The conversion gain is the smaller of |I| and |Q| over the
pin's amplitude at f_LO + 1 MHz. S11 is taken against 50 Ohm from the pin's voltage and the current into it.
The image rejection uses the I/Q amplitude ratio g = |Q| / |I| and the phase error
dphi = wrap(phi_Q - phi_I - 90 degrees) into (-180, 180], with no absolute value and no folding:

    IRR = (1 + 2 g cos(dphi) + g^2) / (1 - 2 g cos(dphi) + g^2)

A swapped quadrature (Q lagging I) reads far below 0 dB. The out-of-band IIP3 takes the IM3 output of each
channel at 1 MHz from the DFT of the two-tone record, refers it to the input through that channel's in-band gain
at 1 MHz (output phasor per volt of source EMF, from a phase-stepped run in the same deck), and reports the
worse channel:

    IIP3 = P_in + (P_in - P_IM3,in) / 2,   P_IM3,in = P_IM3,out - G_av

P_in is the available power of one tone. The tones' own outputs lie in the loads' stopband and are never the
reference (design review R4).

## 2. Functions
The functions of suiro/measure.py are listed below. Every phasor follows x(t) = Re{X exp(j 2 pi f t)}.

| function | returns |
|----------|---------|
| read_raw(path, names) | time and the named vectors of an ngspice raw file (v(x) and i(v) names) |
| log_figure(log, name) | the last `name = number` line of an ngspice log |
| lo_window(t_settle, f_lo, periods) | start and end of a window of whole LO periods |
| phasor(t, x, f, t0, t1) | exact phasor of the piecewise-linear waveform at f |
| mean(t, x, f_lo, t0, t1) | exact mean over whole LO periods |
| coherent_dft(t, x, f, t0, t1, points) | phasor at f from a DFT of the record resampled onto a uniform grid |
| terms(values, steps_deg) | wanted, image and fixed terms of three snapshots |
| settled(values, t_centres, f_if) | limit of a wanted term from three windows in a row (Aitken's delta-squared step) |
| snapshot(w, f_lo, t0, t1) | pin phasors at f_LO, means of I and Q, P0's phase, of one run |
| phase_stepped(snaps) | wanted pin phasors, I and Q tones and the pin's fixed term of three runs |
| stepped(waves, f_lo, f_if, t_settle, periods, windows) | the same from one window, or from three windows in a row taken to their settled limit |
| mixer_figures(p) | gain_db, s11_db, ratio_db and quadrature_deg |
| gain_db, s11_db, irr_db, quadrature_error_deg | the figures of section 1 |
| available_dbm(emf), iip3_dbm(p_in, im3, gain) | available power and IIP3, the worse of the channels |

The default grid of coherent_dft is the power of two whose step lies at or below the median simulator step.
settled() turns each window's term back by the IF, so that a term that settles by one exponential approaches
its limit geometrically, and takes Aitken's step over the three values.

Every input is refused with MeasureError when it cannot give a figure. The refusals are listed below.

| input | refused when |
|-------|--------------|
| raw file | missing, unreadable, lacking a named vector, or holding a non-finite sample |
| log | missing, lacking the figure, or giving it as no finite number |
| waveform | of unequal lengths, shorter than two points, non-finite, or with time running backwards |
| window | outside the waveform, or not a whole number of periods of f (1e-6 of a cycle) |
| snapshots | not three, not finite, or at phases that do not separate the three terms |
| LO phases | fewer than two, or spread over more than 1 degree |
| settling windows | not three, not equally spaced in time order, or not settling |
| figures | a zero or non-finite phasor, Z_0 not above 0, or I and Q in exact quadrature with equal amplitudes (no finite IRR) |
| DFT grid | fewer than four points, or too few to hold the record's periods of f |

## 3. Tests
tests/test_measure.py runs every function on synthetic waveforms with known answers, on a 2 ps grid whose
points are moved at random by up to a quarter step. The cases are listed below.

| case | known answer |
|------|--------------|
| pin with a wanted tone at f_LO + 1 MHz, an image tone at f_LO - 1 MHz, LO leakage and a 2 f_LO term | all three terms within 5e-6 V |
| baseband channel with a tone, an offset and LO ripple | tone and offset, image term the conjugate |
| three runs of a mixer with known pin, I and Q phasors | gain, S11, I/Q ratio and phase |
| the LTI model's response | gain, S11 and phase of the model itself |
| one run's LO started half a period late | refused |
| IRR with Q leading (0.5 % and 0.3 degrees) and Q lagging | the closed form, and below -40 dB |
| gain error and phase error each just inside and just past 30 dB, in both orders and signs | pass and miss |
| IIP3 of y = x - 0.5 x^3 behind a first-order low-pass at 10 MHz, tones at 50 and 99 MHz | 4/3 a1/a3 within 0.05 dB |
| the same IIP3 referred to the tones' own output at 50 MHz | more than 5 dB off, so that reference fails |
| unequal I and Q amplitudes, and unequal I and Q IM3, in both orders | the worse channel |
| a settling exponential turning at the IF | the limit to 1e-12 |
| a second, slower settling (a tenth of the tone, 40 ns) beside the first | refused or right; a listed miss, 7 % off with no error |
| S11 just either side of -10 dB, and the current reversed | the side, and above 0 dB |
| a tone between DFT bins, and the DFT against the exact phasor | zero, and agreement within 2e-6 |

tests/test_snap_check.py, tests/test_step_study.py and tests/test_replay.py cover the scripts of sections 4 to
6: a case just past each tolerance, the cheaper of two agreeing choices in both orders, the schedule of unequal
runs in every order, and missing or garbled inputs.

## 4. Snapshots against a whole-period DFT
`make char-snap` runs benches/char/snap_check.sh. Its deck (benches/char/snap_quad.sp) drives the schematic quad
with the ideal 25 % gate pulses of doc/mixer.md, section 4 (5 ps edges, f_LO = 2.441 GHz), loads each output with
R_B and C_B of the design point at tt, and feeds a 10 mV tone at f_LO + 1 MHz through 50 Ohm. One ngspice run
holds four transients, set by alterparam and reset: three snapshot runs of 44 ns with the source at 0, 120 and
240 degrees, and one run of 1.03 us at 0 degrees. Every transient runs at a 2 ps step limit and at the rf and irr
benches' reltol of 1e-4 (section 5). snap_check.py takes the DFT figures from the last 1 us of the long run, a
whole IF period, and the snapshot figures from the benches' own windows. The check passes when gain agrees within
0.05 dB, the phase of Q relative to I within 0.05 degrees and S11 within 0.5 dB.

The figures of run build/char/snap/20261220T165524Z (`make char-snap` at 97f1569) are listed below. The
last column is a single window after 25 ns, printed and not gated.

| figure | DFT of one IF period | snapshots, T_s = 2 ns, three windows | difference | tolerance | one window after 25 ns |
|--------|----------------------|--------------------------------------|------------|-----------|------------------------|
| gain | +2.8977 dB | +2.8983 dB | +0.0006 dB | 0.05 dB | +2.8976 dB |
| S11 | -20.0366 dB | -20.0398 dB | -0.0031 dB | 0.5 dB | -20.0429 dB |
| phase of Q relative to I | 90.0050 degrees | 90.0321 degrees | +0.0272 degrees | 0.05 degrees | 90.0089 degrees |

The check passes. The four transients took 70.8 CPU-s in all. The gain and S11 of the DFT agree with the run of
doc/mixer.md, section 4 (+2.90 dB and -20.03 dB at the default reltol), and a factor of 2 in gain or a swapped
Q would stand far outside the tolerances.

A first run at ngspice's default reltol of 1e-3 (build/char/snap/20261220T160655Z, same deck without the
options line) failed this check. Over single windows of eight LO periods its phase of Q relative to I wandered
between 89.94 and 90.07 degrees as the window moved from 8 to 40 ns, and S11 lay up to 0.09 dB off after 20 ns,
while the DFT of the whole period read 89.994 degrees and -20.039 dB. The wander, about 1e-3 rad, is of the order of reltol, and a window of 3.3 ns
averages little of it, where a whole IF period averages it out. A scratch run at reltol 1e-5 (not kept) read the
same windows smoothly, within 0.002 degrees of its own DFT at 40 ns. The simulator's tolerance therefore became
the study's second variable (design review W1).

## 5. Step and window study
Pulse sources force a time point at every edge and hide timing error, so the step is chosen on a circuit whose
edges come from gates (design review E4). benches/char/step_lo.sp holds the extracted quad, driven by extracted
cells of the logic primitive from four sine sources at f_LO, and the loads R_B and C_B of the design point at tt.
Each sine (I, Ib, Q, Qb, Q lagging I by a quarter period) is squared up by an inv_drive, whose line feeds four
NOR2 inputs. Each phase P0 to P3 is two nor2 in parallel, then four inv in parallel and one inv_drive on its
switch gate. Input A of every NOR2 takes the line that starts its pulse, so that the four pulses see one stack
order. The circuit holds 168 devices (40 in the quad, 128 in the LO path). It stands in for the LO path, which
its own issue sizes.

`make char-step` runs benches/char/step_study.sh. It extracts the four cells with `signoff extract` into its run
folder and runs, one ngspice thread each and JOBS at a time, two sets of transients at tt.

- Snapshot runs of 34 ns, with the 10 mV tone at 0, 120 and 240 degrees, at step limits of 1, 2, 5 and 10 ps and
  reltol 1e-3, 1e-4 and 1e-5: 36 runs.
- Two-tone records of 1.03 us, two tones of -20 dBm available power each at f_LO + 50 and f_LO + 99 MHz: 1, 2, 5
  and 10 ps at reltol 1e-3, and 2, 5 and 10 ps at 1e-4.

step_study.py reads the snapshots over windows of K = 8 LO periods (3.28 ns) after settling times T_s of 2 to
25 ns, each from one window and from three windows in a row taken to their settled limit (section 2). The
reference is the 1 ps run at reltol 1e-5, one window after 30 ns, where the baseband residue is about
e^(-30/2.95), 4e-5. Every other reading is compared with it: gain, S11 and the I/Q amplitude ratio in dB, and
the phase of Q relative to I in degrees.

A bench takes the cheapest deck whose figures stay within 0.05 dB and 0.05 degrees of the reference, judged on
the figures its rows read: gain and S11 for rf, I/Q ratio and phase for irr. A step and reltol qualify only when
every three-window reading of theirs agrees, at every T_s. Extrapolation takes out the settling, so what remains
is the simulator's error, and one lucky window cannot carry a step. A settling time qualifies when it and every
longer one with the same windows agree. Decks whose CPU times lie within 10 % of each other are not told apart,
and of those the one with the smallest worst error is taken. The iip3 record is judged on IIP3 against the 1 ps
record at 1e-3, each referred by the reference's in-band gain.

The run is build/char/step/20261220T161124Z: the simulations of `make char-step` at 388859f, with JOBS = 7 on the
8-core machine, and the figures of step_study.py at 7239d39 (step_study.txt in the run folder). The 43 runs took
16368 CPU-s, 4.5 CPU hours, and the 1 ps record alone 4840 CPU-s.

The reference reads +0.770 dB of gain, -20.561 dB of S11, -0.173 dB of I/Q ratio and 89.943 degrees of phase of Q
relative to I. The same extracted quad under the ideal pulses of section 4 read +2.01 dB of gain and an I/Q ratio
of 0.004 dB (scratch run, not kept). In the reference run the stand-in's edges on G0 rise in 46.9 ps and fall in
43.4 ps from 10 to 90 % of 1.2 V, and those on G1 in 56.6 and 48.3 ps, against 5 ps there. Its I/Q imbalance is
not explained yet (design review W3). The cost of each step and reltol, and the
worst error of its three-window readings over every T_s from 2 to 20 ns (dB, and degrees for the phase), are
listed below. CPU time is ngspice's total analysis time, summed over the three runs and divided by their
simulated time.

| step | reltol | CPU-min per us | points per LO period | gain error | S11 error | I/Q ratio error | I/Q phase error |
|------|--------|----------------|----------------------|------------|-----------|-----------------|-----------------|
| 1 ps | 1e-3 | 88.4 | 410 | 0.0007 | 0.0053 | 0.0005 | 0.0079 |
| 2 ps | 1e-3 | 46.1 | 205 | 0.0003 | 0.0042 | 0.0001 | 0.0014 |
| 5 ps | 1e-3 | 19.0 | 82 | 0.0016 | 0.0184 | 0.0005 | 0.0040 |
| 10 ps | 1e-3 | 11.2 | 41 | 0.0169 | 0.1960 | 0.0067 | 0.0792 |
| 1 ps | 1e-4 | 84.6 | 410 | 0.0002 | 0.0027 | 0.0001 | 0.0012 |
| 2 ps | 1e-4 | 42.6 | 205 | 0.0003 | 0.0042 | 0.0001 | 0.0014 |
| 5 ps | 1e-4 | 18.4 | 82 | 0.0012 | 0.0147 | 0.0002 | 0.0031 |
| 10 ps | 1e-4 | 13.9 | 57 | 0.0253 | 0.1064 | 0.0448 | 0.1062 |
| 1 ps | 1e-5 | 85.1 | 410 | 0.0002 | 0.0027 | 0.0001 | 0.0012 |
| 2 ps | 1e-5 | 39.5 | 205 | 0.0003 | 0.0042 | 0.0001 | 0.0014 |
| 5 ps | 1e-5 | 34.5 | 159 | 0.0051 | 0.0175 | 0.0030 | 0.0239 |
| 10 ps | 1e-5 | 35.6 | 167 | 0.0053 | 0.0215 | 0.0033 | 0.0264 |

At 1e-5 the step above 2 ps no longer sets the time points, and the tolerance's own step control holds about
160 points per LO period, so 5 and 10 ps cost 1.9 and 2.6 times as much as at 1e-4. At 10 ps the readings
wander from one T_s to the next (design review W2). The errors of the chosen step and reltol against T_s, one
window and three, are listed below, in dB and degrees.

| T_s | gain, one window | S11 | I/Q ratio | I/Q phase | gain, three windows | S11 | I/Q ratio | I/Q phase |
|-----|------------------|-----|-----------|-----------|---------------------|-----|-----------|-----------|
| 2 ns | 2.6047 | 0.0528 | 0.2642 | 0.5889 | 0.0010 | 0.0101 | 0.0000 | 0.0024 |
| 4 ns | 1.1788 | 2.0114 | 0.1239 | 0.2620 | 0.0010 | 0.0115 | 0.0002 | 0.0026 |
| 6 ns | 0.5725 | 1.4780 | 0.0647 | 0.1324 | 0.0010 | 0.0126 | 0.0001 | 0.0026 |
| 8 ns | 0.2871 | 0.8417 | 0.0351 | 0.0717 | 0.0012 | 0.0120 | 0.0000 | 0.0031 |
| 10 ns | 0.1456 | 0.4494 | 0.0193 | 0.0405 | 0.0010 | 0.0119 | 0.0002 | 0.0031 |
| 12 ns | 0.0743 | 0.2309 | 0.0107 | 0.0234 | 0.0010 | 0.0146 | 0.0000 | 0.0024 |
| 14 ns | 0.0376 | 0.1183 | 0.0059 | 0.0142 | 0.0012 | 0.0116 | 0.0000 | 0.0024 |
| 16 ns | 0.0190 | 0.0554 | 0.0033 | 0.0095 | 0.0009 | 0.0133 | 0.0002 | 0.0026 |
| 20 ns | 0.0043 | 0.0049 | 0.0010 | 0.0047 | 0.0012 | 0.0147 | 0.0001 | 0.0020 |
| 25 ns | 0.0001 | 0.0094 | 0.0003 | 0.0031 |  |  |  |  |

A single window needs T_s = 14 ns for gain and 20 ns for S11 within 0.05 dB, about seven baseband time constants
against the eight of the architecture's rule. The I/Q ratio and phase settle faster, within tolerance from
10 ns, because an incomplete settling scales I and Q nearly alike. Three windows taken to their limit agree from
T_s = 2 ns, with no error that grows as T_s shrinks, so the extrapolation takes out the settling and leaves the
simulator's own error. Each of their runs lasts 2 + 3 x 3.28 = 11.8 ns, against 13.3 ns (irr) and 23.3 ns (rf)
for one window.

The two-tone records are listed below. Each IIP3 refers the IM3 output of I and of Q to the input through the
reference's in-band gain of that channel (-4.683 dB for I and -4.856 dB per volt of source EMF for Q) and takes
the worse. The tones are -20.0 dBm each.

| step | reltol | IIP3 | against 1 ps | IM3 of I | IM3 of Q | CPU-min per us | points per LO period |
|------|--------|------|--------------|----------|----------|----------------|----------------------|
| 1 ps | 1e-3 | +12.461 dBm | reference | 20.16 uV | 20.52 uV | 78.3 | 410 |
| 2 ps | 1e-3 | +12.467 dBm | 0.006 dB | 20.12 uV | 20.49 uV | 40.1 | 205 |
| 5 ps | 1e-3 | +12.483 dBm | 0.022 dB | 20.05 uV | 20.41 uV | 16.3 | 82 |
| 10 ps | 1e-3 | +12.534 dBm | 0.073 dB | 19.71 uV | 20.17 uV | 9.8 | 41 |
| 2 ps | 1e-4 | +12.467 dBm | 0.006 dB | 20.12 uV | 20.49 uV | 39.7 | 205 |
| 5 ps | 1e-4 | +12.503 dBm | 0.042 dB | 19.93 uV | 20.32 uV | 16.8 | 82 |
| 10 ps | 1e-4 | +12.687 dBm | 0.226 dB | 19.87 uV | 18.07 uV | 12.5 | 52 |

By hand, the Q channel of the 1 ps record gives 20.518 uV / 0.5723 = 35.89 uV of source EMF, -84.92 dBm of
available power, and IIP3 = -20.0 + (-20.0 + 84.92) / 2 = +12.461 dBm, as printed. The I channel gives
+12.624 dBm.

The choices are listed below.

| bench | step | reltol | settling | CPU per deck | worst error against the reference |
|-------|------|--------|----------|--------------|-----------------------------------|
| rf (gain, s11), leak | 5 ps | 1e-4 | T_s = 2 ns, three windows of 8 LO periods, settled limit | 0.65 CPU-min (3 x 11.8 ns at 18.4 CPU-min per us) | 0.0012 dB gain, 0.015 dB S11 |
| irr | 5 ps | 1e-4 | the same | 0.65 CPU-min | 0.0002 dB ratio, 0.0031 degrees |
| iip3 record | 5 ps | 1e-3 | 30 ns, one IF period | 16.8 CPU-min (1.03 us at 16.3 CPU-min per us) | 0.022 dB |

At 5 ps, reltol 1e-3 costs within 4 % of 1e-4 (19.0 against 18.4 CPU-min per us), so the two are not told apart,
and 1e-4 is taken for its smaller worst error. It also keeps the ideal-pulse check of section 4 inside
tolerance, where 1e-3 failed. For the record, 5 ps at 1e-4 agrees as well (0.042 dB at 16.8 CPU-min per us), so
the iip3 deck may run its record and its in-band snapshots at the one reltol of 1e-4.

At ff_cold the chosen settings were run against a 1 ps, 1e-5 reference of their own (scratch folder
build/scratch_step/corners, same deck and cells, not kept): the worst three-window errors over T_s of 2 to 20 ns
were 0.0015 dB of gain, 0.014 dB of S11, 0.003 dB of ratio and 0.034 degrees. At ss_hot the study's LO path gives
no full pulse at 1.08 V (the reference read -28.5 dB of gain and -0.6 dB of S11), so no step is judged there.

The cost per device and time point at the chosen step is 34.94 CPU-s / 6808 points / 168 devices = 30.5 us
(snapshot run at 0 degrees), against 15 to 20 us for the extracted gates and 39 us for the extracted quad of
doc/logic.md, section 8, run one at a time. Their mix here would give about 23 us. The 1.35 times more is of the
size that doc/logic.md found between runs on a loaded machine, and no factor of 2 separates them.

## 6. Simulation cost of one whole mixer sign-off
benches/char/replay.py replays the run table of "Suiro architecture", section 6.5, at the costs and windows that
the study chose. Each deck is one ngspice process whose runs go one after another:

| decks | runs in each |
|-------|--------------|
| rf: 3 corners x 3 f_LO | three snapshot runs |
| leak: 3 corners | three snapshot runs |
| irr: 40 samples | three snapshot runs |
| iip3: 3 corners | one 1.03 us record and three snapshot runs |
| lopower and lo_start: 3 corners each | 50 ns |
| noise and iip3_ib at tt | a 1.05 us record; a record and three snapshot runs |
| faults switch_w_quarter_gain, switch_w_quarter_s11, lo_driver_open_gain | the rf decks, each |
| fault quadrature_swap | the irr decks |

The main checks run on -j slots, longest deck first. The faults follow, each with -j // 5 slots of its own
(five mixer faults, one of which, lo_driver_open_lvs, simulates nothing). When more decks run than there are
cores, they share the cores equally. The machine has 8 cores.

The replay of the study's choices and costs (build/char/step/20261220T161124Z/replay.txt, replay.py at 7239d39)
is listed below, in minutes of simulation. It holds 169.8 CPU-min in all.

| -j | main checks | faults | total | longest single deck |
|----|-------------|--------|-------|---------------------|
| 8  | 17.40 | 26.07 | 43.48 | 17.40 |
| 16 | 20.86 | 10.10 | 30.96 | 20.86 |
| 24 | 21.45 | 7.82 | 29.27 | 21.45 |
| 40 | 21.84 | 5.46 | 27.30 | 21.84 |

At -j 8 each fault has one core, and quadrature_swap runs its 40 irr decks one after another, 26.07 minutes that
put the whole run past the 40 minutes of "Suiro architecture", section 6.5 (design review W5). At -j 40 the
faults share all eight cores and the whole run replays at 27.30 minutes. The main checks grow with -j only
because the three iip3 records then share their cores with more decks. The longest deck, an iip3 deck, takes
21.84 minutes, under signoff's 30-minute run limit, and the iip3, noise and iip3_ib benches still set
minutes = 60 as planned.

Every deck scales with the cost per microsecond, so the mixer may cost up to 40 / 27.30 = 1.47 times the study
circuit per microsecond at -j 40 before it passes 40 minutes of simulation. Its builds, extraction, DRC and LVS,
and the rebuild in each fault's copy, come on top and are not replayed here. The mixer's LO path adds the input
buffer, the divider at 2 f_LO and extracted wiring to the study's 168 devices, and the mixer issues measure its
cost with every change against this headroom.

## 7. Open points
The study circuit is no LO path of the mixer. Its divider at 2 f_LO, its input buffer and its wiring are
missing, and its edges are those of a stand-in. The plan's sketch of the whole mixer read 0.67 degrees of I/Q edge
error at 10 ps, against 0.08 to 0.11 degrees of I/Q phase here. The mixer's own benches must show their choice
again on the mixer's LO path, at 5 ps and 1 ps with three windows, before irr relies on it.

Only tt and ff_cold were judged. At ss_hot the study's LO path gives no full pulse, and the LO-path issue must
pulse there before the step can be judged at that corner.

The three-window limit needs a settling residue well above the simulator's error in each window, and an LO path
in its periodic state from T_s. stepped() checks P0's phase over every window, but a slow bias node that leaves
P0's phase alone is extrapolated without an error (design review W4, the listed miss
test_a_second_slow_settling_fails).

The study's LO path reads an I/Q ratio of -0.173 dB and a phase of 89.943 degrees on the extracted quad, with
equal chains on every gate. Its cause is not found (design review W3).
