# resarray: interleaved rppd resistor array

## 1. Design
The array holds two or more resistors built from equal straight rppd segments in one row. Each resistor has its
own head port and all of them end on one common tail port. The segments of each resistor are interleaved so that
the centroids of all resistors coincide, and a dummy segment of the same size stands at each end of the row with
both ends on VSS. The row sits inside a ptap guard ring tied to VSS, which also ties the substrate under the
bodies.

The generator is suiro/primitives/resarray.py. It places one kit PCell rppd (b = 0, so every segment is straight)
for every segment and draws the wiring around it.

    resarray(layout, name="resarray", w=2.0, l=4.3, heads=["A", "B"], counts=[1, 4], connect="parallel",
             tail="C", pattern=None, dummy="VSS")

Every segment, dummies included, has the same wiring at both ends:

- Stub: a Metal2 stub as wide as the PCell's Metal1 pad, joined to it by one row of Via1, runs from the pad across
  every track of its side. Head stubs run down, tail stubs up, and all stubs of one side have one length.
- Tracks: horizontal Metal3 tracks, 2.0 um wide and 0.6 um apart, lie below the heads and above the tails. A stub
  lands on its own track through an array of Via2 of at most three rows (Vn.b1 asks a wider space of larger
  arrays), and crosses the other tracks of its side.
- Port tracks span the whole row and carry their port label at the row's centre, which is the common centroid.
  With `connect="parallel"` every head of a resistor lands on its head track and every tail on the tail track.
  With `connect="series"` the segments of a resistor form a chain from left to right: the first head lands on
  the head track, tails and heads of neighbours in the chain are joined in turn by link tracks, and the chain's
  last free end lands on a tail track. Link tracks whose spans do not meet share a level.
- Where the tail track is needed on both sides (a series chain of odd length beside one of even length), a Metal4
  strap right of the row joins the two. Where the tail is the dummy port, both ends of the tail track drop to
  Metal1 and join the ring.
- Dummies: both pads of each end dummy join the ring by a Metal1 strap.

The kit's PCell draws EXTBlock (111/0) over the body and both heads, and a contact bar with the Metal1 enclosure of
CntB.h1, so neither of the traps that `signoff help drawn` lists for rppd drawn by Magic applies to this cell.

The geometry of one segment and its wiring is listed below.

| item | value | reason |
|------|-------|--------|
| body (PolyRes)          | w x l, 2.0 x 4.3 um in the reference | |
| body to body            | 1.00 um | SalBlock edges 0.60 um apart (Sal.b 0.42 um) |
| Metal2 stub             | w - 0.04 um wide | as the PCell's pad |
| pad to the first track  | 0.60 um | |
| Metal3 track            | 2.00 um wide, 0.60 um apart | |
| Via2 on a track         | at most 3 rows | Vn.b1 |
| row end to strap or tie | 1.00 um | |

## 2. Parameters
The parameters and their limits are listed below. A value out of range raises devices.SizeError.

| parameter | default | range | reason |
|-----------|---------|-------|--------|
| w       | | 0.5 um and up, on the 5 nm grid | Rppd.a |
| l       | | 0.5 um and up, on the 5 nm grid | the PCell's least length |
| heads   | | head port names, one per resistor, all distinct and apart from tail and dummy | |
| counts  | | segments of each resistor, a whole number of at least 1 | |
| connect | parallel | parallel or series | |
| tail    | C | the common tail port; may be the dummy port | |
| pattern | None | one row of letters, left to right, A for heads[0], B for heads[1] and so on | |
| dummy   | VSS | | |

The pattern must hold exactly the counts, and the mean place of every resistor must equal that of A, in exact
integer arithmetic. Without a pattern the generator writes a palindrome. The resistor with an odd count, if there
is one, takes the centre. Each half of the row holds half of every other count, and place by place the half goes to
the resistor furthest behind its even share. Two odd counts are refused, since they cannot share the centre.

tests/test_sizes.py holds a case just past each size limit, every pattern refusal, six default patterns, a check
that every default pattern of up to 12 segments of each of two resistors, with and without a third of two
segments, is common-centroid, and the track plans of the parallel and series references. Besides the reference
cells, a scratch run (2026-12-19, `signoff run --only drc,lvs,pex` on a configuration under build/, not committed)
passed DRC, LVS and pex on four more arrays: four resistors of four parallel segments of 2 x 4.3 um with the tail
on VSS (the four baseband loads), three series resistors of 2, 4 and 3 segments of 0.5 x 3 um, a 1:2 array of
0.5 x 0.5 um segments, and 1:4 in series of 1 x 8 um segments.

## 3. Ports
The ports of the reference cells are listed below.

| port | direction | description |
|------|-----------|-------------|
| A   | inout  | head of the one-segment resistor, labelled on its Metal3 track at the row's centre |
| B   | inout  | head of the four-segment resistor, labelled on its Metal3 track at the row's centre |
| C   | inout  | common tail, labelled on the tail track at the row's centre |
| VSS | supply | dummies, guard ring and substrate, labelled on the ring's Metal1 |

## 4. Reference cells
Two cells are signed off in signoff/primitives.toml, each with its own xschem schematic. Sizes are the bounding
boxes of the GDS built in the run of section 8.

| cell | schematic | resistors | row | size |
|------|-----------|-----------|-----|------|
| resarray   | xschem/resarray.sch   | A 1 segment, B 4 in parallel, 2 x 4.3 um | D B B A B B D | 22.22 x 14.74 um |
| resarray_s | xschem/resarray_s.sch | A 1 segment, B 4 in series, 1 x 8 um     | D B B A B B D | 18.14 x 26.30 um |

resarray builds the mixer's baseband load. B is R_B, four segments of 586 Ohm (tt) in parallel, 149.2 Ohm after
extraction at tt, at the top of the 120 to 150 Ohm of the design point (architecture, section 6.2). Section 6
gives it at every corner. A is one of the same segments on its own, so the ratio row proves that a load built of parallel segments keeps the
value of its segments to within its wiring. Parallel segments are also the hard case for the row, because B's
wiring adds to an error four times as much as A's does.

resarray_s is the size check of the series path, with the Metal4 strap between the tail tracks. It has no bench
row, so its parasitics are "c".

## 5. Ratio bench
The bench res_ratio (xschem/tb_res_ratio.sch, netlisted into benches/res_ratio.sp) holds two copies of the cell
with their tails joined at vdd / 2 and VSS at 0 V. A DC operating point feeds 100 uA into A of the first copy and
400 uA into B of the second, so every segment carries 100 uA and sits at the same voltage, and the resistor not
driven in each copy floats. A 2 um segment then carries 0.05 mA per um of width, well under the maximum current
density of rppd, 1.2 mA/um for 11 years at 105 degrees C (IMRPPD in the table of section 2.8, Rppd, of the
kit's SG13G2 Process Specification Rev. 1.2, libs.doc/doc/SG13G2_os_process_spec.pdf).

The figures it prints are listed below.

| figure | unit | meaning |
|--------|------|---------|
| r_a_ohm | Ohm | (v(a1) - v(c)) / 100 uA |
| r_b_ohm | Ohm | (v(b2) - v(c)) / 400 uA |
| ratio_dev_pct | % | 100 x (r_a / (4 r_b) - 1) |
| ratio_err_pct | % | its magnitude, judged by res_ratio_err |

tests/test_res_ratio_bench.py runs the committed deck on ideal resistors (tests/cases/res_ideal.spice). It covers
the drawn ratio, deviations of 0.5 %, 0.505 % and 0.495 % in both signs, the resistors in both orders of size (so a
swap of the drives reads -93.75 %), leaks of 1 GOhm to VSS that move the ratio by less than 0.001 %, a 60 kOhm
leak from A that moves it past the limit, and a deck with no cell, which prints no ratio.

The figures of the extracted resarray at each corner are listed below, from the run of section 8.

| corner | ratio_err_pct | ratio_dev_pct | r_a_ohm | r_b_ohm |
|--------|---------------|---------------|---------|---------|
| tt      | 0.1305 | -0.1305 | 596.125 | 149.226 |
| ss_hot  | 0.1184 | -0.1184 | 656.861 | 164.410 |
| ff_cold | 0.1446 | -0.1446 | 537.702 | 134.620 |

res_ratio_err is met at every corner, 3.5 times below its 0.5 % limit.

## 6. Hand calculation
The kit's rppd (resistors_mod.lib) is an r3_cmc body of rsh l / weff with two end resistances of rzspec / w. The
width seen by the body is w + 0.012 um, 0.006 um from the subcircuit's weff and 0.006 um from the model's xw.
rsh is 260, 286 and 234 Ohm/sq at typ, wcs and bcs (cornerRES.lib), rzspec is 35 Ohm um, the body scales by
1 + 170e-6 dT + 0.4e-6 dT^2 and the ends by 1 - 950e-6 dT from 27 degrees C. An extracted segment (postsim = 1)
leaves rqrc = 4.5 Ohm um of each end to the extracted contacts. resarray.segment_ohm() holds these terms.

tests/test_res_ratio_bench.py simulates one kit segment of 2 x 4.3 um (tests/cases/res_segment.spice) with
postsim = 0 at the three corners and with postsim = 1 at tt, and compares each with segment_ohm() to 0.01 Ohm. The
extracted column at ss_hot and ff_cold is segment_ohm() alone and has no simulation of its own. The tests passed in
`.venv/bin/python -m pytest -q tests/test_res_ratio_bench.py` on the working state over f9a0179 (2026-12-20). The
segment at the three corners is listed below.

| corner | body | ends | segment, schematic | segment, extracted (postsim) |
|--------|------|------|--------------------|------------------------------|
| tt      | 555.666 Ohm | 35.000 Ohm | 590.666 Ohm | 586.166 Ohm |
| ss_hot  | 618.082 Ohm | 33.072 Ohm | 651.153 Ohm | 646.901 Ohm |
| ff_cold | 495.301 Ohm | 37.228 Ohm | 532.529 Ohm | 527.743 Ohm |

The extracted netlist of the run of section 8 (build/signoff/primitives/netlists/resarray.spice) holds 4.979 Ohm
from the A label to A's segment and 4.979 Ohm from the segment to the C label, the Metal1 pad, Via1, Metal2 stub,
Via2 and track of each end. A is then 586.166 + 9.958 = 596.124 Ohm at tt and 656.859 Ohm at ss_hot, against
596.125 and 656.861 Ohm from the bench. B's four segments pair up on the tracks. Each pair shares 0.1325 Ohm of head
track and 0.1325 Ohm of tail track, and its segments carry 10.075 and 10.339 Ohm of wiring, so B is
((596.241 || 596.505) + 0.265) / 2 = 149.226 Ohm at tt, as the bench reads.

R_B at each corner is listed below, from r_b_ohm of the run of section 8. It follows the kit's sheet resistance,
and at ss_hot it lies 14.4 Ohm above the 150 Ohm top of the design point's range. The mixer's LTI model therefore
takes the corner's R_B, not a fixed 150 Ohm.

| corner | R_B |
|--------|-----|
| tt      | 149.226 Ohm |
| ss_hot  | 164.410 Ohm |
| ff_cold | 134.620 Ohm |

## 7. Wiring and the residual error
With equal segments the whole error comes from the wiring. Referred to one segment, B's wiring exceeds A's by
0.78 Ohm: 0.53 Ohm from the track pieces between the centre labels and each pair, which every pair shares, and
0.25 Ohm because B's segments lie 3 and 6 um from the centre where A's lies under the labels. Over 596 Ohm this is
the -0.13 % of the bench. Labels at the left end of the tracks instead of the centre add the track from the end to
every segment, more to B's than to A's. A scratch run with the labels moved there (working copy under /tmp, built
and simulated with `signoff sim` on a configuration under build/, 2026-12-19) read -0.284, -0.258 and -0.315 % at
tt, ss_hot and ff_cold, more than twice the error, so the labels stay at the centre.

Magic extracts the wiring with one set of sheet and via resistances at every corner and with no temperature
coefficient, so the wcs and bcs corners move only the rppd. The error is then nearly constant, and the small
changes between corners come from the segment's value, which sets the share of the wiring.

## 8. Sign-off figures
The figures of this document are from the `signoff run signoff/primitives.toml` of CI on a clean clone of afff39f
(build/signoff/primitives/report.json, the run logs under build/signoff/primitives/spec/res_ratio, and the
extracted netlists under build/signoff/primitives/netlists). resarray is extracted with signoff's
Magic extraction and parasitics "rc": the netlist holds the wire, via and contact resistance of every path (65
resistors), so no netlist of the project's own is needed. DRC, LVS and pex pass for both cells.

| cell | area | extracted wiring capacitance |
|------|------|------------------------------|
| resarray   | 327.5 um2 | 25.7 fF |
| resarray_s | 477.1 um2 | 33.5 fF |

`make check-geometry` passes both cells with groups A and B, supplies VSS, `--terminal head` and the ring on VSS.
The centroids of A and B coincide at (10.0, 2.15) um in resarray and at (6.5, 4.0) um in resarray_s, both row
ends are dummies, and all seven bodies lie inside the ring.

## 9. Planted faults
Two patches of tests/faults are [[fault]] entries of signoff/primitives.toml, rebuilt with `make gds` and judged
by `make check-geometry`.

| fault | patch | must print |
|-------|-------|------------|
| res_segment_moved | moves the segment at the row's centre, A in both cells, one 5 nm grid step to the right | centroid of A (x=10.005000 |
| res_dummy_missing | leaves out the PCell of the last dummy of every row and keeps its wiring | last device at x=16.000 um is on B, not a dummy |

## 10. Limits
All segments of an array stand in one row, so a large array is long and narrow, and only one count may be odd in a
default pattern. Every resistor ends on one common tail, so a pair with separate tails needs two arrays. The ring
around the row is a ptap ring, since rppd sits on the substrate. The extracted A is 0.9 % above the
schematic's at tt (596.1 against 590.7 Ohm), because the 4.98 Ohm of contact, vias and stub that Magic extracts at
each end exceed the 2.25 Ohm per end that the model leaves to them. That offset is common to every segment and leaves the ratio alone, but
it moves the absolute value that a block sees.
