# geometry: centroid, dummy and guard-ring check

## 1. Design
The geometry check (suiro/geometry/, command `suiro-geometry` or `python -m suiro.geometry`) judges a cell from
its GDS alone. It reads a file, a cell name, the port names of the matched groups and supplies, the tie port of a
guard ring and any other ports that must stay apart, and it never reads a generator's parameters. Every later
primitive with matched devices or a ring is held to it. `make check-geometry` runs it on the quad and the two
differential pairs (groups by gate, and ring), on the two current mirrors (groups by drain, and ring), on the two
guard-ring reference cells (ring), on the three capacitor arrays (MIM units by top plate, with BOT as a port) and
on the two resistor arrays (rppd segments by head, and ring), and goes on to the next cell after a failure.

The cell is flattened and its nets are extracted with klayout.db.LayoutToNetlist. Diffusion (Activ minus GatPoly)
and GatPoly connect to Metal1 through Cont, and every metal connects to the next through its via, from Metal1 up
to TopMetal2. A MIM plate connects to TopMetal1 through Vmim (129/0) and never to the Metal5 under it. GatPoly
under PolyRes (128/0) is resistor body and conducts nothing, as in the PDK's LVS deck, so the two heads of an rppd
body are separate nets. A port is a text on a metal's text layer (x/25) or pin layer (x/2), and it names the net
of that metal's drawing shape under the text's origin.

Each named port must be labelled on exactly one net, and no two named ports may share a net. The groups, the
supplies and the ring's tie are named by their own options. `--ports` names further ports, which are held to the
same rule and take part in no other check. The capacitor arrays name their bottom plate there (`--ports BOT`). A
dummy whose Metal5 plate reaches a bottom-plate strip joins BOT to VSS while every unit keeps its role, because a
dummy's plates may lie on a supply. Without BOT named, only LVS would find that short.

The check is a package, suiro/geometry/, with one module for each step, as listed below.

| module | contents |
|--------|----------|
| layout.py | reads and flattens the cell, extracts its nets, and finds the MOS gates, MIM units and rppd segments with their area moments |
| roles.py | the net of each port, and the group or dummy role of every gate, MIM unit and segment |
| centroid.py | group centroids, the reference point between sets of equal size, and their coincidence |
| dummies.py | rows, their end dummies, and the edge units of a MIM grid |
| ring.py | guard-ring continuity, its tie net, and the guarded devices in its hole |
| driver.py | every check asked for on one cell, and its report |
| `__main__.py` | the command line (`suiro-geometry`, `python -m suiro.geometry`) and its exit codes |

## 2. Devices
A MOS gate is GatPoly over Activ. Each connected region of that overlap is one finger, and one finger is one
device. By default a device's group is the port whose net its gate reaches. With `--terminal drain` it is the
port whose net one of its diffusions reaches instead, as in a current mirror whose units share one gate net and
differ in their drain net. Source and drain look alike in a layout, so "drain" means either diffusion. A device
whose diffusions reach two groups is in neither, and the check fails naming its position and both groups
("device at x=2.065, y=0.500 um has diffusions on IN and OUT"). When this leaves a group with no device, the
centroid and dummy checks are not run and the cell still fails with exit code 1.

The channel direction of a finger is read from its diffusion. Diffusion left and right of the gate makes a finger
whose rows run along x, and diffusion above and below makes one whose rows run along y. A gate with diffusion on all
four sides, or with none beside it, is refused as an input error.

With `--terminal top` the devices are MIM units instead: each connected MIM (36/0) polygon is one unit, its group
is the port that its plate reaches through Vmim and TopMetal1, and its bottom plate is the net of the Metal5
under it. A cell with no MIM is then an input error, and a ring cannot be asked for.

With `--terminal head` the devices are rppd segments. A body is a merged PolyRes polygon that lies inside pSD
(14/0) and SalBlock (28/0) and outside nSD (7/0), which is how the PDK's LVS deck tells rppd from rhigh. Its ends
are the GatPoly polygons that share an edge with it. A body with other than two ends or with ends on adjacent
sides, and a PolyRes polygon that lies only partly inside those markers, fail the check with exit code 1 and are
named by their centre ("rppd body at x=8.500, y=2.200 um has 1 end (GatPoly heads on its edge), not 2"). Heads
above and below a body make a segment whose rows run along x, and heads left and right make one whose rows run
along y. A cell with no rppd body is an input error.

A segment's group is found by a walk over nets. The walk starts at the segment's two end nets and passes from net to
net through the bodies of other segments, and it stops at every net that carries a label. If exactly one group
port is reached, the segment belongs to that group. If two or more are reached, the segment is in no group and the
check fails naming it ("segment at x=3.500, y=2.200 um joins A and B"). A series chain is thus one group, named by
the port at its head, and the segments of parallel groups share a labelled common tail without joining each other
through it. A segment is a dummy when it is in no group and both of its ends are on supplies.

## 3. Centroid coincidence
Each group keeps twice its gate, MIM or rppd body area and six times its area-weighted centroid coordinates, all as
integers in database units (the shoelace sums of every polygon). Two groups coincide when the cross products of these
sums are equal in x and in y. There is no tolerance, so one unit moved by one 5 nm grid step fails however many
units a group has.

On a miss, the largest set of coinciding groups is the reference and every group outside it is named. Between sets
of equal size, the set nearer the centroid of the devices in no group is taken. This only chooses the name in the
message, and the verdict does not depend on it.

## 4. Rows and dummies
Fingers of one direction whose extents across it overlap lie at one height. At one height, a space between
neighbouring gates wider than 2.0 um (ROW_BREAK) starts a new row, so two separate islands form two rows and each
needs its own dummies. The quad's widest space between neighbouring gates is 0.920 um, as printed by
`make check-geometry` in the CI run on a clean clone of 952d3c6.

In every row that holds a device of a group, the first and the last finger must be dummies. The first finger of
a row along x is its leftmost, and that of a row along y its lowest. A finger is a dummy when all of the
following hold:
- it is in no group
- its gate is on a supply, or on the net of a diffusion beside it (gate tied to source)
- none of its diffusions is on a labelled net other than a supply or its own gate's net

Rows of rppd segments are formed from the bodies' extents in the same way, with the same 2.0 um break. In every
row that holds a group segment, the first and the last segment must be dummies as defined in section 2.

## 5. Edge units of a MIM array
MIM units whose y extents overlap share a row, and units whose x extents overlap share a column. A unit is an edge
unit when one of its eight neighbours in that grid of rows and columns is missing, so the ring around an array is
made of edge units, and a missing corner dummy makes the core's corner unit an edge unit too. Every edge unit must
be a dummy. A MIM unit is a dummy when all of the following hold:
- it is in no group
- its plate is on a supply or on its own bottom plate
- its bottom plate is on a supply or on its own plate

A unit with no Metal5 under it is never a dummy.

## 6. Guard-ring continuity
A ptap is Activ in pSD and out of NWell, and an ntap is Activ in NWell and out of pSD. The ring is every merged
tap polygon of the asked kind that reaches the bounding box of all tap Activ of that kind, so tap rails inside
the ring are left out. The ring passes when all of the following hold:
- its Activ is one polygon with one hole
- the Metal1 over its Activ is one polygon with one hole
- its contacts, each grown by 0.18 um (half of tech.RING_CNT_SPACE_MAX, which is 2 x Cnt.b) once along x and
  once along y, merge into one polygon with one hole
- every guarded gate (nMOS in a ptap ring, pMOS in an ntap ring) lies in the Activ's hole
- every Metal1 polygon of the ring is on the net of the tie port

A gate is a pMOS when it lies in pSD. The regions are merged with minimum coherence, so shapes that meet only at a
corner stay apart. The contacts are grown along each axis apart, not into the corners, because a square growth
joins the two neighbours of a missing corner contact across the diagonal, and the ring would pass with that
contact missing. The guard-ring generator draws contact spaces from Cnt.b (0.18 um) to 0.36 um, which merge,
and one missing contact leaves a gap of at least 0.52 um, which does not.

With `--terminal head` a ptap ring guards the rppd segments, and every body must lie in the ring's hole. An ntap
ring cannot be asked for in this mode.

A cell with no tap of the asked kind fails with "the ring is missing". A cell with no gate of the guarded kind is
an input error.

## 7. Command
The command is run as shown below, with groups and a ring, with a ring only, on MIM units, and on rppd segments
in a ring.

    python -m suiro.geometry build/gds/quad.gds --cell quad --groups G0,G1,G2,G3 --supplies VSS --ring VSS
    python -m suiro.geometry build/gds/guardring_n.gds --cell guardring_n --ring VDD --ring-kind n
    python -m suiro.geometry build/gds/caparray.gds --cell caparray --groups A,B --supplies VSS --terminal top --ports BOT
    python -m suiro.geometry build/gds/resarray.gds --cell resarray --groups A,B --supplies VSS --terminal head --ring VSS

Its exit codes are listed below.

| code | meaning |
|------|---------|
| 0    | every check passed |
| 1    | a centroid, dummy, edge, ring or port check failed, a device has diffusions on two groups, a segment joins two groups, or an rppd body has other than two ends, and each failure is printed |
| 2    | an input error (missing or garbled file, missing cell, no MOS gate, no MIM unit or no rppd body, a port with no label on metal, a group with no device, a gate of unclear direction, no guarded gate, nothing asked, supplies without groups, a port under --ports that is also a group, a supply or the tie, a ring asked with terminal top, an ntap ring asked with terminal head) |

## 8. Tests
The tests in tests/test_geometry.py draw plain rectangles with tests/cases/geometry_layouts.py into a temporary
folder, in 1 nm database units. The caparray_16 cases draw the reference cell with the kit's PCells instead
(layout/build.py, run by KLayout into a temporary folder), and damage copies of it. The cases are listed below.

| case | expected |
|------|----------|
| hand-placed gates of known centroids (2412.5, 500) and (1315, 1250) nm | both centroids exact, the moved group named |
| ABBA, 16 x ABBA and four-group rows with dummies | pass |
| one unit moved by 5 nm, left or right, up, in 2- and 16-unit groups | fail, naming the moved group and the shift |
| a row end on a group or on a free gate, first and last | fail |
| gate tied to its diffusion at both ends | pass |
| two cross-coupled rows, and the same with one row end on A | pass, then fail in row 1 only |
| the diffpair's rows, ABAB over BABA in two-finger units, one finger of A moved by 5 nm in either row, along x or y | pass, then fail naming A with a 0.625 nm shift |
| two islands at one height, 2.000 um apart and 2.005 um apart | one row (pass), then two rows each missing its inner dummy (fail) |
| two islands 20 um apart, each with its dummies | pass, two rows |
| an end dummy whose drain is on a signal net, first and last, gate on VSS or tied | fail |
| an end dummy whose drain is on VSS | pass |
| an end dummy whose drain is on a net with no label | listed miss (section 9) |
| the whole layout turned by 90 degrees: clean, two rows, end on A first and last, unit moved | pass, pass, fail, fail |
| one end dummy turned by 90 degrees in a row along x | fail, because it forms a row of its own |
| gate with diffusion on four sides, gate with none | exit 2 |
| widest space 0.870, 0.875 um (first and last), 2.000 um, single finger | printed as such |
| port on two nets, two ports on one net | fail |
| missing, garbled, truncated file; missing cell, port, label or group; empty port name | exit 2 |
| mirror rows of two-finger units by drain, OUT IN OUT and OUT OUT IN OUT OUT | pass, IN 2 and OUT 4 or 8 fingers |
| one mirror unit moved by 5 nm, OUT left or right, IN, and OUT in the 1:4 row | fail, naming the moved group and the shift |
| inputs left of outputs, and right of them | IN and OUT at their exact centroids |
| a finger with one diffusion on IN and one on OUT, either way round, and as the only OUT device | fail, naming the device and both groups |
| the mirror grouped by gate | exit 2, OUT has no device |
| an unknown terminal | refused by the command (exit 2) and by check() and classify() |
| a 1:8 MIM array (BBB / BAB / BBB) and a 2:2 array (AB / BA), each in a ring of dummies, groups in both orders | pass |
| the A unit or one B unit of the 1:8 array moved by 5 nm along x or y, groups in both orders | fail, naming the moved group and the shift |
| one dummy missing from the middle of the top row, from the top-left or the bottom-right corner, from the middle of the right column | fail, naming the exposed core units |
| two ring units on a third top-plate net, a ring unit with no Metal5 | fail, naming each |
| overlapping and touching extents, in two orders | row and column bands as drawn |
| a MIM array checked by gate, a MOS row checked by top plate, a ring with terminal top, a group with no MIM | exit 2 |
| a 1:8 MIM array with BOT named as a port | pass |
| a MOS row with a port C under --ports, on a net of its own, on A and on VSS | pass, then fail naming both ports |
| the rppd row with its tail C under --ports | pass |
| a port under --ports that is a group or a supply, empty, repeated or unlabelled | exit 2 |
| caparray_16 with BOT under --ports | pass, A 1, B 6 and 18 dummies |
| caparray_16 with a Metal5 bar from its left bottom-plate strip 0.5 um into the VSS shield | fail, VSS and BOT one net; pass without BOT named |
| the same bar ending 5 nm short of the shield | pass |
| caparray_16 without its BOT label | exit 2 |
| an rppd row D B B A B B D, parallel (heads A and B, common tail C) and as series chains, groups in both orders | pass, A 1 and B 4 segments |
| the series chains read by classify() | B through segments 1, 2, 4 and 5, A alone, the end segments dummies |
| one segment of A or B moved by 5 nm along x or y, parallel and series, groups in both orders | fail, naming the moved group and the shift (5 nm for A, 1.25 nm for B) |
| an rppd row end on B, first and last, and an end dummy with an end on C (tail of the first, head of the last) or on an unlabelled net | fail |
| a B segment with its tail on A, groups in both orders | fail, naming the segment and both groups in that order |
| the common tail with no label | fail, every group segment joins A and B |
| an rppd body with 0, 1 (group and dummy) or 3 ends | fail (exit 1), naming the body |
| SalBlock 1 um short of the bodies, in a ring | fail (exit 1) on every PolyRes polygon, ring not run |
| two rppd islands 2.000 um and 2.005 um apart | one row (pass), then two rows each missing its inner dummy (fail) |
| widest space between segments 0.505 um, first and last | printed as such |
| the rppd row turned by 90 degrees, clean and with the first dummy missing | rows along y, pass, then fail |
| the rppd row in a ptap ring on VSS, with and without groups, and with the last dummy outside the ring | pass, pass, then fail naming that segment |
| a MOS row or an rppd row under nSD (rhigh) checked by head, a garbled file, a missing cell or port, an ntap ring with terminal head | exit 2 |
| an rppd row checked by gate | exit 2 |
| a divider whose A segment runs from port A to port B | listed miss (section 9) |

The ring cases are in tests/test_ring.py, drawn by tests/cases/ring_layouts.py around one finger in 1 nm units.
They are listed below.

| case | expected |
|------|----------|
| ptap ring around an nMOS, ntap ring around a pMOS | pass |
| 40 contacts on a 3.4 um square at 0.34 um pitch (4 x 11, less 4 counted twice at the corners) | 40 printed |
| a tap rail inside the hole | pass |
| one contact missing: either bottom corner, mid-side on three sides | fail in the contacts only |
| a gap in Activ, in Metal1, in pSD (ptap) or under a pSD patch (ntap) | fail |
| ring in two pieces, a rail joined to both sides (two holes) | fail |
| no ring, an ntap ring asked of a cell with none | fail, the ring is missing |
| a second nMOS 3 um outside the ring | fail, naming it |
| ring Metal1 apart from the tie label | fail |
| contact space 0.360 um, and 0.365 um | pass, then fail |
| no guarded gate, missing or garbled file, no tie label, bad arguments | exit 2 |
| an ABBA row with groups and a ring asked, no ring drawn | centroid and dummies pass, ring fails |

The hand-drawn MIM arrays of tests/cases/geometry_layouts.py placed each unit's Metal5 plate against the shield
of the column to its left, so their BOT lay on VSS, and the first run of test_bottom_plate_named_as_a_port_passes
failed on it. The shield now ends 0.6 um short of the next plate, and every MIM case passes as before.

## 9. Known misses
A net is known as a signal only by its label. A dummy whose drain lies on an unlabelled signal net is taken as a
dummy. The case stands in tests/test_geometry.py as a strict expected failure
(test_dummy_with_drain_on_an_unlabelled_net_fails), and `make test` lists it. In a reference cell every port is
labelled, so it shows only in a cell that leaves inner nets unlabelled.

The ring is found as the outermost tap, so a tap of the same kind outside the ring makes a closed ring fail as
two polygons. This errs toward a failure, and it stands as the strict expected failure
test_separate_tap_outside_a_closed_ring_passes in tests/test_ring.py. The ring check judges the gates of one kind only, so a pMOS outside a
ptap ring is not reported.

The walk of the resistor mode ends at every labelled net and cannot tell a chain's head from its tail. A segment
between two group ports, as in a divider tapped at B, is reported as joining A and B. This errs toward a failure,
and it stands as the strict expected failure test_divider_chain_is_grouped_by_its_head. An unlabelled common tail
lets the walk pass from one group into the next, so the common tail must carry a label.

Segments are weighted by body area, as gates are. A resistor made of segments of unequal size is centred by area,
not by resistance. No test case holds such an array, and the resistor-array generator draws segments of one size.
A faulty rppd body is left out of the rows and centroids, so the lines that follow a body fault can report further
failures that arise from it. A PolyRes polygon wholly outside pSD and SalBlock, or wholly inside nSD (rhigh), is no
rppd body and is not reported.

The edge check of a MIM array forms rows and columns from overlapping extents. A staggered array, or units of
unequal size, would fall into merged rows or columns and be judged on a wrong grid. No test case holds this yet,
and the capacitor-array generator draws neither.
