# ----------------------------------------------------------------------------
# tech.py  SG13G2 layers and rule values for the generators
# ----------------------------------------------------------------------------

# ---- Grid -------------------------------------------------------------------
DBU  = 0.001    # um per database unit
GRID = 0.005    # grid

# ---- Layers (sg13g2.map) ----------------------------------------------------
ACTIV       = (1, 0)
GATPOLY     = (5, 0)
CONT        = (6, 0)
PSD         = (14, 0)
NSD         = (7, 0)
SALBLOCK    = (28, 0)
POLYRES     = (128, 0)    # rppd body marker
EXTBLOCK    = (111, 0)
NWELL       = (31, 0)
METAL1      = (8, 0)
METAL1_PIN  = (8, 2)
METAL1_TEXT = (8, 25)
VIA1        = (19, 0)
METAL2      = (10, 0)
METAL2_PIN  = (10, 2)
METAL2_TEXT = (10, 25)
VIA2        = (29, 0)
METAL3      = (30, 0)
METAL3_PIN  = (30, 2)
METAL3_TEXT = (30, 25)
VIA3        = (49, 0)
METAL4      = (50, 0)
METAL4_PIN  = (50, 2)
METAL4_TEXT = (50, 25)

# Drawing, pin and text layer per metal, bottom up
METALS = {
    "Metal1": (METAL1, METAL1_PIN, METAL1_TEXT),
    "Metal2": (METAL2, METAL2_PIN, METAL2_TEXT),
    "Metal3": (METAL3, METAL3_PIN, METAL3_TEXT),
    "Metal4": (METAL4, METAL4_PIN, METAL4_TEXT),
}

# ---- Rule values, um (sg13g2_tech_default.json) -----------------------------
CNT_SIZE          = 0.16     # Cnt.a
CNT_SPACE         = 0.18     # Cnt.b
CNT_POLY_ENC      = 0.07     # Cnt.d, GatPoly enclosure of Cont
CNT_POLY_TO_ACTIV = 0.14     # Cnt.e, space of Cont on GatPoly to Activ
GAT_TO_ACTIV      = 0.07     # Gat.d, space of GatPoly to Activ
ACT_SPACE         = 0.21     # Act.b
M1_WIDTH          = 0.16     # M1.a
M1_SPACE          = 0.18     # M1.b
M1_SPACE_WIDE     = 0.22     # M1.e, wires wider than 0.3 um
M1_CNT_ENC        = 0.05     # M1.c1, two opposite sides
V1_SIZE           = 0.19     # V1.a
V1_SPACE          = 0.22     # V1.b
V1_M1_ENC         = 0.05     # V1.c1, two opposite sides (V1.c 0.01 elsewhere)
VN_SIZE           = 0.19     # Vn.a
VN_SPACE          = 0.22     # Vn.b
VN_ENC            = 0.05     # Vn.c1, two opposite sides (Vn.c 0.005 elsewhere)
MN_WIDTH          = 0.20     # Mn.a
MN_SPACE          = 0.21     # Mn.b
MN_SPACE_WIDE     = 0.24     # Mn.e, wires wider than 0.39 um
MN_MIN_AREA       = 0.144    # Mn.d, um^2
M1_MIN_AREA       = 0.09     # M1.d, um^2
PCELL_STRIP_W     = 0.16     # Metal1 of the MOS PCell over a contact column
CNT_ACT_ENC       = 0.07     # Cnt.c, Activ enclosure of Cont
PSD_ACT_ENC       = 0.03     # pSD.c1, pSD enclosure of p+Activ in PWell
PSD_SPACE         = 0.31     # pSD.b
NW_TIE_ENC        = 0.24     # NW.e, NWell enclosure of an NWell tie

# ---- Transistor sizes -------------------------------------------------------
# A finger under 0.3 um must also be a multiple of 10 nm, because the kit's
# PCell draws it without contacts otherwise (signoff help drawn).
NMOS_LMIN = 0.13    # Gat.a
NMOS_WMIN = 0.15    # Act.a

# ---- Guard ring -------------------------------------------------------------
# The ring generator draws one row of contacts at a pitch from Cnt.a + Cnt.b up
# to Cnt.a + RING_CNT_SPACE_MAX. The ring check grows every contact by half of
# RING_CNT_SPACE_MAX, so neighbours at any pitch the generator draws merge, and
# one missing contact leaves a gap of at least Cnt.a + 2 x Cnt.b.
RING_CNT_SPACE_MAX = 0.36    # 2 x Cnt.b, largest Cont space in a ring
RING_WIDTH_MIN     = 0.30    # Cnt.a + 2 x Cnt.c, narrowest Activ that holds a contact
# The ring's pSD keeps pSD.b (0.31 um) from any pSD inside; that also keeps
# pSD.j (0.30 um) from every NFET gate and NW.f (0.24 um) from any NWell.
RING_SPACE_MIN     = 0.34    # pSD.b + pSD.c1, inner box to the ring's Activ

# ---- Upper metal stack (sg13g2.map) -----------------------------------------
# The geometry check follows nets through these layers.
VIA4           = (66, 0)      # Metal4 to Metal5
METAL5         = (67, 0)
METAL5_PIN     = (67, 2)
METAL5_TEXT    = (67, 25)
TOPVIA1        = (125, 0)     # Metal5 to TopMetal1
TOPMETAL1      = (126, 0)
TOPMETAL1_PIN  = (126, 2)
TOPMETAL1_TEXT = (126, 25)
TOPVIA2        = (133, 0)     # TopMetal1 to TopMetal2
TOPMETAL2      = (134, 0)
TOPMETAL2_PIN  = (134, 2)
TOPMETAL2_TEXT = (134, 25)

# ---- MIM capacitor ----------------------------------------------------------
MIM  = (36, 0)       # cap_cmim top plate, over its Metal5 bottom plate
VMIM = (129, 0)      # MIM to TopMetal1

MIM_MIN       = 1.14      # MIM.a
MIM_M5_ENC    = 0.60      # MIM.c, Metal5 enclosure of MIM
MIM_AREA_MAX  = 5625.0    # MIM.g, um^2
MIM_VIA4      = 0.81      # Magic's MIM to Via4 space (ihp-sg13g2-drc.tech)

# ---- Top metals, um ---------------------------------------------------------
TV1_SIZE   = 0.42    # TV1.a
TV1_SPACE  = 0.42    # TV1.b
TV1_M5_ENC = 0.10    # TV1.c
TV2_SIZE   = 0.90    # TV2.a
TM2_WIDTH  = 2.00    # TM2.a
TM2_SPACE  = 2.00    # TM2.b

# ---- Upper metals by name ---------------------------------------------------
METALS.update({
    "Metal5":    (METAL5, METAL5_PIN, METAL5_TEXT),
    "TopMetal1": (TOPMETAL1, TOPMETAL1_PIN, TOPMETAL1_TEXT),
    "TopMetal2": (TOPMETAL2, TOPMETAL2_PIN, TOPMETAL2_TEXT),
})
