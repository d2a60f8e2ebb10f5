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
  Magic's rules ask for 0.81 um.
- Shield: a Metal5 strip on VSS lies under every channel, so that the tracks see VSS below them rather than the
  bottom plate. The dummy plates join the shields, and the dummy stubs drop to them through two TopVia1.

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
| pattern | None | rows of letters, top row first, A for caps[0], B for caps[1] and so on; at least two rows | the Via4 row of the bottom plate lies in a gap between core rows |
| bottom  | BOT | | |
| dummy   | VSS | | |

The pattern must be a rectangle that holds exactly the counts, and the mean column and mean row of every
capacitor must equal those of A, in exact integer arithmetic. Any other pattern is refused. Without a pattern,
the generator takes the squarest core of two or more rows that can be filled point-symmetrically: each unit and
its image through the centre belong to one capacitor, and a capacitor with an odd count takes the centre. Only one
count may then be odd, and the core needs an odd number of rows and of columns. Each pair of places, in reading
order, goes to the capacitor with the largest share of its count still to place.

tests/test_sizes.py holds a case just past each size limit, every pattern refusal, four default patterns, and a
check that every default pattern of up to 12 units of each of two capacitors, with and without a third of two
units, is common-centroid. Besides the reference cells, scratch DRC runs (2026-12-19, `signoff run --only drc` on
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
filter and the baseband load tie it to VSS.

## 4. Reference cells
Two cells are signed off in signoff/primitives.toml, each with its own xschem schematic. Sizes are the bounding
boxes of the GDS built in the CI run on a clean clone of db4eb06.

| cell | schematic | capacitors | core | dummies | size |
|------|-----------|------------|------|---------|------|
| caparray     | xschem/caparray.sch     | A 1 unit, B 8 units, 20 x 20 um | 3 x 3, BBB / BAB / BBB | 16 | 156.4 x 116.6 um |
| caparray_30p | xschem/caparray_30p.sch | BB 50 units, 20 x 20 um         | 5 x 10                 | 34 | 328.2 x 156.6 um |

caparray is a scaled copy of the passive loop filter of the PLL of release 0.4, whose charge pump feeds a series
R and C1 in parallel with C2. The ratio b = C1 / C2 sets the largest phase margin of that third-order loop,
atan(sqrt(b + 1)) - atan(1 / sqrt(b + 1)), and b = 8 gives 53.1 degrees. Here C2 is one unit (A) and C1 eight (B),
so C2 takes the centre of a 3 x 3 core and C1 the ring around it. The loop filter itself will take more units of the
same generator once the loop is sized. Note that the phase margin moves by only 0.08 degrees for a 0.5 % error of
b, so the cap_ratio_err limit is set by the generator's other users (a switched-capacitor stage, the four matched
baseband capacitors) rather than by this one.

caparray_30p is the size check of the generator: the 30 pF baseband capacitor of one mixer path (architecture
section 6.2), 50 units of 603.2 fF (section 6), or 30.16 pF. It has no bench row.

## 5. Ratio bench
The bench cap_ratio (xschem/tb_cap_ratio.sch, netlisted into benches/cap_ratio.sp) holds both top plates at
vdd / 2 and BOT at 0 V through a zero-volt source. An AC analysis at 1 MHz drives A with 1 V while B, BOT, VSS and
the substrate stay at AC ground, and then drives B. The charge that reaches BOT gives each capacitor's
plate-to-plate capacitance. It holds the MIM itself and the coupling of the capacitor's wiring to the bottom
plate, and it leaves out the coupling between top plates and the load of each top plate to VSS and the
substrate. Those are printed apart, because a stage whose top plates are driven from low impedances does not see
them in its charge transfer, while a node left at high impedance does.

The figures it prints are listed below.

| figure | unit | meaning |
|--------|------|---------|
| ratio_dev_pct | % | 100 x (c_b / (8 c_a) - 1) |
| ratio_err_pct | % | its magnitude, judged by cap_ratio_err |
| c_a_ff, c_b_ff | fF | plate-to-plate capacitance of A and of B, from imag(i(vbot)) / (2 pi f) |
| c_ab_ff | fF | coupling from A to B, from the current into Vb with A driven |
| ca_node_ff, cb_node_ff | fF | whole load on the driven plate, from its own source's current |

tests/test_cap_ratio_bench.py runs the committed deck on ideal capacitors (tests/cases/cap_ideal.spice). It covers
the drawn ratio, deviations of 0.5 %, 0.505 % and 0.495 % in both signs, the plates in both orders of size (so a
swap of the drives reads -98.4 %), coupling and plate loads from zero to 1 pF that leave the ratio exact, a deck
with no cell, and an open capacitor A, which prints no ratio.

The figures of the extracted caparray at each corner are listed below, from the `signoff run
signoff/primitives.toml` of CI on a clean clone of db4eb06 (build/signoff/primitives/report.json and the run logs
under build/signoff/primitives/spec/cap_ratio).

| corner | ratio_err_pct | c_a_ff | c_b_ff | c_ab_ff | ca_node_ff | cb_node_ff |
|--------|---------------|--------|--------|---------|------------|------------|
| tt      | 0.1077 | 605.45 | 4838.37 | 33.22 | 667.80 | 4932.38 |
| ss_hot  | 0.0980 | 665.59 | 5319.51 | 33.22 | 727.94 | 5413.52 |
| ff_cold | 0.1196 | 545.32 | 4357.36 | 33.22 | 607.67 | 4451.37 |

cap_ratio_err is met at every corner, four times below its 0.5 % limit, and the deviation is negative at each.
With each plate's whole load, the ratio would read -7.7 % at tt, because the 33 fF between the tracks of A and B
and the plates' loads to VSS do not grow with the unit count (design review, case L1).

## 6. Hand calculation
The kit's cap_cmim (capacitors_mod.lib) is C = CJ w l + CJSW 2 (w + l), with CJ = cap_carea = 1.5 fF/um2 at tt
(cornerCAP.lib) and CJSW = 0.04 fF/um, scaled by 1 + TC1 dT + TC2 dT^2 with TC1 = 3.6e-6 /K and TC2 = 2e-9 /K^2
from 27 degrees C. The wcs corner multiplies cap_carea by 1.1 and bcs by 0.9. The extracted netlist of the same
run holds 2.248 fF of wiring from A to BOT and 12.766 fF from B to BOT. The table below compares the hand value
of A with c_a_ff.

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

The 30 pF capacitor holds 30.16 pF of MIM in 51396 um2, 0.59 fF/um2 against the kit's 1.5 fF/um2. The dummy ring
takes 34 of its 84 units, and the channels 27 % of the width.

The "c" setting is written in the configuration with its reason. At 1 MHz, even 100 Ohm in series with B's
4.84 pF would lower c_b_ff by (omega R C)^2, 9e-6 of its value, and Magic's resistance extraction can fail on a
cell with no MOS.

## 9. Planted faults
Two patches of tests/faults are [[fault]] entries of signoff/primitives.toml, rebuilt with `make gds` and judged
by `make check-geometry`.

| fault | patch | must print |
|-------|-------|------------|
| cap_unit_moved    | moves the A unit at the centre of caparray one 5 nm grid step to the right | centroid of A |
| cap_dummy_missing | leaves out the middle dummy of the top row of every array | is on B, not a dummy |

## 10. Limits
The bottom plate is common to all capacitors, so a differential pair of capacitors with separate bottom plates
needs a second array. A one-row core is refused, because the bottom plate's Via4 row lies in a gap between core
rows. The dummy ring is made of full units, so a small array spends most of its area on dummies, 16 of 25 units in
the reference.
