# ----------------------------------------------------------------------------
# devices.py  Kit PCell instances and their terminals
# ----------------------------------------------------------------------------
import klayout.db as db

from suiro import draw, tech

LIBRARY = "SG13_dev"


# ---- Size checks ------------------------------------------------------------
class SizeError(ValueError):
    """A size the kit's PCell cannot draw correctly."""


def _um(x):
    """A length in um as a PCell parameter string, such as "8.4u"."""
    return f"{round(x, 4):g}u"


def check_grid(**lengths):
    """Refuses any length, in um, that is off the grid."""
    for name, v in lengths.items():
        if abs(v / tech.GRID - round(v / tech.GRID)) > 1e-6:
            raise SizeError(f"{name} = {v} um is off the {tech.GRID} um grid")


def check_counts(counts, names=None, owner=None):
    """Refuses a count that is no whole number of at least 1.

    names gives the parameter of each count, counts[0], counts[1] ... by default,
    and owner the generator that the message names.
    """
    names = names or [f"counts[{i}]" for i in range(len(counts))]
    for name, n in zip(names, counts):
        if int(n) != n or n < 1:
            where = f"{owner}: " if owner else ""
            raise SizeError(f"{where}{name} = {n}: a whole number of at least 1")


def check_mos_size(w, l, ng, bare=True):
    """Refuses a size the kit's PCell draws broken.

    A finger under 0.3 um that is no multiple of 10 nm is drawn without contacts
    (signoff help drawn). The PCell's Metal1 strips are as long as a finger, so a
    bare device with short fingers fails M1.d; a caller that draws its own wider
    strips over them passes bare=False.
    """
    if ng < 1 or int(ng) != ng:
        raise SizeError(f"ng = {ng}: the number of fingers must be a whole number of at least 1")
    wf = w / ng
    if l < tech.NMOS_LMIN - 1e-9:
        raise SizeError(f"l = {l} um is below Gat.a ({tech.NMOS_LMIN} um)")
    if wf < tech.NMOS_WMIN - 1e-9:
        raise SizeError(f"finger width {wf:.4f} um is below Act.a ({tech.NMOS_WMIN} um)")
    check_grid(w=w, l=l, **{"finger width": wf})
    if wf < 0.3 and abs(wf / 0.01 - round(wf / 0.01)) > 1e-6:
        raise SizeError(f"finger width {wf:.4f} um is under 0.3 um and no multiple of 10 nm: the PCell draws no contacts")
    if bare and wf * tech.PCELL_STRIP_W < tech.M1_MIN_AREA - 1e-9:
        raise SizeError(f"finger width {wf:.4f} um leaves the PCell's Metal1 strips of {tech.PCELL_STRIP_W} um"
                        f" under M1.d ({tech.M1_MIN_AREA} um^2): give fingers of at least"
                        f" {draw.grid_up(tech.M1_MIN_AREA / tech.PCELL_STRIP_W):.3f} um, or draw wider strips"
                        " over them and pass bare=False")


# ---- PCells -----------------------------------------------------------------
def pcell(layout, name: str, params: dict) -> db.Cell:
    """A variant of the kit's PCell name.

    The kit's PCell library is registered by KLayout's own start-up, so a script
    that imports klayout.db in a plain Python finds no library at all.
    """
    cell = layout.create_cell(name, LIBRARY, params)
    if cell is None:
        raise RuntimeError(f"library {LIBRARY} has no PCell {name}: the kit's PCells load only inside KLayout,"
                           " so run the script as `klayout -zz -r SCRIPT` with KLAYOUT_PATH set to"
                           " $PDK_ROOT/ihp-sg13g2/libs.tech/klayout, not with python")
    return cell


class Mos:
    """Terminals are read back from the drawn variant, in um of its own frame."""

    def __init__(self, layout, kind, w, l, ng, bare=True):
        check_mos_size(w, l, ng, bare)
        name = {"nmos": "nmos", "pmos": "pmos"}[kind]
        model = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}[kind]
        self.w, self.l, self.ng = w, l, ng
        self.cell = pcell(layout, name, {"model": model, "w": _um(w), "l": _um(l), "ng": str(ng)})
        d = layout.dbu
        m1 = layout.layer(*tech.METAL1)
        gp = layout.layer(*tech.GATPOLY)
        act = layout.layer(*tech.ACTIV)
        # Source/drain strips and gates, left to right; the pmos PCell draws each twice
        self.strips = sorted({(s.box.left * d, s.box.bottom * d, s.box.right * d, s.box.top * d)
                              for s in self.cell.shapes(m1).each() if s.is_box()})
        self.gates = sorted({(s.box.left * d, s.box.bottom * d, s.box.right * d, s.box.top * d)
                             for s in self.cell.shapes(gp).each() if s.is_box()})
        ab = db.Region(self.cell.begin_shapes_rec(act)).merged().bbox()
        self.active = (ab.left * d, ab.bottom * d, ab.right * d, ab.top * d)
        if len(self.strips) != ng + 1 or len(self.gates) != ng:
            raise RuntimeError(f"PCell {name} w={w} ng={ng} drew {len(self.strips)} strips and {len(self.gates)} gates")


def ptap(layout, w, l):
    """Returns a ptap1 cell whose Activ spans (0, 0) to (w, l)."""
    return pcell(layout, "ptap1", {"w": _um(w), "l": _um(l)})
