# Suiro

Suiro is a Python library of IHP SG13G2 layout primitives and the RF blocks built from them.
The first block is the LO-driven four-phase passive mixer front end of a low-IF, mixer-first Bluetooth LE receiver.
Each block is held to a written specification over corners and mismatch, after extraction, clean in DRC and LVS.

## Two commands

On a fresh machine, from the repository's root:

    make        # sets up .venv, builds every layout and netlist, runs the geometry check,
                # runs `signoff run` on every configuration in signoff/, prints signoff/pending
    make test   # sets up .venv and runs the unit tests (no transistor simulation);
                # a listed miss (strict expected failure) is printed with its reason

`.ci/run` installs what it uses and calls both.

## Tools it needs

- `signoff`: the project's sign-off command. It runs DRC, LVS, Magic extraction, the benches at every corner,
  the planted faults and the lock check. Only a last line of `SIGNOFF PASS` is signed off.
  `SIGNOFF OPEN` means that every failing item stands in signoff/pending.
- The IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` (default `PDK_ROOT=/opt/pdk`).
- KLayout 0.30 (layout generators, run as `klayout -zz -r`), xschem 3.4 (schematics and benches),
  ngspice 45, Magic and Netgen (through `signoff`), Python 3.11 for the virtual environment.

## What is built

| cell | what it is | sign-off |
|---|---|---|
| quad | four sg13_lv_nmos switches, 40 um each, from RF to OUT0..OUT3, for the N-path mixer, inside a ptap ring | signoff/primitives.toml, doc/quad.md |
| guardring | one sg13_lv_nmos inside a closed ptap guard ring tied to VSS | signoff/primitives.toml, doc/guardring.md |
| guardring_n | one sg13_lv_pmos inside a closed ntap guard ring in an NWell, tied to VDD | signoff/primitives.toml, doc/guardring.md |
| diffpair | common-centroid sg13_lv_nmos pair, 8 um a side, two cross-coupled rows, inside a ptap ring | signoff/primitives.toml, doc/diffpair.md |
| diffpair_p | common-centroid sg13_lv_pmos pair, 4 um a side, one ABBA row, inside an ntap ring | signoff/primitives.toml, doc/diffpair.md |
| mirror | 1:4 sg13_lv_nmos current mirror, units of 4 um / 2 um, two rows with the input in the middle, inside a ptap ring | signoff/primitives.toml, doc/mirror.md |
| mirror_p | 1:4 sg13_lv_pmos current mirror, units of 8 um / 2 um, one row, inside an ntap ring | signoff/primitives.toml, doc/mirror.md |
| caparray | two cap_cmim capacitors of 1 and 8 units of 20 x 20 um, common bottom plate, common centroid, in a ring of dummy units | signoff/primitives.toml, doc/caparray.md |
| caparray_30p | the 30 pF baseband capacitor, 50 units of 20 x 20 um in a ring of dummy units, as the generator's size check | signoff/primitives.toml, doc/caparray.md |
| caparray_16 | two cap_cmim capacitors of 1 and 6 units of 10 x 10 um, with two interior dummy units in a 3 x 3 core, in a ring of dummy units | signoff/primitives.toml, doc/caparray.md |
| resarray | two rppd resistors of 1 and 4 parallel segments of 2 x 4.3 um (596 and 149 Ohm), common tail, common centroid, dummies at both row ends, inside a ptap ring | signoff/primitives.toml, doc/resarray.md |
| resarray_s | two rppd resistors of 1 and 4 series segments of 1 x 8 um, as the generator's series path | signoff/primitives.toml, doc/resarray.md |
| inv | static CMOS inverter, nMOS 1 um and pMOS 2 um, one finger each, with ptap1 and ntap1 ties under its rails | signoff/primitives.toml, doc/logic.md |
| nand2 | two-input NAND, each device 2 um in two fingers, the nMOS stacks joined at their inner node | signoff/primitives.toml, doc/logic.md |
| nor2 | two-input NOR, nMOS 1 um and pMOS 4 um a device, in two fingers each | signoff/primitives.toml, doc/logic.md |
| clkinv | C2MOS clocked inverter, nMOS 2 um and pMOS 4 um a device, in two fingers each, the clocked devices at the output | signoff/primitives.toml, doc/logic.md |
| inv_drive | inverter of nMOS 2 x 4 um and pMOS 2 x 8 um, the last driver stage into a 40 um quad switch | signoff/primitives.toml, doc/logic.md |

The open items, and every cell, fault and view not built yet, stand in signoff/pending.

The mixer's LTI model is suiro/model.py, after "Low Power Dual Mode Bluetooth 5.1/Bluetooth Low Energy Receiver
Design", section 4.3.2. `python -m suiro.design_point` prints the mixer's design point at every corner from the
cells as built and checks its design conditions, and `make char-lti` checks the model against an ngspice run of
the quad under ideal LO pulses (doc/mixer.md).

The mixer's benches take their figures from suiro/measure.py: phase-stepped snapshots, the coherent DFT of a
whole IF period, gain, S11, image rejection and IIP3 (doc/measure.md). `make char-snap` checks the snapshots
against a whole-period DFT, and `make char-step` runs the study that sets the benches' time step, simulator
tolerance and settling windows, about five CPU hours shared over JOBS cores.

## Using the generators

Each generator draws one cell into a KLayout layout. The kit's PCells load only inside KLayout itself, so a
script that draws cells runs as `klayout -zz -r SCRIPT`, with KLAYOUT_PATH set to the kit's klayout folder and
KLAYOUT_PYTHONPATH to this repository. Run with a plain `python`, the same script stops at "library SG13_dev has
no PCell nmos", even with KLAYOUT_PATH set. The script below, saved as my_cells.py, draws a 1:3 nMOS mirror and
a 2:2 capacitor array, each into a GDS of its own in the current folder.

```python
import klayout.db as db

from suiro.primitives.caparray import caparray
from suiro.primitives.mirror import mirror

cells = {
    "mirror_13": lambda ly: mirror(ly, "mirror_13", "nmos", w=4.0, l=1.0, ratio=3, units_in=2, rows=2),
    "cap_22": lambda ly: caparray(ly, "cap_22", w=10.0, l=10.0, caps=["P", "N"], counts=[2, 2]),
}
for name, generator in cells.items():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell = generator(layout)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.select_cell(cell.cell_index())
    layout.write(f"{name}.gds", options)
```

With SUIRO set to this repository and `make venv` done, these lines draw both cells and run the geometry check
on each. tests/test_readme.py runs the script and the lines as they stand here.

```sh
export KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout KLAYOUT_PYTHONPATH=$SUIRO
klayout -zz -r my_cells.py
$SUIRO/.venv/bin/python -m suiro.geometry mirror_13.gds --cell mirror_13 --groups IN,OUT --supplies VSS --terminal drain --ring VSS
$SUIRO/.venv/bin/python -m suiro.geometry cap_22.gds --cell cap_22 --groups P,N --supplies VSS --terminal top --ports BOT
```

DRC and LVS of a cell of your own take a configuration of its own (see signoff/primitives.toml for the form).

## Layout

    suiro/            tech.py (layers, rule values), devices.py (kit PCells),
                      draw.py (wires, vias, labels, mirrored rows), primitives/ (one generator each,
                      units.py the rows of ng = 2 units that the pair and the mirror share),
                      geometry/ (centroid, dummy, edge and ring check, doc/geometry.md)
    layout/build.py   writes build/gds/CELL.gds
    xschem/           CELL.sch, CELL.sym, tb_*.sch; netlist.sh netlists them in batch
    benches/          bench decks netlisted from xschem/tb_*.sch (generated, committed); char/ characterisation
    signoff/          configurations, the locked *.limits.toml copies, pending
    doc/              design_review.rst (the review table), one datasheet-style note per cell
    tests/            unit tests; cases/ (inputs the project writes), faults/ (deliberate-bug patches)

build/ holds every generated layout, netlist, waveform and log; it is never committed.

## References

- "Low Power Dual Mode Bluetooth 5.1/Bluetooth Low Energy Receiver Design" (Cairo University thesis, 2021).
- "Highly Linear Low-Power Wireless RF Receiver for WSN" (project proposal).
