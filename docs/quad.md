# quad: the four-switch N-path quad

Generator: suiro/primitives/quad.py. Schematic: xschem/quad.sch. Bench: xschem/tb_quad_ron.sch (benches/quad_ron.sp).
Sign-off: signoff/primitives.toml, cell quad, parasitics "rc".

## What it is
Four sg13_lv_nmos switches from RF to OUT0..OUT3, gates G0..G3, bulk VSS.
Each switch: w = 40 um, l = 0.13 um, drawn as four units of ng = 2 with 5.0 um fingers.
Two rows of ten units: dummy A B C D D C B A dummy; switch k is A, B, C, D for k = 0, 1, 2, 3.
Row 2 is row 1 mirrored about the array's centre line.
Dummies: every terminal on VSS. A ptap1 rail above and below; Metal1 straps join the rails.

## Symmetry of the four paths
- Centroids: all four switches' gate centroids lie at the array centre (geometry check, `make check-geometry`).
- Five Metal2 buses over each row's active: RF in the middle, the four OUT buses around it.
  A net at the centre-side edge in row 1 sits at the gate-side edge in row 2, so every OUT strap spans the same
  distance between its two rows.
- RF is fed at the centre (a Metal3 strap), OUT at both row ends (Metal3 straps, left order A B C D outward,
  right order D C B A). For each unit, centre-to-unit plus unit-to-end is the same length for every switch.
  This holds only while the RF bus and the OUT buses have one width: with a 1.02 um RF bus and 0.61 um OUT buses
  the spread was 0.34 % at tt (`signoff sim signoff/primitives.toml quad_ron`, 37.6 um switches, 2026-12-19).
- Each OUT's two straps are joined by a Metal4 line of one length for all four; the OUT port is the line's centre.
- What is left: A and D tap their strips at the buses' outer slots, B and C at the inner ones.
  A and D read 0.018 Ohm above B and C at tt.

## Width chosen
The design point is R_sw = 20 Ohm at tt with the wiring included (architecture section 6.2).
The bench quad_ron measures it on the extracted netlist: DC, gate at {vdd}, 1 mV across.

| switch w | fingers | R_on tt | R_on ss_hot | R_on ff_cold | spread, worst | layout |
|---|---|---|---|---|---|---|
| 33.6 um (schematic only) | 4.2 um | 18.71 Ohm | 25.88 Ohm | 15.06 Ohm | 0 % | none |
| 33.6 um | 4.2 um | 25.16 Ohm | 32.33 Ohm | 21.51 Ohm | 0.131 % | 0.61 um straps, 2 x 2 vias a junction |
| 37.6 um | 4.7 um | 21.16 Ohm | 27.49 Ohm | 17.94 Ohm | 0.114 % | 1.43 um straps, 4 x 2 Via2, 4 x 3 Via3 |
| 40.0 um | 5.0 um | 20.08 Ohm | 25.99 Ohm | 17.07 Ohm | 0.109 % | as 37.6 um |
| 40.0 um (schematic only) | 5.0 um | 15.54 Ohm | 21.45 Ohm | 12.54 Ohm | 0 % | none |

Runs: `signoff sim signoff/primitives.toml quad_ron --corner tt,ss_hot,ff_cold` (extracted) and the same with
`--schematic`, 2026-12-19, one run for each row of the table. The last row is also the figure of
`signoff run signoff/primitives.toml` (build/signoff/primitives/report.json): quad_ron_spread 0.1087 % at
ff_cold, quad_ron 20.08 Ohm at tt.

Chosen: 40 um, 5.0 um fingers.
- At 33.6 um the wiring added 6.5 Ohm to the 18.7 Ohm of the schematic.
  Magic gives a contact 17 Ohm and a via 9 Ohm; the first layout had 0.61 um straps with four vias a junction.
- Wider straps and larger via arrays cut the wiring; at 40 um it adds 4.5 Ohm at tt (20.08 - 15.54 Ohm).
  Per unit, each strip's contacts and its two Via1 remain: the bus slots over the active allow no more.
- 40 um meets 20 Ohm at tt and 26 Ohm at ss_hot; the plan's "about 30 Ohm at ss_hot" holds.
- Its R_on x C_g is 2.13 ps (below), under the 2.2 ps of design review B4.
- Each 5 um finger holds the five Metal2 buses with two Via1 rows each; the generator refuses fingers under 4.055 um.

## Characterisation
Command: `make char-quad` (bash benches/char/quad_char.sh).
Decks: benches/char/quad_cost.sp, quad_ron_ss.sp, quad_cg_ff.sp.
Run: build/char/quad/20261219T204252Z, 2026-12-19, on the layout of the last table row.
Extracted netlist: `signoff extract signoff/primitives.toml quad`, Magic, R and C.

### Device counts (design review R11)
Schematic: 4 sg13_lv_nmos, ng = 8 each, 32 fingers.
Extracted: 40 sg13_lv_nmos, ng = 1 each, w = 5 um: 32 switch fingers and 8 dummy fingers.
Magic gives one device per finger.
The dummy fingers are simulated too; LVS drops them, the simulation does not.
Extracted wiring: 169.4 fF and 261 resistors (`signoff run`, pex item).

### Simulation cost (architecture section 6.5)
Transient at tt: 0.2 us, tmax = 2 ps, 117172 time points.
Gates: four 25 % pulses at 2.441 GHz, 0 to 1.2 V, 20 ps edges.
RF: 1 mV at 2.442 GHz through 50 Ohm. Loads: 130 Ohm parallel 30 pF on each OUT.
Extracted: 201.6 CPU-s, 40 devices: 25.2 CPU-s per device and us.
Schematic: 13.2 CPU-s, 4 devices: 16.5 CPU-s per device and us.
The extracted quad costs 15.3 times the schematic quad.
One thread; CPU time is ngspice's rusage total analysis time.
A one-off run outside the script, in a scratch folder not kept, with the 40 extracted devices and no R and C,
took 96.7 CPU-s; it overlapped other ngspice runs for about 20 s.
By that run the device count gives about 7 times the schematic's cost, the R and C network about 2 times more.

Consequence for the mixer (architecture 6.5, design review R6, B1):
- The plan assumed 4.6 CPU-s per device and us. This run measured 16.5 on the schematic and 25.2 extracted,
  at tmax = 2 ps; the plan's probe does not name its time step.
- One extracted quad alone takes 3.4 CPU-min for 0.2 us, above the plan's 1 CPU-min cap of one extracted rf run.
- The mixer's benches (plan issue 8) must measure their cost on the extracted quad first and shorten their
  windows or time step there; rows, corners, samples and faults stay.

### R_on x C_g of one switch (design review B4)
R_on at ss_hot (1.08 V, 85 C), extracted, DC, 1 mV across: 26.0 Ohm.
C_g at ff_cold (1.32 V, -40 C), extracted, AC at 1 GHz, G0 at 1.32 V: 82.0 fF.
C_g at ff_cold, G0 at 0 V: 62.5 fF.
R_on x C_g: 2.13 ps, under the 2.2 ps that design review B4 asks for.
Schematic: R_on 21.5 Ohm, C_g on 69.5 fF, C_g off 39.7 fF.

### C_g against a hand calculation (ff_cold)
C_ox = epsroxo eps0 / (toxo x 0.96) = 16.06 fF/um2 (epsroxo = 3.9, toxo = 2.2404 nm).
Overlap a side = epsroxo eps0 / (toxovo x 0.96) x lov = 0.328 fF/um (lov = 20.4 nm at pre_layout = 0).
Parameters from sg13g2_moslv_parm.lib; the factors 0.96 from cornerMOSlv.lib, mos_ff.
W L C_ox = 40 um x 0.13 um x 16.06 fF/um2 = 83.5 fF.
Overlap, both sides: 2 x 40 um x 0.328 fF/um = 26.2 fF.
Hand value: 109.7 fF. Simulated: 82.0 fF. The hand value is 34 % above.
A one-off calculation outside the script, from the same parameter file: PSP takes the channel charge over
L - 2 lap + dlq = 37.4 nm (post-layout), which gives 24.0 fF of channel and 50.3 fF with the overlaps;
Magic's 20.5 fF of wiring on G0 brings it to 70.7 fF, 14 % under the simulated 82.0 fF.
The two estimates bracket the simulation; a factor of 2 in either direction would show.
