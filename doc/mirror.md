# mirror: ratioed interdigitated current mirror

## 1. Design
The mirror holds one diode-connected input transistor and one output transistor of N times its width, both
sg13_lv_nmos or both sg13_lv_pmos, with a common gate (IN) and a common source (S). Both are built from units of
one size, each a unit of ng = 2 with its drain on the middle strip and its source on the two outer strips, the
same unit as the differential pair (doc/diffpair.md). The input units (A) are spread through the output units (B)
so that the centroids of input and output coincide, every row ends in a dummy unit tied to the bulk, and the
whole mirror sits inside a guard ring of the bulk's kind (doc/guardring.md).

Two patterns are drawn. In one row the units form a palindrome, so the centroids coincide in x, and an odd unit
count puts its odd group in the middle (B B A B B for one input unit at 1:4). In two rows, row 2 is row 1
reversed, so the point reflection about the array centre maps every unit onto one of its own kind and the
centroids coincide in x and in y. In either pattern the input units of a row are spread evenly over the places
of their half of the row or of the row.

The generator is suiro/primitives/mirror.py. It draws its units with suiro/primitives/units.py, which the
differential pair uses as well.

    mirror(layout, name="mirror", kind="nmos", w=4.0, l=2.0, ratio=4, units_in=2, rows=2)

The floor plan of the two-row reference cell is shown below, top to bottom, inside the guard ring.

    gate bus (Metal2), joined to IN at the left end
    row 1: dummy B B A B B dummy, gates contacted on top,
           two drain buses over the active, IN near the source bar and OUT above it
    source bar (Metal1), 1 um high, with every unit's source strips, labelled S at its centre
    row 2: row 1 mirrored about the bar, B B A B B
    gate bus

Every signal unit has the same strips, gate contact, gate riser and drain via, and differs from the others only
in the drain bus that its via lands on. The IN drain bus and the gate bus run from the Metal3 IN strap at the
left end across every signal unit of the row, and the OUT drain bus from the first signal unit to the Metal3 OUT
strap at the right end, so every unit sees both drain buses over it. The straps join the rows and carry the labels
IN and OUT.

## 2. Parameters
The parameters and their limits are listed below. A value out of range raises devices.SizeError.

| parameter | default | range | reason |
|-----------|---------|-------|--------|
| kind     | nmos   | nmos (ptap ring, bulk VSS) or pmos (ntap ring in an NWell, bulk VDD) | |
| w        | 4.0 um | width of one unit, a finger w / 2 of 0.845 um or more, on the 5 nm grid | both drain buses over the active, with V1.c1 at the strip ends |
| l        | 2.0 um | 0.13 um and up, on the 5 nm grid | Gat.a |
| ratio    | 4      | a whole number, 1 or more | output units = ratio x units_in |
| units_in | 2      | a whole number, 1 or more | |
| rows     | 2      | 1 or 2 | |

A pattern that cannot be common-centroid is refused. In one row, input and output counts that are both odd have
no palindrome (1:3 from one input unit). In two rows, each row holds half of each group, so both counts must be
even. tests/test_sizes.py holds a case just past each limit, the patterns of six cases, and a check that every
drawable pattern up to six input units and a ratio of 8 is common-centroid. An unknown kind raises ValueError.

## 3. Ports
The ports are listed below.

| port | direction | description |
|------|-----------|-------------|
| IN   | inout  | input current, every gate and the input drains, labelled on the Metal3 strap at the left |
| OUT  | inout  | output drains, labelled on the Metal3 strap at the right |
| S    | inout  | common source, labelled at the centre of the Metal1 source bar |
| VSS  | supply | bulk, dummies and ptap ring of the nMOS mirror (VDD and an ntap ring for pmos) |

S is a port of its own, apart from the bulk, so that a block can place degeneration resistors in the source or
sense the source current. The benches tie S to the bulk.

## 4. Reference cells
Two reference cells are signed off in signoff/primitives.toml, each with its own xschem schematic. The sizes are
the bounding boxes of the GDS built in the CI run on a clean clone of 6b992b2.

| cell | schematic | devices | pattern | ring | size |
|------|-----------|---------|---------|------|------|
| mirror   | xschem/mirror.sch   | sg13_lv_nmos, input 2 units, output 8 units, each w = 4 um, l = 2 um | two rows, B B A B B | ptap, VSS | 40.58 x 8.96 um |
| mirror_p | xschem/mirror_p.sch | sg13_lv_pmos, input 1 unit, output 4 units, each w = 8 um, l = 2 um | one row, B B A B B | ntap, VDD | 41.00 x 8.36 um |

The nMOS reference is the down-current sink of the charge pump of release 0.4, which turns a 25 uA bias into a
100 uA pump current. Each unit carries 12.5 uA. At tt the input sits at 418 mV, and the output device runs at
gm/Id = 9.45 /V with its drain at the input's voltage (section 5).
At 0.3 V, the lowest output voltage of cp_mismatch, the output loses 3.7 % of its current at tt and 4.3 % at
ss_hot (section 6). mirror_p is a pMOS mirror of the same ratio in one row. It has no bench and is not sized for a
block yet. It is there so that the generator's pMOS and one-row paths pass DRC, LVS and pex as well.

## 5. Channel length
The length is 2 um, 15 times the minimum. The charge pump's output moves from 0.3 to 0.9 V, and across that
window the output conductance moves the mirror's ratio. A longer channel lowers that change and the ratio's
mismatch, at the cost of area. The table below compares four lengths at a unit width of twice the length, so that
every length runs at about the same overdrive, with 25 uA into two input units and eight output units. Each
deviation is the output current against its value with the output at the input's voltage, and at that point
gm/Id is taken as the output device's gm over its drain current from the model. The hand sigma follows section 7
with the threshold and mobility terms only. The run is `make char-mirror` (benches/char/mirror_char.sh, schematic
devices) on the working tree of f9a0179 with the output gm/Id, build/char/mirror/20261220T083722Z (2026-12-20).

| corner | l | vin | gm/Id | at 0.3 V | at 0.5 V | at 0.9 V | span | hand sigma | gate area |
|--------|---|-----|-------|----------|----------|----------|------|------------|-----------|
| tt     | 0.5 um | 486.9 mV | 8.868 /V | -7.70 % | +0.48 % | +12.99 % | 20.69 % | 3.91 % | 5 um2 |
| tt     | 1 um   | 446.3 mV | 9.252 /V | -5.31 % | +1.74 % | +12.52 % | 17.83 % | 2.04 % | 20 um2 |
| tt     | 2 um   | 418.4 mV | 9.445 /V | -3.71 % | +2.28 % | +11.34 % | 15.05 % | 1.04 % | 80 um2 |
| tt     | 4 um   | 392.6 mV | 9.566 /V | -2.47 % | +2.54 % | +10.02 % | 12.48 % | 0.53 % | 320 um2 |
| ss_hot | 0.5 um | 535.3 mV | 7.561 /V | -9.02 % | -1.18 % | +10.37 % | 19.38 % | 3.34 % | 5 um2 |
| ss_hot | 1 um   | 487.9 mV | 7.751 /V | -6.17 % | +0.35 % | +10.02 % | 16.19 % | 1.71 % | 20 um2 |
| ss_hot | 2 um   | 454.2 mV | 7.839 /V | -4.31 % | +1.12 % | +9.14 % | 13.45 % | 0.87 % | 80 um2 |
| ss_hot | 4 um   | 423.1 mV | 7.898 /V | -2.92 % | +1.59 % | +8.16 % | 11.08 % | 0.44 % | 320 um2 |

The sg13_lv_nmos model gains little output resistance with length. From 0.5 to 4 um the span of the window falls
only from 20.7 % to 12.5 % at tt, while the hand sigma halves with every doubling of length. At 2 um the sigma is
about 1 % and the span 15 %, and a further doubling buys 2.6 points of span for four times the area. Note that
no simple mirror of any length here keeps its ratio within the 2 % of cp_mismatch across the window, so the
charge pump needs a cascoded output or a loop that holds its drain voltages equal (design review, case K2).

The bench also prints the gate step of the diode-connected input for a 1 % rise of its current (gmgds_id_in).
That step measures (gm + gds)/Id, because the drain moves with the gate, and reads 9.714 /V at tt and 2 um, 2.9 %
above gm/Id, so it is not used for the hand sigma. At the same point a central difference of 1 mV in the output
device's current, with its drain held at the input's voltage, gives 9.445 /V (tests/cases/mirror_out_fd.spice at
tt, 2026-12-20), and tests/test_mirror_length.py holds that comparison to 0.5 %.

## 6. Ratio bench
The bench mirror_ratio (xschem/tb_mirror_ratio.sch, netlisted into benches/mirror_ratio.sp) feeds 25 uA into IN
from vdd with an ideal current source and ties S and VSS to ground. A voltage-controlled source holds OUT at
v(IN) through a zero-volt source that reads the output current. Then the controlled source is opened and OUT is
set to 0.3 V and to 0.9 V.

The figures it prints are listed below.

| figure | unit | meaning |
|--------|------|---------|
| ratio_dev_pct | % | 100 x (I_OUT / (4 I_IN) - 1) with OUT at v(IN), judged by mirror_ratio_sigma over 40 samples |
| ratio_err_pct | % | its magnitude, judged by mirror_ratio_err |
| iout_ua       | uA | output current with OUT at v(IN) |
| vin_mv        | mV | input voltage |
| ratio_lo_pct, ratio_hi_pct | % | the deviation with OUT at 0.3 V and at 0.9 V |

tests/test_mirror_ratio_bench.py runs the committed deck on a square-law stand-in with channel-length modulation
(tests/cases/mirror_square.spice), whose ratio and input voltage have closed forms. It covers the drawn ratio, an
output 1 % strong and 1 % weak, deviations of 1.05 % in both signs and of 0.95 %, the window ends with and without
channel-length modulation, and a deck with no cell, which prints no figure.

The figures of the extracted mirror at each corner are listed below, from the `signoff run
signoff/primitives.toml` of CI on a clean clone of 6b992b2 (build/signoff/primitives/report.json and the run
logs under build/signoff/primitives/spec/mirror_ratio).

| corner | ratio_err_pct | iout_ua | vin_mv | ratio_lo_pct | ratio_hi_pct |
|--------|---------------|---------|--------|--------------|--------------|
| tt      | 0.0317 | 99.968 | 418.44 | -3.74 | +11.31 |
| ss_hot  | 0.0266 | 99.973 | 454.25 | -4.34 | +9.11  |
| ff_cold | 0.0390 | 99.961 | 386.29 | -3.17 | +14.24 |

mirror_ratio_err is met at every corner, 25 times below its 1 % limit, and ratio_dev_pct is negative at each. On
the schematic the error is under 0.0006 % at every corner (`signoff sim signoff/primitives.toml mirror_ratio
--samples 0 --schematic`, 2026-12-19), so the 0.03 % comes from the wiring resistance of the extraction. A scratch
run at tt (2026-12-19) on the netlist of `signoff extract signoff/primitives.toml mirror`, with every resistor
between two pieces of S set to 1 mOhm, gave -0.0096 %, and with those of IN and OUT set to 1 mOhm instead,
-0.0224 %. The source bar therefore accounts for about 0.022 % and the drain wiring for about 0.009 %. The bar is fed at
its centre, where the input units stand, so the outer output units sit at a slightly higher source voltage and draw
less current, which matches the sign of the deviation. That gradient is even about the centre, and a common
centroid cancels only odd gradients.

## 7. Mismatch
mirror_ratio_sigma is the sigma of ratio_dev_pct over 40 fixed-seed mismatch samples at tt. It is 1.074 % on the
extracted mirror in the same CI run, with a sample mean of -0.054 %.

The hand value follows Pelgrom's law with the kit's mismatch parameters (sg13g2_moslv_mismatch.lib). Each device
instance of the mismatch library draws its own threshold shift, of sigma 3.9 mV um / sqrt(W L), its own mobility
factor, of sigma 0.5 % um / sqrt(W L), and its own w and l, of sigma 4 nm and 2 nm. The extracted netlist holds the
input as 4 fingers and the output as 16 fingers, each of W = 2 um and L = 2 um. The terms are listed below.

| term | one finger | input (4 fingers) | output (16 fingers) | ratio |
|------|-----------|-------------------|---------------------|-------|
| threshold           | 1.95 mV | 0.975 mV | 0.488 mV | 1.090 mV |
| mobility factor     | 0.25 %  | 0.125 %  | 0.0625 % | 0.140 %  |
| l, as 2 nm / 2 um   | 0.10 %  | 0.050 %  | 0.025 %  | 0.056 %  |
| w, as 4 nm / 2 um   | 0.20 %  | 0.100 %  | 0.050 %  | 0.112 %  |

A threshold shift of the input against the output moves the output current by gm/Id times that shift, with the
output at the input's voltage. gm/Id of the output device is 9.445 /V at tt (section 5, the same unit and
current), so the threshold term is 9.445 /V x 1.090 mV = 1.030 %. The current-factor terms add to 0.188 %.
Together, sigma(ratio) = sqrt(1.030^2 + 0.188^2) = 1.047 %.

The schematic holds the input and the output as one device each, with the same threshold and mobility terms and
an l term of 0.1 % each. Its w terms are 0.05 % for the input (w = 8 um) and 0.0125 % for the output (w = 32 um),
so its current-factor terms add to 0.205 % and its hand sigma is sqrt(1.030^2 + 0.205^2) = 1.050 %.

A sigma taken from n samples has a spread of its own of 1/sqrt(2 (n - 1)), about 11 % for 40 samples and 4.1 %
for 300. The table below sets each sampled sigma against its hand value and that spread. The extracted 40 samples
are from the CI run above, the schematic's 40 from `signoff sim signoff/primitives.toml mirror_ratio --corner tt
--schematic` (2026-12-19), and the 300-sample rows from runs with `--samples 300` on the same day.

| netlist   | samples | sampled sigma | hand sigma | sampled against hand | spread of the sampled sigma |
|-----------|---------|---------------|------------|----------------------|-----------------------------|
| extracted | 40      | 1.074 %       | 1.047 %    | +2.6 %               | 11 %                        |
| schematic | 40      | 0.851 %       | 1.050 %    | -19 %                | 11 %                        |
| extracted | 300     | 1.032 %       | 1.047 %    | -1.4 %               | 4.1 %                       |
| schematic | 300     | 1.088 %       | 1.050 %    | +3.6 %               | 4.1 %                       |

Every row but the schematic's 40 samples lies within one spread of its hand value, and that row lies 1.7 spreads
under it. With 300 samples the schematic reads within one spread, so the low 40-sample figure is taken as a draw
of its seeds. A 40-sample sigma cannot place the hand value closer than about 11 %, so the +2.6 % of the extracted
mirror shows agreement within that spread and no closer.

## 8. Sign-off figures
The figures below are from the `signoff run signoff/primitives.toml` of CI on a clean clone of 6b992b2
(build/signoff/primitives/report.json), with parasitics "rc" for mirror and "c" for mirror_p. DRC, LVS and pex
pass for both cells, and the `make check-geometry` of that run passes both, groups IN and OUT by drain with their
dummies and the ring. The device counts are those of the extracted netlists of that run, where a dummy has its
drain, gate and source on one net.

| cell | area | extracted wiring | extracted devices |
|------|------|------------------|-------------------|
| mirror   | 363.60 um2 | 44.72 fF | 28 fingers, 8 of them dummies |
| mirror_p | 342.76 um2 | 33.53 fF | 14 fingers, 4 of them dummies |

## 9. Planted fault
tests/faults/mirror_out_moved.patch moves the first output unit of row 1 one 5 nm grid step to the right, with its
strips, contacts and vias. It is the [[fault]] mirror_out_moved of signoff/primitives.toml, rebuilt with
`make gds` and judged by `make check-geometry`, which must print "centroid of OUT". The unit is 2 of OUT's 16
fingers, so the centroid of OUT moves by 0.625 nm.
