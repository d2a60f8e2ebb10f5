# guardring: closed tap ring with a Metal1 tie

## 1. Design
The guard ring is a closed band of tap diffusion around a cell, with Metal1 over its whole length and one row of
contacts on its centre line. A ptap ring (kind "p") is Activ in pSD in the substrate and guards nMOS. An ntap
ring (kind "n") is Activ out of pSD in an NWell, and guards pMOS. The NWell of an ntap ring covers the ring and
everything inside it, with NW.e (0.24 um) beyond the ring's outer edge. The pSD of a ptap ring encloses its Activ
by pSD.c1 (0.03 um). The Metal1 band has the Activ's outline, and the tie port is labelled on its bottom side.

Every side of the ring is a whole number of contact pitches long, with a contact at each corner. The generator
takes the smallest such ring whose inner edge keeps the given space from the box on all four sides, so every
contact space in the ring equals the pitch less 0.16 um. The ring check of doc/geometry.md relies on that.

A link joins a Metal1 box of the tie net inside the ring to the nearest side of the ring, with a straight
Metal1 strap as wide as the box. The quad uses two links to join its VSS straps to its ring, and the
differential pairs one from each dummy's tie bar (doc/diffpair.md).

The generator is suiro/primitives/guardring.py, and it draws into the cell that it is given.

    guardring(cell, around=None, kind="p", width=0.40, pitch=0.34, space=0.40, tie="VSS", links=())

## 2. Parameters
The parameters and their limits are listed below. A value out of range raises devices.SizeError.

| parameter | default | range | reason |
|-----------|---------|-------|--------|
| around    | all that the cell holds | a box with area, in um | |
| kind      | p       | p or n | |
| width     | 0.40 um | 0.30 um and up, a multiple of 0.01 um | Cnt.a + 2 x Cnt.c holds one contact; the centre line stays on the 5 nm grid |
| pitch     | 0.34 um | 0.34 to 0.52 um, on the 5 nm grid | Cnt.a + Cnt.b, up to Cnt.a + tech.RING_CNT_SPACE_MAX (2 x Cnt.b) |
| space     | 0.40 um | 0.34 um and up, on the 5 nm grid | pSD.b + pSD.c1 from any pSD inside, which also keeps pSD.j from every NFET gate and NW.f from any NWell |
| tie       | VSS     | a name with no space | |
| links     | none    | boxes inside the ring, 0.16 um wide or more | M1.a |

A ring cannot be too small to close. At the least space its hole is 0.68 um across, 0.46 um2, above Act.e
(0.15 um2), and the pSD hole is 0.38 um2, above pSD.l (0.25 um2). A box with no area, an empty cell, an unknown
kind, a tie name that is empty or holds a space, and a link outside the ring are refused.

## 3. Reference cells
Two reference cells are signed off in signoff/primitives.toml, each with its own xschem schematic. Each holds one
transistor of w = 1 um, l = 0.13 um and ng = 1, built by ringed_mos() in layout/build.py. The gate is brought out
on a Metal1 pad above the active, and source and drain are labelled on the kit's Metal1 strips.

| cell | schematic | device | ring | ports |
|------|-----------|--------|------|-------|
| guardring   | xschem/guardring.sch   | sg13_lv_nmos | ptap, tied to VSS | D G S VSS |
| guardring_n | xschem/guardring_n.sch | sg13_lv_pmos | ntap in an NWell, tied to VDD | D G S VDD |

The ring is the only tie of the transistor's bulk. LVS takes the tap as a wire, so the schematics hold the
transistor alone with its bulk on the tie port. The quad's reference instance is drawn inside a ptap ring as
well (doc/quad.md).

## 4. Sign-off figures
The figures below come from the CI run on a clean clone of 82b0f8d. Area, wiring and the DRC, LVS and pex
verdicts are from its `signoff run signoff/primitives.toml` (build/signoff/primitives/report.json), with
parasitics "c" for the two reference cells and "rc" for the quad. The contact counts and the ring verdicts are
from its `make check-geometry`. DRC, LVS and pex pass for all three cells.

| cell | area | extracted wiring | ring contacts | ring check |
|------|------|------------------|---------------|------------|
| guardring   | 8.80 um2   | 0.50 fF  | 30  | pass |
| guardring_n | 15.41 um2  | 0.92 fF  | 36  | pass |
| quad        | 876.70 um2 | 169.5 fF | 352 | pass |

The ring adds 110.3 um2 (14 %) to the quad, whose bounding box without a ring is 766.39 um2, read from the GDS
built at 9b98562.

## 5. Planted fault
tests/faults/ring_gap.patch leaves a 1 um gap in the middle of the top side of every ring, on Activ, Metal1 and
pSD. It is the [[fault]] ring_gap of signoff/primitives.toml, rebuilt with `make gds` and judged by
`make check-geometry`, which must print "ring FAIL: Activ: 1 polygon with 0 holes".

## 6. Tests
The generator's tests are in tests/test_guardring.py. The rings that they draw around a finger of plain
rectangles are judged by the ring check of suiro/geometry/. The cases are listed below.

| case | expected |
|------|----------|
| three boxes (one off the grid, one of 5 nm) at pitches 0.34, 0.40 and 0.52 um | whole pitches a side, the space kept, no more than one pitch to spare, every edge on the grid |
| a 2.0 x 1.0 um box, figures derived in the test's comment | 10 and 7 pitches, 34 contacts, outer box (-0.90, -0.89, 2.90, 1.89) um |
| width 0.30, pitch 0.34 and 0.52, space 0.34 um | drawn |
| width 0.29 and 0.405, pitch 0.335, 0.525 and 0.3421, space 0.335 and 0.4021 um | refused |
| box with no area, empty cell, unknown kind, bad tie name, link outside, link 0.15 um wide | refused |
| ptap ring around an nMOS and ntap ring around a pMOS, pitch 0.34 and 0.52 um | ring check passes |
| ntap ring | its Activ lies at least NW.e inside the NWell, and no pSD is drawn for it |
| link near the left side, link near the right side | a strap to that side only |

## 7. Limits
The ring holds one row of contacts whatever its width. A link is a straight strap, and the caller keeps it clear
of other metal inside the ring. An ntap ring's NWell covers all that it surrounds, so it cannot guard a cell that
holds nMOS, and the generator does not refuse one. The ring's resistance is not characterised.
