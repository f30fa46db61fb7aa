"""Layers and rule values of IHP SG13G2 that the generators use.

Every length is an integer in database units of 1 nm. Rule names are those of the kit's
KLayout DRC deck (main and extra rules); the values were read from the kit's rule
documentation beside that deck (its main-rules and extra-rules tables), which carries the SG13G2
layout rules document's section numbers given here. The device geometry (S/D length, gate
end cap) follows the SG13_dev PCells as listed in the project's kit notes.
"""

from __future__ import annotations

KIT = "ihp-sg13g2"
DBU_UM = 0.001  # um per database unit
GRID = 5  # nm: every coordinate lies on this grid

# (GDS layer, datatype)
LAYERS: dict[str, tuple[int, int]] = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "SalBlock": (28, 0),
    "HeatRes": (52, 0),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "MIM": (36, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "Vmim": (129, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "Substrate": (40, 0),
    "ThickGateOx": (44, 0),
    "HeatTrans": (51, 0),
    "TEXT": (63, 0),
}

# Rule values in nm (section of the layout rules document in brackets).
RULES: dict[str, int] = {
    "Act.a": 150,    # Activ width (5.5)
    "Act.b": 210,    # Activ space (5.5)
    "Gat.a3": 450,   # GatPoly width, 3.3 V NFET channel length (5.8)
    "Gat.a4": 400,   # GatPoly width, 3.3 V PFET channel length (5.8)
    "Gat.b": 180,    # GatPoly space (5.8)
    "Gat.c": 180,    # GatPoly end cap over Activ (5.8)
    "Gat.d": 70,     # GatPoly space to Activ (5.8)
    "Cnt.a": 160,    # Cont width, min and max (5.14)
    "Cnt.b": 180,    # Cont space (5.14)
    "Cnt.c": 70,     # Activ enclosure of Cont (5.14)
    "Cnt.d": 70,     # GatPoly enclosure of Cont (5.14)
    "Cnt.e": 140,    # Cont on GatPoly space to Activ (5.14)
    "Cnt.f": 110,    # Cont on Activ space to GatPoly (5.14)
    "M1.a": 160,     # Metal1 width (5.16)
    "M1.b": 180,     # Metal1 space (5.16)
    "M1.c1": 50,     # Metal1 end-cap enclosure of Cont (5.16)
    "M1.d": 90000,   # Metal1 area, nm2 (5.16)
    "M1.e": 220,     # Metal1 space, wide lines (5.16)
    "V1.a": 190,     # Via1 width, min and max (5.19)
    "V1.b": 220,     # Via1 space (5.19)
    "V1.c1": 50,     # Metal1 end-cap enclosure of Via1 (5.19)
    "M2.a": 200,     # Metal2 width (5.17)
    "M2.b": 210,     # Metal2 space (5.17)
    "M2.c1": 50,     # Metal2 end-cap enclosure of Via1 (5.17)
    "M2.d": 144000,  # Metal2 area, nm2 (5.17)
    "M2.e": 240,     # Metal2 space, wide lines (5.17)
    "V2.a": 190,     # Via2 width, min and max (5.20)
    "V2.b": 220,     # Via2 space (5.20)
    "M3.a": 200,     # Metal3 width (5.17)
    "M3.b": 210,     # Metal3 space (5.17)
    "M4.a": 200,     # Metal4 width (5.17)
    "M4.b": 210,     # Metal4 space (5.17)
    "M4.d": 144000,  # Metal4 area, nm2 (5.17)
    "V4.a": 190,     # Via4 width, min and max (5.20)
    "V4.b": 220,     # Via4 space (5.20)
    "M5.b": 210,     # Metal5 space (5.17)
    "M5.e": 240,     # Metal5 space, lines wider than 0.39 um (5.17)
    "MIM.a": 1140,   # MIM width (6.11)
    "MIM.b": 600,    # MIM space (6.11)
    "MIM.c": 600,    # Metal5 enclosure of MIM (6.11)
    "MIM.f": 1300000,  # MIM area per device, nm2 (6.11)
    "pSD.c": 180,    # pSD enclosure of P+Activ in NWell (5.10)
    "pSD.c1": 30,    # pSD enclosure of P+Activ in PWell (5.10)
    "pSD.i1": 400,   # pSD enclosure of PFET gate inside ThickGateOx (5.10)
    "pSD.j1": 400,   # pSD space to NFET gate inside ThickGateOx (5.10)
    "NW.d1": 620,    # NWell space to external N+Activ inside ThickGateOx (5.1)
    "NW.f1": 620,    # NWell space to substrate tie in P+Activ inside ThickGateOx (5.1)
    "NW.e1": 620,    # NWell enclosure of an n+ tie inside ThickGateOx (5.1)
    "TGO.a": 270,    # ThickGateOx extension over Activ (5.7)
    "TGO.e": 860,    # ThickGateOx space (5.7)
}

# Device geometry of the SG13_dev nmosHV and pmosHV PCells (kit notes).
SD_OUTER = 340        # Activ from an outer S/D edge to the gate
SD_INNER = 380        # Activ between two gates of one device
NMOS_TGO = (270, 520)  # ThickGateOx enclosure of Activ, x and y, nmosHV
PMOS_PSD = (180, 400)  # pSD enclosure of Activ, x and y, pmosHV
PMOS_NWELL = 620       # NWell and ThickGateOx enclosure of Activ, pmosHV

# Unit cap_cmim of the SG13_dev cmim PCell (kit notes): Vmim cuts 420 nm, TopMetal1 over them.
VMIM = 420
VMIM_EDGE = 765       # MIM edge to the first Vmim (as the cmim PCell draws a 3.215 um unit)
VMIM_SPACE = 840
CMIM_AREA_FF_UM2 = 1.5   # SG13G2 Process Specification, Section 2.12 (1.35 to 1.65)
CMIM_PERIM_FF_UM = 0.04  # 40 aF/um of perimeter, same section

# Drawing choices of this project (not kit rules), in nm.
NWELL_TIE_ENC = RULES["NW.e1"]  # NWell enclosure of the n+ ring's Activ
RING_W = 360           # guard-ring Activ width
RING_CONT_PITCH = 500  # guard-ring contact pitch along the ring
RING_CLEAR = 500       # ring inner edge to the enclosed devices' drawn shapes
VIA_PAD = 290          # Metal1/Metal2 pad around a Via1 (190 + 2 x 50)

# Device ratings: the kit rates VGS to 3.3 V only from these lengths
# (SG13G2 Process Specification, Sections 2.4 and 2.5; design review finding 1).
L_MIN_UM = {"n": 0.6, "p": 0.5}
MODEL = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}
W_FINGER_MIN_UM = 0.30   # one row of contacts fits: 160 + 2 x 70 nm
W_FINGER_MAX_UM = 10.0
L_MAX_UM = 10.0
FINGERS_MAX = 32


def check_kit(kit: str) -> None:
    """Refuse any kit but the one this library draws for."""
    if kit != KIT:
        raise ValueError(f"kit: {kit!r} is not supported; this library draws for {KIT!r} only")


def nm(um: float, name: str = "value") -> int:
    """Convert a length in um to nm on the 5 nm grid, or raise naming the parameter."""
    if not isinstance(um, (int, float)) or isinstance(um, bool):
        raise ValueError(f"{name}: {um!r} is not a number of um")
    v = um * 1000.0
    r = round(v)
    if abs(v - r) > 1e-6 or r % GRID:
        raise ValueError(f"{name}: {um} um is off the {GRID} nm grid")
    return r


def snap(v: float) -> int:
    """Round a computed coordinate down to the grid."""
    return int(v // GRID) * GRID
