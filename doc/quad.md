# quad: four-switch N-path quad

## 1. Design
The quad holds four sg13_lv_nmos switches of w = 40 um and l = 0.13 um, from one RF node to four outputs, for the
four-phase passive mixer. Each switch is drawn as four units of ng = 2 with 5.0 um fingers. The units stand in two
rows of ten, dummy A B C D D C B A dummy, where switch k is A, B, C, D for k = 0, 1, 2, 3. Row 2 is row 1 mirrored
about the array's centre line. Every terminal of a dummy is on VSS. A ptap1 rail runs above and below the rows,
and Metal1 straps join the two rails at both ends. A closed ptap guard ring (doc/guardring.md) surrounds the
whole quad, and a 1 um Metal1 link joins each VSS strap to it at mid height.

The generator is suiro/primitives/quad.py, the schematic xschem/quad.sch and the bench xschem/tb_quad_ron.sch
(netlisted into benches/quad_ron.sp). The cell is signed off in signoff/primitives.toml with parasitics "rc".

The floor plan is shown below, top to bottom, inside the guard ring.

    VSS tap rail
    gate buses (Metal2), order outward A B C D
    row 1: dummy A B C D D C B A dummy, gates contacted on top,
           five Metal2 buses over the active (RF and OUT0..OUT3)
    gap:   four Metal4 lines OUT0..OUT3, each from its left strap to its right strap
    row 2: row 1 mirrored, its buses and gate buses in swapped order
    gate buses, order outward D C B A
    VSS tap rail

Each unit has its middle strip on RF and its two outer strips on its switch's OUT bus.

## 2. Ports
The ports are listed below.

| port      | direction | description |
|-----------|-----------|-------------|
| RF        | inout     | common RF node, labelled at the centre of its Metal3 strap |
| G0..G3    | input     | switch gates, labelled on their Metal3 gate straps |
| OUT0..OUT3| inout     | switch outputs, labelled at the centre of their Metal4 lines |
| VSS       | supply    | substrate ties and dummies, labelled on the upper tap rail and on the ring's bottom side |

## 3. Symmetry of the four paths
All four switches' gate centroids lie at the array centre, and the guard ring is closed around all 40 gates, as
the geometry check confirms in `make check-geometry` (doc/geometry.md).

Five Metal2 buses cross each row's active, RF in the middle and the four OUT buses around it. A net at the
centre-side edge in row 1 sits at the gate-side edge in row 2, so every OUT strap spans the same distance between
its two rows.

RF is fed at the array centre by a Metal3 strap, and OUT at both row ends by Metal3 straps ordered A B C D outward
on the left and D C B A on the right. For each unit, the path from the centre to the unit plus the path from the
unit to the row end has the same length for every switch. This holds only while the RF bus and the OUT buses have
one width. With a 1.02 um RF bus and 0.61 um OUT buses the spread was 0.34 % at tt
(`signoff sim signoff/primitives.toml quad_ron`, 37.6 um switches, 2026-12-19).
The two straps of each OUT are joined by a Metal4 line of one length for all four, and the OUT port is its centre.

## 4. Width chosen
The design point is R_sw = 20 Ohm at tt with the wiring included ("Suiro architecture", section 6.2).
The bench quad_ron measures it on the extracted netlist, DC, with the gate at {vdd} and 1 mV across.
The widths tried are listed below.

| switch w | fingers | R_on tt | R_on ss_hot | R_on ff_cold | spread, worst | layout |
|---|---|---|---|---|---|---|
| 33.6 um (schematic only) | 4.2 um | 18.71 Ohm | 25.88 Ohm | 15.06 Ohm | 0 % | none |
| 33.6 um | 4.2 um | 25.16 Ohm | 32.33 Ohm | 21.51 Ohm | 0.131 % | 0.61 um straps, 2 x 2 vias a junction |
| 37.6 um | 4.7 um | 21.16 Ohm | 27.49 Ohm | 17.94 Ohm | 0.114 % | 1.43 um straps, 4 x 2 Via2, 4 x 3 Via3 |
| 40.0 um | 5.0 um | 20.08 Ohm | 25.99 Ohm | 17.07 Ohm | 0.109 % | as 37.6 um |
| 40.0 um (schematic only) | 5.0 um | 15.54 Ohm | 21.45 Ohm | 12.54 Ohm | 0 % | none |

Each row of the table is one run of `signoff sim signoff/primitives.toml quad_ron --corner tt,ss_hot,ff_cold`
(extracted) or of the same with `--schematic`, 2026-12-19. The last extracted row is also the figure of
`signoff run signoff/primitives.toml` (build/signoff/primitives/report.json), quad_ron_spread 0.1087 % at ff_cold
and quad_ron 20.08 Ohm at tt, before the guard ring and again with it in CI on a clean clone of 82b0f8d.

The 40 um switch with 5.0 um fingers was chosen. At 33.6 um the wiring added 6.5 Ohm to the 18.7 Ohm of the
schematic, because Magic gives a contact 17 Ohm and a via 9 Ohm and the first layout had 0.61 um straps with four
vias a junction. Wider straps and larger via arrays cut the wiring to 4.5 Ohm at tt (20.08 - 15.54 Ohm). What is
left per unit is each strip's contacts and its two Via1, and the bus slots over the active allow no more.
At 40 um the switch meets 20 Ohm at tt and 26 Ohm at ss_hot, and its R_on x C_g of 2.13 ps (section 5.3) is under
the 2.2 ps that the LO power budget allows. Each 5 um finger holds the five Metal2 buses with two Via1 rows each,
and the generator refuses fingers under 4.055 um.

## 5. Characterisation
`make char-quad` runs benches/char/quad_char.sh with the decks quad_cost.sp, quad_ron_ss.sp and quad_cg_ff.sp, on
one thread. The figures of this section come from run build/char/quad/20261219T215631Z (2026-12-19), on the layout
of section 4's 40 um row inside its guard ring. The extracted netlist is Magic's, with R and C, from
`signoff extract signoff/primitives.toml quad`.

### 5.1 Device counts
The schematic holds 4 sg13_lv_nmos of ng = 8, which is 32 fingers. The extracted netlist holds 40 sg13_lv_nmos of
ng = 1 and w = 5 um, 32 switch fingers and 8 dummy fingers, so Magic gives one device per finger. LVS drops the
dummies, but the simulation keeps them. The `signoff run signoff/primitives.toml` of CI on a clean clone of
82b0f8d reports 169.5 fF of extracted wiring (quad.wiring_fF), and its extracted netlist
(build/signoff/primitives/netlists/quad.spice) holds 322 resistors and 40 sg13_lv_nmos. Before the ring it held
261 resistors (CI run on a clean clone of 952d3c6), and the ring's 61 are all on VSS.

### 5.2 Simulation cost
The cost deck runs a 0.2 us transient at tt with tmax = 2 ps. Four 25 % gate pulses at 2.441 GHz swing 0 to 1.2 V
with 20 ps edges, a 1 mV RF tone at 2.442 GHz comes through 50 Ohm, and each OUT sees 130 Ohm parallel 30 pF.
CPU time is ngspice's rusage total analysis time. The results are listed below.

| netlist   | devices | time points | CPU time | CPU per device and us |
|-----------|---------|-------------|----------|-----------------------|
| extracted | 40      | 117172      | 181.0 s  | 22.6 s                |
| schematic | 4       | 117172      | 12.6 s   | 15.8 s                |

The extracted quad costs 14.4 times the schematic quad. The run before the ring
(build/char/quad/20261219T204252Z, not kept) gave 201.6 s extracted and 13.2 s schematic, so the ring's 61
resistors did not raise the cost in these runs, and the two runs differ by 10 % on the extracted netlist. A one-off run outside the script, in a scratch folder
that was not kept, took 96.7 CPU-s with the 40 extracted devices and no R and C, and it overlapped other ngspice
runs for about 20 s. By that run the device count makes about 7 times the schematic's cost and the R and C
network about 2 times more.

The first version of the plan assumed 4.6 CPU-s per device and us, and design review R6 capped one extracted
run at 1 CPU-min. One extracted quad alone takes 3.0 CPU-min for 0.2 us. "Suiro architecture", section 6.5, has
since been sized on measured probes, and the mixer's benches measure their cost on the extracted quad and set
their windows and time step there. Rows, corners, samples and faults stay.

### 5.3 R_on x C_g of one switch
The LO power budget needs R_on(ss_hot) x C_g(ff_cold) of one switch at or below about 2.2 ps. The figures are
listed below.

| figure | extracted | schematic |
|--------|-----------|-----------|
| R_on at ss_hot (1.08 V, 85 C), DC, 1 mV across | 26.0 Ohm | 21.5 Ohm |
| C_g at ff_cold (1.32 V, -40 C), AC at 1 GHz, G0 at 1.32 V | 82.0 fF | 69.5 fF |
| C_g at ff_cold, G0 at 0 V | 62.5 fF | 39.7 fF |
| R_on x C_g (on) | 2.13 ps | |

### 5.4 C_g against a hand calculation
The hand value at ff_cold takes its parameters from sg13g2_moslv_parm.lib and the factors 0.96 from
cornerMOSlv.lib (mos_ff). The steps are listed below.

| quantity | expression | value |
|----------|------------|-------|
| C_ox | epsroxo eps0 / (toxo x 0.96), epsroxo = 3.9, toxo = 2.2404 nm | 16.06 fF/um2 |
| overlap, one side | epsroxo eps0 / (toxovo x 0.96) x lov, lov = 20.4 nm at pre_layout = 0 | 0.328 fF/um |
| channel | 40 um x 0.13 um x C_ox | 83.5 fF |
| overlap, both sides | 2 x 40 um x 0.328 fF/um | 26.2 fF |
| hand value | channel + overlap | 109.7 fF |
| simulated | extracted, G0 at 1.32 V | 82.0 fF |

The hand value is 34 % above the simulation. A one-off calculation outside the script, from the same parameter
file, takes PSP's channel charge over L - 2 lap + dlq = 37.4 nm (post-layout). That gives 24.0 fF of channel and
50.3 fF with the overlaps, and Magic's 20.5 fF of wiring on G0 brings it to 70.7 fF, 14 % under the simulated
82.0 fF. The two estimates bracket the simulation, and a factor of 2 in either direction would show.

## 6. Open points
A and D tap their strips at the buses' outer slots and B and C at the inner ones, so A and D read 0.018 Ohm above
B and C at tt. The spread of 0.109 % stays well inside the 1 % row, and nothing was changed for it.

The generator has been built and DRC-checked at 5.0 um fingers only. Other widths are refused below 4.055 um but
have not been drawn.
