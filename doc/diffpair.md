# diffpair: common-centroid differential pair

## 1. Design
The differential pair holds two matched sg13_lv_nmos or sg13_lv_pmos transistors, side A and side B, with a
common source. Each side is split into units of ng = 2, and every unit is its own Activ island with the drain on
its middle strip and the source on its two outer strips. The units stand in a common-centroid pattern with one
dummy unit at both ends of every row, and the whole pair sits inside a guard ring of the bulk's kind
(doc/guardring.md).

Two patterns are drawn. In two rows, row 1 holds A B A B and row 2 holds B A B A. The mirror about the array's
vertical centre line then turns every A unit into a B unit, and the centroids of A and B coincide at the array
centre in x and in y. In one row, the units run A B B A, repeated, and the centroids coincide in x.

The generator is suiro/primitives/diffpair.py. It draws its units with suiro/primitives/units.py, which the
current mirror uses as well (doc/mirror.md).

    diffpair(layout, name="diffpair", kind="nmos", w=8.0, l=0.13, units=4, rows=2)

The floor plan of the two-row pattern is shown below, top to bottom, inside the guard ring.

    gate buses (Metal2): GA next to the row, then GB
    row 1: dummy A B A B dummy, gates contacted on top,
           two drain buses over the active, DA near the centre and DB above it
    source bar (Metal1), 1 um high, with every unit's source strips
    row 2: row 1 mirrored about the bar, B A B A, with DB near the centre and DA below it
    gate buses: GB next to the row, then GA

Each side's drain and gate buses are joined from row to row by Metal3 straps, A's at the left end and B's at the
right end, at mirrored places. The straps carry the labels DA, GA, DB and GB half way between the rows. Each
dummy unit has its strips and gate joined on Metal1, and a Metal1 bar runs from it to the guard ring, so every
terminal of a dummy is on the bulk.

## 2. Parameters
The parameters and their limits are listed below. A value out of range raises devices.SizeError.

| parameter | default | range | reason |
|-----------|---------|-------|--------|
| kind  | nmos    | nmos (ptap ring, bulk VSS) or pmos (ntap ring in an NWell, bulk VDD) | |
| w     | 8.0 um  | a finger width w / (2 units) of 0.845 um or more, on the 5 nm grid | both drain buses over the active, with V1.c1 at the strip ends |
| l     | 0.13 um | 0.13 um and up, on the 5 nm grid | Gat.a |
| units | 4       | even, 2 or more, a side | the centroids of A and B part for an odd count in either pattern |
| rows  | 2       | 1 (ABBA) or 2 (cross-coupled) | |

tests/test_sizes.py holds a case just past each limit. An unknown kind raises ValueError.

## 3. Ports
The ports are listed below.

| port | direction | description |
|------|-----------|-------------|
| DA, DB | inout  | drains of sides A and B, labelled on their Metal3 straps |
| GA, GB | input  | gates of sides A and B, labelled on their Metal3 gate straps |
| S      | inout  | common source, labelled at the centre of the Metal1 source bar |
| VSS    | supply | bulk, dummies and ptap ring of the nMOS pair (VDD and an ntap ring for pmos) |

## 4. Reference cells
Two reference cells are signed off in signoff/primitives.toml, each with its own xschem schematic. The sizes are
the bounding boxes of the GDS built at 011a022.

| cell | schematic | devices | pattern | ring | size |
|------|-----------|---------|---------|------|------|
| diffpair   | xschem/diffpair.sch   | sg13_lv_nmos, w = 8 um, l = 0.13 um a side, four units of 2 x 1 um | two rows | ptap, VSS | 14.74 x 7.94 um |
| diffpair_p | xschem/diffpair_p.sch | sg13_lv_pmos, w = 4 um, l = 0.13 um a side, two units of 2 x 1 um | one row | ntap, VDD | 15.16 x 5.98 um |

The size of diffpair is that of the input pair of the differential amplifier ahead of the LO divider ("Suiro
architecture", section 10), which must pass a clock of up to 4.964 GHz. At the bench's 100 uA a side the pair
gives gm = 1.03 mS at tt (section 6), a gain of 2.1 into 2 kOhm loads, and l stays at its minimum for speed. Its
16 signal fingers of 1 um keep the gate resistance of each finger low. diffpair_p has no bench. It is there so
that the generator's pMOS and one-row paths pass DRC, LVS and pex as well.

## 5. Symmetry of the two sides
The source bar, with every source strip of both rows, is symmetric about both centre lines, and S is fed at its
centre. At the balance point the two sides therefore see the same source voltage, which is what sets the DC
offset. The drains only see their wiring through the output conductance, and the gates carry no DC current.

A drain or gate bus that ended at its own side's last unit passed over different gates of the other side, and
the capacitances of the two sides parted. Each bus now spans every signal unit of its row. The extracted wiring
capacitance of each port net is given below. Both runs are `make char-diffpair` (benches/char/netcap.py on the
netlist of `signoff extract`), the first on a scratch copy whose generator stopped each bus at its own last unit.

| net or pair | buses to own last unit | buses across the row |
|-------------|------------------------|----------------------|
| DA          | 4.824 fF | 5.605 fF |
| DB          | 4.703 fF | 5.603 fF |
| GA          | 5.081 fF | 5.893 fF |
| GB          | 5.153 fF | 5.894 fF |
| DA to GB    | 0.313 fF | 0.314 fF |
| DB to GA    | 0.130 fF | 0.313 fF |
| all         | 15.355 fF | 17.020 fF |

The runs are build/char/diffpair/20261219T221832Z (scratch copy) and build/char/diffpair/20261219T221823Z.
The total of the second run equals the diffpair.wiring_fF figure that `signoff run` reports (17.02 fF), a second
sum of the same capacitors.

Moving the S label from the bar's centre to its left end changed dp_vos_sys from 0.54 nV to 0.04 nV at tt and
left it under 0.1 nV at every corner (`signoff sim signoff/primitives.toml dp_offset --samples 0` on a scratch
copy, 2026-12-19). The current along the bar drops a voltage that grows along x, and the common centroid cancels
that gradient.

## 6. Offset bench
The bench dp_offset (xschem/tb_dp_offset.sch, netlisted into benches/dp_offset.sp) loads DA and DB with ideal
2 kOhm resistors from vdd and draws 200 uA from S with an ideal current source. GB sits at 0.7 V. A voltage-
controlled source sets GA to 0.7 V plus 1e4 times v(DA) - v(DB), so the DC operating point is the one where both
drains are equal. The offset is v(GA) - v(GB) there, positive when GA must sit above GB. Then the loop is opened
and GA is stepped 0.5 mV either side of the offset, and gm is the change of I_A - I_B over the 1 mV step.

The figures it prints are listed below.

| figure | unit | meaning |
|--------|------|---------|
| vos_mv     | mV | signed input offset, judged by dp_vos_sigma over 40 samples |
| vos_sys_mv | mV | its magnitude, judged by dp_vos_sys |
| ida_ua, idb_ua | uA | drain currents at the balance point |
| gm_ms      | mS | gm of one side at the balance point |
| id_gm_mv   | mV | I_D / gm |

tests/test_dp_offset_bench.py runs the committed deck on a square-law stand-in (tests/cases/dp_square.spice),
whose offset and gm have closed forms. It covers equal sides, a threshold or a current factor larger on either
side, offsets of 0.1005 and 0.0995 mV, gm at two current factors and at a 20 mV offset, and a deck with no cell,
which prints no figure.

The figures of the extracted pair at each corner are listed below, from the `signoff run
signoff/primitives.toml` of CI on a clean clone of 011a022 (build/signoff/primitives/report.json and the run logs
under build/signoff/primitives/spec/dp_offset).

| corner | vos_sys_mv | gm_ms | id_gm_mv |
|--------|------------|-------|----------|
| tt      | 5.37e-07 | 1.027 | 97.3  |
| ss_hot  | 5.16e-07 | 0.975 | 102.6 |
| ff_cold | 5.76e-07 | 1.112 | 89.9  |

dp_vos_sys is met at every corner, more than five orders below its 0.1 mV limit. A figure under 1e-6 mV (1 nV) is
at the resolution of the extraction, whose mirrored source resistors differ by 0.4 mOhm, and of the simulator. It
shows that the offset is below 1 nV, not its value.

## 7. Mismatch
dp_vos_sigma is the sigma of vos_mv over 40 fixed-seed mismatch samples at tt. It is 5.352 mV on the extracted
pair in the same CI run, with a sample mean of 1.55 mV, and 5.340 mV on the schematic
(`signoff sim signoff/primitives.toml dp_offset --corner tt --schematic`, 2026-12-19).

The hand value follows Pelgrom's law with the kit's mismatch parameters (sg13g2_moslv_mismatch.lib). Each device
instance of the mismatch library draws its own threshold shift, of sigma 3.9 mV um / sqrt(W L), its own mobility
factor, of sigma 0.5 % um / sqrt(W L), and its own w and l, of sigma 4 nm and 2 nm. The extracted netlist holds each
side as 8 fingers of W = 1 um and L = 0.13 um. The terms of the pair, each the difference of two sides of 8
fingers, are listed below.

| term | one finger | one side (8 fingers) | pair (A - B) |
|------|-----------|----------------------|--------------|
| threshold           | 10.82 mV | 3.82 mV  | 5.41 mV  |
| mobility factor     | 1.39 %   | 0.490 %  | 0.693 %  |
| l, as 2 nm / 130 nm | 1.54 %   | 0.544 %  | 0.769 %  |
| w, as 4 nm / 1 um   | 0.40 %   | 0.141 %  | 0.200 %  |

The current-factor terms add to 1.054 %, and they enter the offset times I_D / gm, 97.3 mV at tt (section 6),
which gives 1.03 mV. With the threshold term, sigma(vos) = sqrt(5.41^2 + 1.03^2) = 5.50 mV. The 40 samples gave
5.35 mV, 3 % below, while the sigma of 40 samples has a spread of its own of about 11 %. The l term assumes
I_D proportional to 1 / L, and the threshold's own dependence on L is left out.

The schematic holds each side as one device of w = 8 um and ng = 8, which draws one w and one l. Its l term is
then 1.54 % a side, and its hand sigma 5.85 mV. The samples gave 5.34 mV.

## 8. Sign-off figures
The figures below are from the `signoff run signoff/primitives.toml` of CI on a clean clone of 011a022
(build/signoff/primitives/report.json), with parasitics "rc" for diffpair and "c" for diffpair_p. DRC, LVS and
pex pass for both cells, and the `make check-geometry` of that run passes both, groups GA and GB with their
dummies and the ring. The device counts are those of the extracted netlists of that run, where a dummy has its
drain, gate and source on one net.

| cell | area | extracted wiring | extracted devices |
|------|------|------------------|-------------------|
| diffpair   | 117.04 um2 | 17.02 fF | 24 fingers, 8 of them dummies |
| diffpair_p | 90.66 um2  | 9.96 fF  | 12 fingers, 4 of them dummies |

## 9. Planted fault
tests/faults/dp_unit_moved.patch moves the first A unit of row 1 one 5 nm grid step to the right, with its strips,
contacts and vias. It is the [[fault]] dp_unit_moved of signoff/primitives.toml, rebuilt with `make gds` and judged
by `make check-geometry`, which must print "centroid of GA". The unit is 2 of GA's 8 fingers, so the centroid of
GA moves by 1.25 nm.
