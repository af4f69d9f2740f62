"""SG13G2 layers and the drawing rules that the generators use, in nanometres."""

import klayout.db as db

DBU_UM = 0.001
GRID = 5

# LAYERS (layout rules, section 2)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "SalBlock": (28, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.text": (30, 25),
    "MIM": (36, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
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
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "TopMetal2.pin": (134, 2),
    "TopMetal2.text": (134, 25),
    "IND": (27, 0),
    "IND.pin": (27, 2),
    "IND.text": (27, 25),
    "TEXT": (63, 0),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
}

# FRONT END (sections 5.5 to 5.14)
ACT_WIDTH = 150  # Act.a
ACT_SPACE = 210  # Act.b
ACT_SD_EXT = 230  # Act.c
TGO_OVER_ACT = 270  # TGO.a
TGO_SPACE_ACT = 270  # TGO.b
TGO_OVER_GATE = 340  # TGO.c
GATE_L_HV = 450  # Gat.a3
GATE_L_LV = 130  # Gat.a1
POLY_SPACE = 180  # Gat.b
POLY_ENDCAP = 180  # Gat.c
POLY_SPACE_ACT = 70  # Gat.d
PSD_WIDTH = 310  # pSD.a
PSD_OVER_PACT = 30  # pSD.c1
PSD_SPACE_NACT = 180  # pSD.d
PSD_SPACE_HVGATE = 400  # pSD.j1
PSD_SPACE_LVGATE = 300  # pSD.j
CONT = 160  # Cnt.a
CONT_SPACE = 180  # Cnt.b
CONT_IN_ACT = 70  # Cnt.c
CONT_IN_POLY = 70  # Cnt.d
CONT_POLY_ACT = 140  # Cnt.e
CONT_ACT_POLY = 110  # Cnt.f
PSD_OVER_PCONT = 90  # Cnt.g2

# POLY RESISTORS (sections 5.13, 6.3)
SAL_OVER_POLY = 200  # Sal.c
RPPD_WIDTH = 500  # Rppd.a
RPPD_PSD_OVER = 180  # Rppd.b
RPPD_SAL_CONT = 200  # Rppd.c, least and greatest
RPPD_EXTB_OVER = 180  # Rppd.d
RPPD_LENGTH = 500  # Rppd.e, the SalBlock length

# METALS AND VIAS (sections 5.16 to 5.22)
M1_WIDTH = 160  # M1.a
M1_SPACE = 180  # M1.b
M1_SPACE_WIDE = 220  # M1.e
M1_END = 50  # M1.c1
M1_AREA = 90000  # M1.d, nm2
MN_WIDTH = 200  # Mn.a
MN_SPACE = 210  # Mn.b
MN_SPACE_WIDE = 240  # Mn.e
MN_END = 50  # Mn.c1, Vn.c1
M1_OVER_VIA = 10  # V1.c
VIA = 190  # V1.a, Vn.a
VIA_SPACE = 220  # V1.b, Vn.b
VIA_SPACE_ARRAY = 290  # V1.b1, Vn.b1
TV1 = 420  # TV1.a
TV1_SPACE = 420  # TV1.b
M5_OVER_TV1 = 100  # TV1.c
TM1_OVER_TV1 = 420  # TV1.d
TM1_WIDTH = 1640  # TM1.a
TM1_SPACE = 1640  # TM1.b

# TOPVIA2 AND TOPMETAL2 (sections 5.24, 5.25)
TV2 = 900  # TV2.a
TV2_SPACE = 1060  # TV2.b
TM1_OVER_TV2 = 500  # TV2.c
TM2_OVER_TV2 = 500  # TV2.d
TM2_WIDTH = 2000  # TM2.a
TM2_SPACE = 2000  # TM2.b

# MIM (section 6.11)
MIM_WIDTH = 1140  # MIM.a
MIM_SPACE = 600  # MIM.b
M5_OVER_MIM = 600  # MIM.c
MIM_OVER_TV1 = 360  # MIM.d
TM1_SPACE_MIM = 600  # MIM.e
VMIM_PITCH = 1260  # TV1.a plus the kit's 0.84 um via gap


def nm(um):
    """Micrometres to nanometres on the 5 nm grid; off-grid values are refused."""
    value = round(um * 1000)
    if abs(value - um * 1000) > 1e-6 or value % GRID:
        raise ValueError(f"{um} um is not on the {GRID} nm grid")
    return value


def snap(value):
    return GRID * round(value / GRID)


class Canvas:
    """A cell and the layer indices of one layout."""

    def __init__(self, layout: db.Layout, cell: db.Cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, left, bottom, right, top):
        for value in (left, bottom, right, top):
            if value % GRID:
                raise ValueError(f"{layer} edge {value} nm is off the {GRID} nm grid")
        if right <= left or top <= bottom:
            raise ValueError(f"{layer} box {left},{bottom},{right},{top} is empty")
        box = db.Box(left, bottom, right, top)
        self.cell.shapes(self.index[layer]).insert(box)
        return box

    def label(self, metal, text, x, y):
        self.cell.shapes(self.index[f"{metal}.text"]).insert(db.Text(text, db.Trans(x, y)))

    def pin(self, metal, text, box):
        self.cell.shapes(self.index[f"{metal}.pin"]).insert(box)
        self.label(metal, text, box.center().x, box.center().y)


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU_UM
    return layout


def row(size, space, start, end):
    """Lower edges of the most cuts of `size` at `space` that fit in [start, end], centred."""
    count = (end - start + space) // (size + space)
    if count < 1:
        raise ValueError(f"no {size} nm cut fits in {end - start} nm")
    span = count * size + (count - 1) * space
    first = snap(start + (end - start - span) / 2)
    return [first + index * (size + space) for index in range(count)]


def cuts(canvas, layer, left, bottom, right, top, size, space, array_space=None, array_min=None):
    """An array of square cuts centred in a box.

    Past array_min rows and columns the wider array_space applies (Cnt.b1, V1.b1).
    """
    columns = row(size, space, left, right)
    rows = row(size, space, bottom, top)
    if array_space and len(columns) > array_min and len(rows) > array_min:
        columns = row(size, array_space, left, right)
    for x in columns:
        for y in rows:
            canvas.box(layer, x, y, x + size, y + size)
    return len(columns) * len(rows)


def stack(canvas, box, low, high):
    """Metal(low) to Metal(high) over one box, a full via array on each level (5 = Metal5, 6 = TopMetal1)."""
    names = {level: f"Metal{level}" for level in range(1, 6)} | {6: "TopMetal1"}
    for level in range(low, high + 1):
        canvas.box(names[level], box.left, box.bottom, box.right, box.top)
    for level in range(low, min(high, 5)):
        cuts(canvas, f"Via{level}", box.left + MN_END, box.bottom + MN_END, box.right - MN_END,
             box.top - MN_END, VIA, VIA_SPACE, array_space=VIA_SPACE_ARRAY, array_min=3)
    if high == 6:
        if box.width() < TM1_WIDTH or box.height() < TM1_WIDTH:
            raise ValueError(f"TopMetal1 box {box} is under the {TM1_WIDTH} nm of TM1.a")
        cuts(canvas, "TopVia1", box.left + TM1_OVER_TV1, box.bottom + TM1_OVER_TV1, box.right - TM1_OVER_TV1,
             box.top - TM1_OVER_TV1, TV1, TV1_SPACE)
