# logic: static CMOS gates of the LO path

## 1. Design
The LO path of the mixer (divider, 25 % phase logic and switch drivers) is built from four static CMOS gates: an
inverter, a two-input NAND, a two-input NOR and a C2MOS clocked inverter. Each is drawn by its own generator in
suiro/primitives/logic.py, with the finger width and finger count of the n and p devices as arguments.

    inverter(layout, name="inv", wn=1.0, n_fingers=1, wp=2.0, p_fingers=1, l=0.13)
    nand2(layout, name="nand2", wn=1.0, n_fingers=1, wp=1.0, p_fingers=1, l=0.13)
    nor2(layout, name="nor2", wn=1.0, n_fingers=1, wp=2.0, p_fingers=1, l=0.13)
    clkinv(layout, name="clkinv", wn=1.0, n_fingers=1, wp=2.0, p_fingers=1, l=0.13)

Every gate has the same floor plan, from the bottom up:

- VSS rail: a Metal1 rail over a ptap1 tie of the cell's full width.
- n row: one kit nmos PCell holding every nMOS finger of the gate.
- Input bars: one horizontal Metal1 bar for each input, joined to the poly of each of its gate columns by one
  contact on a poly pad.
- p row: one kit pmos PCell holding every pMOS finger.
- VDD rail: a Metal1 rail over an ntap1 tie, in an NWell that also covers the p row.

The n and p PCells place their gates at the same x, so a gate column whose input is the same in both rows runs
as one poly line from the n row to the p row. Where the rows take different inputs in one column (CK and CKB of
the clocked inverter), the column is cut between their bars. The bars are ordered so that a cut is always
possible: inputs of the n row alone lie next to the n row, inputs of both rows in the middle, inputs of the p row
alone next to the p row.

Series devices share diffusion. A two-device stack is drawn as rail, first input, inner node, second input,
output, and each further stack is mirrored onto the last, so neighbouring stacks share their rail or output
strip. Two inputs in parallel take the gate order A B B A along the row. With more than one stack, the inner
nodes of the stacks are joined by a Metal2 bus at the row's outer edge, so the layout holds the schematic's one
series node and netgen can merge the fingers. The output strips of each row are joined by a Metal2 bus at the
row's inner edge, and a Metal2 link joins the two buses across the input bars. Source strips run out to their
rail.

The gates carry no dummy fingers and no guard ring. Magic extracts one device for every finger, and every device
is simulated in every mixer run (architecture, section 6.5), so fingers are kept few and wide. The output and
inner-node strips are widened to 0.21 um to hold a Via1.

The geometry is listed below.

| item | value | reason |
|------|-------|--------|
| output and inner-node strip  | 0.21 um wide | V1.a + 2 x V1.c |
| Metal2 bus                   | 0.30 um high, 0.50 um long at least | one Via1, M2.d |
| active edge to first contact | 0.25 um | above Cnt.e |
| input bar pitch              | 0.45 um, bars 0.26 um high | M1.c1, M1.b |
| poly pad                     | 0.30 x 0.30 um | Cnt.a + 2 x Cnt.d |
| tap Activ to device Activ    | 0.51 um | pSD.j past the 0.18 um gate end cap |
| ptap1 / ntap1 height         | 0.36 / 0.52 um | the ntap1's nBuLay reaches NBL.a |
| NWell over the p row, tap    | 0.31 / 0.24 um | NW.c, NW.e |

## 2. Parameters
The parameters and their limits are listed below. A value out of range raises devices.SizeError.

| parameter | range | reason |
|-----------|-------|--------|
| wn, wp | 0.45 um and up, on the 5 nm grid | a 0.21 um strip meets M1.d |
| wn, wp of a row with two stacks or more | 0.80 um and up | the output bus and the inner-node bus fit over one strip, Mn.b apart |
| n_fingers, p_fingers | a whole number of at least 1 | |
| n_fingers, p_fingers of nand2, nor2, clkinv | equal | every gate column is shared by the rows |
| l | 0.13 um and up | Gat.a |

The inverter may take unequal finger counts, because its one input bar reaches every column of both rows.
tests/test_logic.py holds a case just past each limit and the narrowest rows that pass.

## 3. Ports
The ports of the gates are listed below. Inputs are labelled on their Metal1 bar, Y on the Metal2 link, and the
supplies on their rails.

| port | direction | description |
|------|-----------|-------------|
| A, B | input  | gate inputs (inv and inv_drive: A only) |
| D    | input  | data input of clkinv |
| CK   | input  | clkinv clock, the nMOS next to Y; Y follows not D while CK is high |
| CKB  | input  | clkinv clock complement, the pMOS next to Y |
| Y    | output | gate output |
| VDD  | supply | pMOS sources, NWell through the ntap1 |
| VSS  | supply | nMOS sources, substrate through the ptap1 |

## 4. Reference cells
Five cells are signed off in signoff/primitives.toml, each with its own xschem schematic. The sizes below are the
bounding boxes of the GDS that `make gds` built at 61a1e1d, and the areas and wiring capacitances are signoff's
figures from the run of section 9.

| cell | nMOS | pMOS | size | area | extracted wiring |
|------|------|------|------|------|------------------|
| inv       | 1 x 1.0 um | 1 x 2.0 um | 2.09 x 5.86 um | 12.25 um2 | 1.09 fF |
| nand2     | A, B in series, 2 x 1.0 um each | A, B in parallel, 2 x 1.0 um each | 3.62 x 5.31 um | 19.22 um2 | 2.99 fF |
| nor2      | A, B in parallel, 2 x 0.5 um each | A, B in series, 2 x 2.0 um each | 3.62 x 5.81 um | 21.03 um2 | 3.32 fF |
| clkinv    | D, CK in series, 2 x 1.0 um each | D, CKB in series, 2 x 2.0 um each | 3.62 x 6.76 um | 24.47 um2 | 3.95 fF |
| inv_drive | 2 x 4.0 um | 2 x 8.0 um | 2.60 x 14.86 um | 38.64 um2 | 4.25 fF |

inv, nand2, nor2 and clkinv keep a pMOS-to-nMOS width ratio of two per conducting path. nand2, nor2 and clkinv
have two fingers a device, so each reference draws the inner-node bus of its series rows. inv_drive is the last
stage of a switch driver into one 40 um quad switch (82 fF at ff_cold, doc/quad.md section 5.3), and 8 / 16 um
is taken as the largest driver stage. Into 82 fF at ss_hot its rising edge is slower than its falling edge, on
the schematic and on the extracted cell (runs reported in issue 42, not kept). The edge figures of an earlier
one-off probe did not hold and are withdrawn. The drivers themselves are sized in the LO-path issue.

## 5. Generator checks
tests/test_logic.py builds nine gates apart from the references (tests/cases/logic_variants.py, under
`klayout -zz`) and reads each back with the geometry check's loader. Every finger must lie between the nets of
its place in the stack, and every series row must hold exactly one inner net. The nine are an inverter of three
0.45 um n fingers and two p fingers, one of one n finger and three p fingers, one with l = 0.5 um, NAND2, NOR2 and
clkinv with one finger a device, and the same three with three fingers a device at the narrowest widths.

The same nine passed DRC, LVS and pex in a scratch run (`signoff run --only drc,lvs,pex` on a configuration under
build/ with hand-written SPICE schematics, not committed) at 61a1e1d on 2026-12-20.

## 6. Speed and energy bench
The bench logic_char (xschem/tb_logic_char.sch, netlisted into benches/logic_char.sp) measures the fan-out-of-4
delay of inv and the energy that it draws from VDD. A pulse source with 20 ps edges and a 2 ns period drives two
shaping inverters. The device under
test takes its input from the second (n1) and drives four inverters (n2), each of which drives four more. n1
carries the same load as n2, so the input edge is that of a fan-out-of-4 stage. Only the device under test sits
on its own source, Vdut. The bench runs 53 inverters for 4.2 ns with a 0.5 ps step.

The figures it prints are listed below.

| figure | unit | meaning |
|--------|------|---------|
| tphl_ps | ps | n1 rising through vdd / 2 to n2 falling through vdd / 2 |
| tplh_ps | ps | n1 falling to n2 rising |
| fo4_ps | ps | mean of the two, row logic_fo4 |
| e_rise_fj | fJ | energy drawn from Vdut from 3.1 to 4.1 ns, while n2 rises |
| e_fall_fj | fJ | the same from 2.1 to 3.1 ns, while n2 falls |
| e_tr_fj | fJ | mean of the two, the energy of one input transition, row logic_energy |

logic_fo4 and logic_energy are the project's own stretch rows, printed at every corner and gating nothing.
e_fall_fj is slightly negative, because the pMOS that turns off returns part of its channel charge to VDD.
tests/test_logic_char_bench.py runs the committed deck on an inverter of two ideal switches and capacitors
(tests/cases/inv_switch.spice). It covers both delays against ln 2 R C with the n and p resistances in both
orders, the energy against C vdd^2 at 1.08 and 1.32 V, three loads in place of four, and stand-ins that never
switch, which print no delay.

The figures of the extracted inv are listed below, from the run of section 9.

| corner | tphl_ps | tplh_ps | fo4_ps | e_rise_fj | e_fall_fj | e_tr_fj |
|--------|---------|---------|--------|-----------|-----------|---------|
| tt      | 57.90 | 53.85 | 55.88 | 32.10 | -0.68 | 15.71 |
| ss_hot  | 91.60 | 86.29 | 88.94 | 25.04 | -0.36 | 12.34 |
| ff_cold | 38.62 | 35.39 | 37.01 | 40.43 | -1.07 | 19.68 |

The delays lie within 5 % of the 57, 88 and 39 ps of the architecture's sketch (section 10).

The schematic is slower. `signoff sim signoff/primitives.toml logic_char --schematic` at 101a080 gave 70.35,
110.27 and 47.26 ps and 19.90, 15.42 and 25.24 fJ at tt, ss_hot and ff_cold. The schematic's devices take the
kit's pre_layout = 1, whose overlap length is 9 nm longer than the extracted devices' pre_layout = 0, as a margin
for wiring not yet drawn. A one-off run of the tt schematic deck with pre_layout = 0 set on both devices (scratch
folder, not kept) gave 50.22 ps and 14.23 fJ. Against that run the drawn wiring adds 11 % of delay, and the
pre-layout margin 40 %. Schematic runs of the LO path therefore read slow and high in energy against its
extracted layout.

## 7. Cross-checks
**Delay.** A five-stage ring oscillator of the extracted inv, each stage loaded like the bench's device under test
(benches/char/logic_ring.sp), runs at tt with a period of 10 stage delays. Its stage delay is 56.05 ps in the run
of section 8, 0.3 % above fo4_ps.

**Energy.** Per cycle, every capacitance on n2 is charged once from Vdut, whatever its other node, so
e_rise_fj + e_fall_fj = 31.42 fJ at tt should equal C vdd^2 plus a little short-circuit charge. C is taken in two
parts. The four loads with their own loads are driven by an ideal 60 ps ramp on n2 in place of the device under
test (benches/char/logic_energy.sp, on the extracted inv). They take 21.79 fC on the rising edge and return
21.79 fC on the falling one, 26.15 fJ at 1.2 V, in the run of section 8. The device under test's own output
capacitance is calculated from its extracted netlist (build/signoff/primitives/netlists/inv.spice of the run of
section 9) and the kit's parameters (sg13g2_moslv_parm.lib, tt, pre_layout = 0), as listed below.

| part | expression | value |
|------|------------|-------|
| wiring on Y | Cw(Y, VDD) + Cw(Y, VSS) = 0.280 + 0.332 fF | 0.612 fF |
| A to Y wiring | 2 x 0.049 fF, both ends swing | 0.099 fF |
| nMOS drain junction | ad = 0.34 um2, pd - w = 1.68 um, w = 1 um; cjorbot 0.976 fF/um2, cjorsti 0.0253 fF/um, cjorgat 0.030 fF/um; each averaged over 0 to 1.2 V of reverse bias | 0.341 fF |
| pMOS drain junction | ad = 0.68 um2, pd - w = 2.68 um, w = 2 um; 0.863 fF/um2, 0.0319 fF/um, 0.0275 fF/um, averaged the same way | 0.608 fF |
| gate to drain overlap | 2 x (0.315 fF/um x 1 um + 0.287 fF/um x 2 um); lov = 20.4 and 16.4 nm, toxovo = 2.24 and 1.97 nm | 1.779 fF |
| own capacitance | sum | 3.440 fF |
| own energy | 3.440 fF x 1.44 V2 | 4.95 fJ |

The bias average of a junction term is vbi / (V (1 - p)) x ((1 + V / vbi)^(1 - p) - 1) with the model's vbir and p
of each part (0.838 for the nMOS bottom). The two parts give 26.15 + 4.95 = 31.10 fJ, 1.0 % under the bench's
31.42 fJ. The rest is short-circuit charge. A factor of 2 in the bench's energy, or e_rise and e_fall swapped,
would stand out at once.

## 8. Simulation cost
The device counts of the reference cells are listed below, from `make char-logic` at 101a080 (run folder
build/char/logic/20261220T091507Z, 2026-12-20).

| cell | schematic devices | schematic fingers | extracted devices |
|------|-------------------|-------------------|-------------------|
| inv       | 2 | 2 | 2 |
| nand2     | 4 | 8 | 8 |
| nor2      | 4 | 8 | 8 |
| clkinv    | 4 | 8 | 8 |
| inv_drive | 2 | 4 | 4 |

Every extracted gate holds exactly one device for each finger of its schematic, and no dummies.

The cost of a transient is measured on inv_drive driving 82 fF, with its input a sine from 0 to vdd at 2.482 GHz
so that no source sets a breakpoint. The runs are at tt, one thread, 1 us long, with the step limit at 2 ps and at
10 ps. CPU time is ngspice's rusage total analysis time. The figures of the same run are listed below.

| netlist | step limit | devices | time points | points per LO period | CPU time | CPU-min per us |
|---------|------------|---------|-------------|----------------------|----------|----------------|
| extracted | 2 ps  | 4 | 500008 | 201.5 | 30.05 s | 0.501 |
| extracted | 10 ps | 4 | 100008 |  40.3 |  7.65 s | 0.128 |
| schematic | 2 ps  | 2 | 500008 | 201.5 | 18.09 s | 0.302 |
| schematic | 10 ps | 2 | 100008 |  40.3 |  3.45 s | 0.057 |

The step limit alone sets the time points, 1 us over the limit plus 8. The same script ran twice more on the
same netlists, at 61a1e1d (build/char/logic/20261220T090912Z) and at 101a080 two minutes earlier
(build/char/logic/20261220T091304Z), each with a load average under 2. The extracted 2 ps run took 40.08 and
39.44 s there against 30.05 s here, and the schematic 10 ps run 6.75 and 3.79 s against 3.45 s. A single figure
therefore carries about a third of machine noise, and up to a factor of 2 for runs of a few seconds.

The extracted inv_drive costs 1.7 times the schematic at 2 ps, for twice the devices and its wiring capacitors.
Per device and time point the extracted runs cost 15 to 20 us, against 27 us for the schematic quad and 39 us for
the extracted quad with its ring resistors (doc/quad.md section 5.2). The two measurements agree within their
noise and the quad's larger circuit, and no factor of 2 separates them.

At a 2 ps step an extracted gate device costs about 0.13 CPU-min per microsecond on its own. The LO path's share
of the mixer's cost grows with its extracted device count, which the LO-path issue records with every change.

## 9. Sign-off figures
The figures of sections 4 and 6 are from the `signoff run signoff/primitives.toml` of CI on a clean clone of
61a1e1d (build/signoff/primitives/report.json and the run logs under build/signoff/primitives/spec/logic_char).
DRC, LVS and pex pass for the five cells, with signoff's Magic extraction and parasitics "c": no row of the gates
depends on wire resistance.

## 10. Open points
Magic's "c" extraction leaves out the resistance of the gate poly. A finger is contacted at its end near the
input bars only. An 8 um pMOS finger of inv_drive is 62 squares of salicided poly, 0.43 kOhm end to end at the
7.0 Ohm/sq of rsil at res_typ (cornerRES.lib), and with its gate capacitance of at most 23 fF (drawn length and both
overlaps) its distributed RC is about 3 ps. The driver issue judges it on its own circuit, where it can split the
fingers or contact them at both ends.

The gates have no guard ring. The LO path's blocks are placed in rings of their own when the mixer is laid out.
