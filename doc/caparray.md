# caparray: common-centroid cap_cmim unit array

## 1. Design
The array holds one or more capacitors built from equal cap_cmim units. All capacitors share one bottom plate
(BOT), and each has its own top plate. The units of each capacitor are placed so that the centroids of all
capacitors coincide, and a ring of dummy units of the same size surrounds them. Both plates of every dummy sit on
VSS.

The generator is suiro/primitives/caparray.py. It places one kit PCell cmim for every unit and draws the wiring
around it.

    caparray(layout, name="caparray", w=20.0, l=20.0, caps=["A", "B"], counts=[1, 8], pattern=None)

The units stand in a grid of columns. To the right of every column runs a channel, and the wiring is the same for
every unit.

- Top plate: the PCell's TopMetal1 over the Vmim array, and a TopMetal1 stub, 2 um wide, at the unit's centre
  height from the left edge of that TopMetal1 across the whole channel. Each channel carries one vertical
  TopMetal2 track per capacitor, and a unit's stub reaches its own capacitor's track through one TopVia2. Every
  stub crosses every track of its channel.
- Tracks: each runs the whole height of the array, from the bottom dummy row to one TopMetal1 bus per capacitor
  above the top dummy row, and joins its own bus through one TopVia2.
- Bottom plate: the Metal5 plates of one column's core units form one strip. Each strip drops through one Via4 row
  in one row gap to a Metal4 bus, which carries the BOT label. Via4 keeps 0.905 um from every MIM, because
  Magic's rules ask for 0.81 um. An interior dummy cuts its column's strip in two. A strip that no longer
  reaches the main gap, the one above core row rows // 2 counted from the bottom, takes its Via4 row in the
  nearest gap inside it, and a lone unit takes the gap beside it on the main gap's side, with its strip run
  0.145 um past the via row. Every gap that holds a Via4 row gets a Metal4 bus, and a Metal4 spine at the left
  edge joins them.
- Shield: a Metal5 strip on VSS lies under every channel, so that the tracks see VSS below them rather than the
  bottom plate. The dummy plates join the shields, and the dummy stubs drop to them through two TopVia1. An
  interior dummy is wired as the ring's dummies are, with both plates on the shield to its right.

The geometry of one unit and its channel is listed below for two capacitors.

| item | value | reason |
|------|-------|--------|
| unit (MIM)           | w x l, 20 x 20 um in the reference | |
| Metal5 around a MIM  | 0.60 um | MIM.c |
| row gap, MIM to MIM  | 2.00 um | one Via4 row at 0.905 um from both MIMs |
| strip to shield      | 0.60 um | |
| shield               | tracks + 2 x 1.50 um, 9.0 um for two capacitors | |
| tracks               | 2.00 um wide, 2.00 um apart | TM2.a, TM2.b, TopVia2 with 0.55 um enclosure |
| stub end to next MIM | 2.20 um | MIM.e (0.60 um), and TM1.b (1.64 um) to the next pad |
| column pitch         | w + 11.4 um for two capacitors, w + 7.4 um for one | |
| row pitch            | l + 2.0 um | |

## 2. Parameters
The parameters and their limits are listed below. A value out of range raises devices.SizeError.

| parameter | default | range | reason |
|-----------|---------|-------|--------|
| w       | | 2.4 um and up, on the 5 nm grid | two Vmim columns, so that the PCell's TopMetal1 meets TM1.a beside the stub |
| l       | | 2.0 um and up, on the 5 nm grid | the 2 um stub |
| w x l   | | at most 5625 um2, and a unit of at most 8 pF | MIM.g; the PCell's cmim_maxC |
| caps    | | top-plate port names, one per capacitor, all distinct | |
| counts  | | units of each capacitor, a whole number of at least 1 | |
| pattern | None | rows of letters, top row first, A for caps[0], B for caps[1] and so on, and . for an interior dummy; at least two rows | the Via4 row of the bottom plate lies in a gap between core rows |
| bottom  | BOT | | |
| dummy   | VSS | | |

The pattern must be a rectangle that holds exactly the counts, and the mean column and mean row of every
capacitor must equal those of A, in exact integer arithmetic. Any other pattern is refused. Without a pattern,
the generator takes the squarest core of two or more rows that can be filled point-symmetrically: each unit and
its image through the centre belong to one capacitor, and a capacitor with an odd count takes the centre. Only one
count may then be odd, and the core needs an odd number of rows and of columns. Each pair of places, in reading
order, goes to the capacitor with the largest share of its count still to place.

Where the units fill no such core, the generator takes the smallest core that holds them, squarest first, and
fills the remaining places with interior dummies. The dummies come in pairs of a place and its image through the
centre, farthest from the centre first, so they take the core's corners, next to the ring's dummies. A core
with a centre place and no odd count gives the centre to a dummy. The smallest cases are listed below.

| counts | core | pattern | interior dummies |
|--------|------|---------|------------------|
| 1       | 3 x 3 | ... / .A. / ...         | 8 |
| 2       | 2 x 2 | .A / A.                 | 2 |
| 1, 2    | 3 x 3 | ... / BAB / ...         | 6 |
| 1, 4    | 3 x 3 | .B. / BAB / .B.         | 4 |
| 1, 6    | 3 x 3 | .BB / BAB / BB.         | 2 |
| 1, 16   | 3 x 7 | .BBBBB. / BBBABBB / .BBBBB. | 4 |

Two odd counts are still refused, because both would need the centre. The smallest such case is 1:1.

tests/test_sizes.py holds a case just past each size limit, every pattern refusal, the default patterns above and
four without dummies, the Via4 gap of each kind of strip, and a check that every default pattern of up to 12 units
of each of two capacitors, with and without a third of two units, is common-centroid with point-symmetric
dummies. A scratch run of 2026-12-20 (`signoff run --only drc,lvs,pex` on a configuration under build/, not
committed) passed DRC, LVS and pex on caparray_16 and on six more arrays with interior dummies: 1 unit of
10 x 10 um, 2 units of 2.4 x 2.0 um, 1:2, 3:4 of 5 x 5 um, 1:16 of 4 x 3 um and 2:3:2 of 5 x 7.5 um. The geometry
check passed all seven. In the same run, caparray_16 drawn without the Via4 row of its right-hand strip failed LVS
with one cap_cmim bottom plate on an unmatched net. Besides the reference cells, scratch DRC runs (2026-12-19, `signoff run --only drc` on
a configuration under build/, not committed) passed eight 1:8 arrays with units of 2.4 x 2.0, 2.4 x 2.4,
2.4 x 3.0, 3.0 x 2.0, 2.5 x 2.0, 2.4 x 20, 20 x 2 and 7 x 7 um, and four more arrays: 2.4 x 2.0 um units at 1:8,
three capacitors of 2, 4 and 6 units of 5 x 7.5 um, 72.9 um units at 2:2, and 10 x 3 um units at 4:12 in the given
pattern ABBB / BBBA / ABBB / BBBA. LVS ran on the reference cells only.

## 3. Ports
The ports of the reference cell are listed below.

| port | direction | description |
|------|-----------|-------------|
| A   | inout  | top plate of the one-unit capacitor, labelled on its TopMetal1 bus |
| B   | inout  | top plate of the eight-unit capacitor, labelled on its TopMetal1 bus |
| BOT | inout  | common bottom plate, labelled on the Metal4 bus at the left |
| VSS | supply | dummy units and shields, labelled on the first shield |

BOT is a port of its own, apart from VSS, so that a stage can use the bottom plate as a signal node. The loop
filter and the baseband load tie it to VSS. `make check-geometry` names BOT as a port of every array
(`--ports BOT`, doc/geometry.md section 1), so a short between BOT and VSS fails the geometry check as well as LVS.

## 4. Reference cells
Three cells are signed off in signoff/primitives.toml, each with its own xschem schematic. Sizes are the bounding
boxes of the GDS built in the CI run on a clean clone of db4eb06, and for caparray_16 on a clean clone of aa8d9c9.

| cell | schematic | capacitors | core | dummies | size |
|------|-----------|------------|------|---------|------|
| caparray     | xschem/caparray.sch     | A 1 unit, B 8 units, 20 x 20 um | 3 x 3, BBB / BAB / BBB | 16 | 156.4 x 116.6 um |
| caparray_30p | xschem/caparray_30p.sch | BB 50 units, 20 x 20 um         | 5 x 10                 | 34 | 328.2 x 156.6 um |
| caparray_16  | xschem/caparray_16.sch  | A 1 unit, B 6 units, 10 x 10 um | 3 x 3, .BB / BAB / BB. | 18 | 106.4 x 66.6 um |

caparray is a scaled copy of the passive loop filter of the PLL of release 0.4, whose charge pump feeds a series
R and C1 in parallel with C2. The ratio b = C1 / C2 sets the largest phase margin of that third-order loop,
atan(sqrt(b + 1)) - atan(1 / sqrt(b + 1)), and b = 8 gives 53.1 degrees. Here C2 is one unit (A) and C1 eight (B),
so C2 takes the centre of a 3 x 3 core and C1 the ring around it. The loop filter itself will take more units of the
same generator once the loop is sized. Note that the phase margin moves by only 0.08 degrees for a 0.5 % error of
b, so the cap_ratio_err limit is set by the generator's other users (a switched-capacitor stage, the four matched
baseband capacitors) rather than by this one.

caparray_30p is the size check of the generator: the 30 pF baseband capacitor of one mixer path (architecture
section 6.2), 50 units of 603.2 fF (section 6), or 30.16 pF. It has no bench row.

caparray_16 shows the interior dummies of section 2. Seven units fill no point-symmetric core, so two dummies take
opposite corners of a 3 x 3 core, and the right-hand column's strip takes its Via4 row in the upper gap, joined
to the main bus by the Metal4 spine. Its ratio is measured by the bench cap_ratio_16 (section 5) and held to the
0.5 % of cap_ratio_err by the project's own row cap_ratio_16_err in signoff/primitives.toml. Its parasitics are
"c" for the reason given for caparray in section 8.

## 5. Ratio bench
The bench cap_ratio (xschem/tb_cap_ratio.sch, netlisted into benches/cap_ratio.sp) holds both top plates at
vdd / 2 and BOT at 0 V through a zero-volt source. An AC analysis at 1 MHz drives A with 1 V while B, BOT, VSS and
the substrate stay at AC ground, and then drives B. The charge that reaches BOT gives each capacitor's
plate-to-plate capacitance, which holds the MIM itself and the coupling of the capacitor's wiring to the bottom
plate. The current of the driven plate's own source gives its whole load: the plate-to-plate capacitance, the
coupling c_ab to the other top plate, and the load of the plate's tracks to VSS and the substrate.

The bench cap_ratio_16 (xschem/tb_cap_ratio_16.sch, netlisted into benches/cap_ratio_16.sp) measures caparray_16
in the same way. The two schematics differ only in the cell and in the drawn unit-count ratio r, which a
`.csparam drawn_ratio` line sets to 8 and to 6 as a vector of the control block. Their CONTROL blocks are the same
text, and tests/test_cap_ratio_bench.py compares them in the two committed decks.

Two ratios are printed, because the two kinds of stage that use the array see different loads. ratio_dev_pct
fits a stage whose top plates are driven from low impedances and which transfers their charge to BOT, such as a
switched-capacitor stage. Only the plate-to-plate capacitance moves charge there. ratio_vss_pct fits a stage that
ties BOT to VSS and leaves the top plates as its nodes, such as the PLL loop filter and the mixer's baseband load.
Each node is then loaded by its capacitor and by its own tracks to VSS and the substrate, which is the node's
whole load less c_ab. The coupling c_ab lies between the two top plates, so it joins the two nodes and is a load
to VSS on neither.

The figures it prints are listed below.

| figure | unit | meaning |
|--------|------|---------|
| ratio_dev_pct | % | 100 x (c_b / (r c_a) - 1) |
| ratio_err_pct | % | its magnitude, judged by cap_ratio_err, and by cap_ratio_16_err for caparray_16 |
| ratio_vss_pct | % | 100 x ((cb_node - c_ab) / (r (ca_node - c_ab)) - 1), printed with no row for caparray, and as the stretch row cap_ratio_16_vss for caparray_16 |
| c_a_ff, c_b_ff | fF | plate-to-plate capacitance of A and of B, from imag(i(vbot)) / (2 pi f) |
| c_ab_ff | fF | coupling from A to B, from the current into Vb with A driven |
| ca_node_ff, cb_node_ff | fF | whole load on the driven plate, from its own source's current |

tests/test_cap_ratio_bench.py runs the committed deck on ideal capacitors (tests/cases/cap_ideal.spice). It covers
the drawn ratio, deviations of 0.5 %, 0.505 % and 0.495 % in both signs, the plates in both orders of size (so a
swap of the drives reads -98.4 %), coupling and plate loads from zero to 1 pF that leave the ratio exact, a deck
with no cell, and an open capacitor A, which prints no ratio. For ratio_vss_pct it covers unequal plate loads in
both orders and the plates in both orders of size, coupling from zero to 1 pF that must stay out of it, the
plates and loads of the extracted cell at tt, and a deck with no cell, an open A and an open cell, none of which
prints ratio_vss_pct. The 1:6 deck runs on the same stand-in under the name caparray_16. Its cases are the drawn
ratio, deviations of 0.505 % and 0.495 % in both signs, the plates in both orders of size, eight units of B read
by the 1:6 deck (+33.3 %) and six by the 1:8 deck (-25 %), a deck with no cell, an open A, and a deck whose
drawn_ratio line is missing, set to 0 or not a number, none of which prints a ratio.

The figures of the extracted caparray at each corner are listed below, from the `signoff run
signoff/primitives.toml` of CI on a clean clone of aa8d9c9 (the run logs under
build/signoff/primitives/spec/cap_ratio). The CI run on a clean clone of db4eb06 printed the same figures, all but
ratio_vss_pct, which its bench did not have.

| corner | ratio_err_pct | ratio_vss_pct | c_a_ff | c_b_ff | c_ab_ff | ca_node_ff | cb_node_ff |
|--------|---------------|---------------|--------|--------|---------|------------|------------|
| tt      | 0.1077 | -3.496 | 605.45 | 4838.37 | 33.22 | 667.80 | 4932.38 |
| ss_hot  | 0.0980 | -3.193 | 665.59 | 5319.51 | 33.22 | 727.94 | 5413.52 |
| ff_cold | 0.1196 | -3.862 | 545.32 | 4357.36 | 33.22 | 607.67 | 4451.37 |

cap_ratio_err is met at every corner, four times below its 0.5 % limit, and the deviation is negative at each.

ratio_vss_pct at tt agrees with the hand value from the printed figures, (4932.38 - 33.22) /
(8 x (667.80 - 33.22)) - 1 = -3.496 %. It also agrees with the value from the elements of the extracted netlist,
-3.4958 %, in which A holds 603.20 fF of MIM with 16.81 fF of wiring to VSS, 12.32 fF to the substrate and
2.25 fF to BOT, and B holds 4825.60 fF with 37.24, 23.56 and 12.77 fF. The tracks' loads to VSS and the substrate
do not grow with the unit count. A's one unit carries 29.13 fF of them and B's eight units 60.80 fF. In the loop
filter these loads give b = C1 / C2 = 7.72 instead of 8, which lowers the largest phase margin of section 4 from
53.13 to 52.58 degrees. That figure leaves out c_ab, which lies across R there.

The ratio of the whole loads, cb_node / (8 ca_node) - 1, reads -7.7 % at tt, and design review case L1 gave that
figure for a top plate left at high impedance. It counts c_ab as a load to VSS on each plate, which it is in
neither stage. With BOT on VSS, c_ab joins the two top plates, and in a charge-transfer stage it carries no
charge to BOT. The load of a high-impedance top plate to VSS is given by ratio_vss_pct.

The figures of the extracted caparray_16 at each corner are listed below, from the `signoff run
signoff/primitives.toml` of CI on a clean clone of c77c666 (the run logs under
build/signoff/primitives/spec/cap_ratio_16), which ended in SIGNOFF PASS. A run in a working tree of 8d8c967 with
the bench not yet committed printed the same figures. Both runs printed the caparray figures of the table above
to every digit shown.

| corner | ratio_err_pct | ratio_dev_pct | ratio_vss_pct | c_a_ff | c_b_ff | c_ab_ff | ca_node_ff | cb_node_ff |
|--------|---------------|---------------|---------------|--------|--------|---------|------------|------------|
| tt      | 0.2942 | -0.2942 | -7.920 | 153.29 | 917.03  | 20.85 | 193.84 | 976.59  |
| ss_hot  | 0.2679 | -0.2679 | -7.286 | 168.33 | 1007.24 | 20.85 | 208.88 | 1066.81 |
| ff_cold | 0.3260 | -0.3260 | -8.674 | 138.26 | 826.84  | 20.85 | 178.81 | 886.40  |

cap_ratio_16_err is met at every corner, with 0.17 % left to its 0.5 % limit at ff_cold. The deviation is
negative at each corner and nearly three times that of caparray, for the reason given in section 8.

ratio_vss_pct reads -7.92 % at tt, against -3.50 % for caparray. The tracks of A carry 19.70 fF to VSS and the
substrate (ca_node - c_ab - c_a) and those of B 38.71 fF. As in caparray these loads do not follow the unit
count, and a 10 x 10 um unit holds a quarter of the capacitance of a 20 x 20 um one, so they weigh more here.

## 6. Hand calculation
The kit's cap_cmim (capacitors_mod.lib) is C = CJ w l + CJSW 2 (w + l), with CJ = cap_carea = 1.5 fF/um2 at tt
(cornerCAP.lib) and CJSW = 0.04 fF/um, scaled by 1 + TC1 dT + TC2 dT^2 with TC1 = 3.6e-6 /K and TC2 = 2e-9 /K^2
from 27 degrees C. The wcs corner multiplies cap_carea by 1.1 and bcs by 0.9. The extracted netlist of the same
run holds 2.248 fF of wiring from A to BOT and 12.766 fF from B to BOT. These wiring values, and the 33.22 fF of
c_ab, are the same at every corner, because Magic's extraction uses fixed wiring capacitance values rather than
the corner's. The extracted netlists of the CI run of section 5 at tt, ss_hot and ff_cold (cells.spice in each
corner's run folder) are identical, so the corner moves only the MIM. The table below compares the hand value of A with c_a_ff.

| corner | CJ w l | CJSW 2 (w + l) | temperature factor | unit | plus wiring | c_a_ff |
|--------|--------|----------------|--------------------|------|-------------|--------|
| tt      | 600.0 fF | 3.2 fF | 1              | 603.20 fF | 605.45 fF | 605.45 fF |
| ss_hot  | 660.0 fF | 3.2 fF | 1.000216 (85 C) | 663.34 fF | 665.59 fF | 665.59 fF |
| ff_cold | 540.0 fF | 3.2 fF | 0.999768 (-40 C) | 543.07 fF | 545.32 fF | 545.32 fF |

The hand values agree with the bench to 0.01 fF, and B agrees in the same way (8 x 603.2 + 12.77 = 4838.37 fF at
tt).

## 7. Wiring and the residual error
The wiring from A's one unit to BOT is 2.248 fF, and that from B's eight units 12.766 fF, or 1.596 fF per unit.
The 0.65 fF by which A's unit exceeds B's average is the whole error, -0.108 % at tt. Part of A's wiring does not
grow with its unit count: A has a track in every channel and a bus as long as B's. A scratch run of the same day
with the shield margin at 3.0 um instead of 1.5 um, which moves every track 1.5 um further from the bottom-plate
strips, read -0.093 % at tt (SHIELD_MARGIN set to 3.0 in a working copy, rebuilt, and simulated with `signoff sim
signoff/primitives.toml cap_ratio --corner tt`, 2026-12-19). The tracks' fringe to the strips therefore gives
about 0.015 % of the error. The rest was not split further. Its likely source is the place of the units: A sits in
the middle with bottom-plate strip in every row gap around it, while six of B's eight units sit next to a dummy
row, whose plates are on VSS. The margin was kept at 1.5 um, since 0.015 % does not pay for 10 % more area.

## 8. Sign-off figures
The figures below are from the `signoff run signoff/primitives.toml` of CI on a clean clone of db4eb06
(build/signoff/primitives/report.json), with parasitics "c" for both cells. DRC, LVS and pex pass for both, and
the `make check-geometry` of that run passes both: the centroids of A and B coincide at (72.8, 54.0) um, and
every one of the 16 and 34 edge units is a dummy.

| cell | area | extracted wiring | top plate to BOT wiring |
|------|------|------------------|-------------------------|
| caparray     | 18236 um2 | 360 fF  | A 2.25 fF, B 12.77 fF |
| caparray_30p | 51396 um2 | 1083 fF | BB 88.9 fF |

caparray_16 was added later. Its figures below are from the CI run on a clean clone of aa8d9c9
(build/signoff/primitives/netlists/caparray_16.spice), where DRC, LVS, pex and `make check-geometry` pass it with
the centroids of A and B at (47.8, 29.0) um and all 16 edge units dummies.

| cell | area | extracted wiring | top plate to BOT wiring |
|------|------|------------------|-------------------------|
| caparray_16 | 7086 um2 | 210 fF | A 1.69 fF, B 7.43 fF |

The wiring figures hold at every corner, because the extraction does not follow the corner (section 6).

By hand from those figures, with units of 151.6 fF at tt (section 6), the plate-to-plate ratio of caparray_16
is (6 x 151.6 + 7.43) / (6 x (151.6 + 1.69)) - 1 = -0.29 %. The bench of section 5 reads -0.294 % at tt, and its
c_a_ff and c_b_ff equal the hand values 153.29 and 917.03 fF, so the MIM units match as drawn and the whole error
is the wiring to BOT. A's one unit carries 1.69 fF of it and each of B's 1.24 fF, so A holds 6 x 1.69 - 7.43 =
2.71 fF more than its share, and the deviation is -2.71 fF / (6 c_a). The hand estimate was made at tt only.
Because the wiring does not follow the corner, the same expression gives the bench's -0.268 % at ss_hot and
-0.326 % at ff_cold, where the unit is smallest. The difference in wiring weighs more against the smaller unit,
which is why caparray_16 reads nearly three times caparray's -0.108 %.

The 30 pF capacitor holds 30.16 pF of MIM in 51396 um2, 0.59 fF/um2 against the kit's 1.5 fF/um2. The dummy ring
takes 34 of its 84 units, and the channels 27 % of the width.

The "c" setting is written in the configuration with its reason. At 1 MHz, even 100 Ohm in series with B's
4.84 pF would lower c_b_ff by (omega R C)^2, 9e-6 of its value, and Magic's resistance extraction can fail on a
cell with no MOS.

## 9. Planted faults
Three patches of tests/faults are [[fault]] entries of signoff/primitives.toml, rebuilt with `make gds` and
judged by `make check-geometry`.

| fault | patch | must print |
|-------|-------|------------|
| cap_unit_moved    | moves the A unit at the centre of caparray one 5 nm grid step to the right | centroid of A |
| cap_dummy_missing | leaves out the middle dummy of the top row of every array | is on B, not a dummy |
| cap_bot_short     | widens the first Metal5 shield of every array onto the bottom-plate strip of the first core column | ports VSS and BOT are one net |

## 10. Limits
The bottom plate is common to all capacitors, so a differential pair of capacitors with separate bottom plates
needs a second array. A one-row core is refused, because the bottom plate's Via4 row lies in a gap between core
rows. The dummy ring is made of full units, so a small array spends most of its area on dummies, 16 of 25 units in
the reference. Counts that fill no point-symmetric core spend more, 18 of 25 units in caparray_16 and 24 of 25 for
a single unit. Interior dummies keep the centroids exact, but the units next to them see a VSS plate where their
neighbours see a unit of the array, which the interior dummies at the core's corners keep to the fewest units.
