"""SG13G2 layers and the few rule values the generators need.

Layer numbers are those of the kit's layer map (libs.tech/klayout/tech/sg13g2.map).
Rule values are in micrometres and cite the rule names of the kit's DRC deck
(libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json).
"""

DBU = 0.001  # um per database unit; the kit's grid is 0.005 um ("grid")
GRID = 0.005

# (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
METAL4_TEXT = (50, 25)

# Each metal with its pin and text layer, bottom up.
METALS = {
    "Metal1": (METAL1, METAL1_PIN, METAL1_TEXT),
    "Metal2": (METAL2, METAL2_PIN, METAL2_TEXT),
    "Metal3": (METAL3, METAL3_PIN, METAL3_TEXT),
    "Metal4": (METAL4, METAL4_PIN, METAL4_TEXT),
}

# Rule values (um)
CNT_SIZE = 0.16          # Cnt.a
CNT_SPACE = 0.18         # Cnt.b
CNT_POLY_ENC = 0.07      # Cnt.d: GatPoly enclosure of Cont
CNT_POLY_TO_ACTIV = 0.14 # Cnt.e: Cont on GatPoly space to Activ
GAT_TO_ACTIV = 0.07      # Gat.d: GatPoly space to Activ
ACT_SPACE = 0.21         # Act.b
M1_WIDTH = 0.16          # M1.a
M1_SPACE = 0.18          # M1.b
M1_SPACE_WIDE = 0.22     # M1.e: space where a wire is wider than 0.3 um
M1_CNT_ENC = 0.05        # M1.c1: Metal1 enclosure of Cont on two opposite sides
V1_SIZE = 0.19           # V1.a
V1_SPACE = 0.22          # V1.b
V1_M1_ENC = 0.05         # V1.c1: Metal1 enclosure of Via1 on two opposite sides (0.01 on the others, V1.c)
VN_SIZE = 0.19           # Vn.a
VN_SPACE = 0.22          # Vn.b
VN_ENC = 0.05            # Vn.c1: Metaln enclosure of Vian on two opposite sides (0.005 on the others, Vn.c)
MN_WIDTH = 0.20          # Mn.a
MN_SPACE = 0.21          # Mn.b
MN_SPACE_WIDE = 0.24     # Mn.e: space where a wire is wider than 0.39 um
MN_MIN_AREA = 0.144      # Mn.d (um^2)
M1_MIN_AREA = 0.09       # M1.d (um^2)

# Transistor sizes the kit's PCells draw correctly (signoff help drawn, IHP traps):
# a finger width under 0.3 um must be a multiple of 10 nm.
NMOS_LMIN = 0.13         # Gat.a
NMOS_WMIN = 0.15         # Act.a

# Upper metal stack, from the kit's layer map; the geometry check follows nets through it.
VIA4 = (66, 0)            # Via4: Metal4 to Metal5
METAL5 = (67, 0)          # Metal5 drawing
METAL5_PIN = (67, 2)      # Metal5 pin
METAL5_TEXT = (67, 25)    # Metal5 text
TOPVIA1 = (125, 0)        # TopVia1: Metal5 to TopMetal1
TOPMETAL1 = (126, 0)      # TopMetal1 drawing
TOPMETAL1_PIN = (126, 2)  # TopMetal1 pin
TOPMETAL1_TEXT = (126, 25)  # TopMetal1 text
TOPVIA2 = (133, 0)        # TopVia2: TopMetal1 to TopMetal2
TOPMETAL2 = (134, 0)      # TopMetal2 drawing
TOPMETAL2_PIN = (134, 2)  # TopMetal2 pin
TOPMETAL2_TEXT = (134, 25)  # TopMetal2 text
