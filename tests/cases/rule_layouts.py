# ------------------------------------------------------------------------------
# rule_layouts.py    small layouts with known answers for rules.py
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
M1, M2, M3, M5, TM2 = (8, 0), (10, 0), (30, 0), (67, 0), (134, 0)

TIE = [(ACTIV, 0, 0, 1, 1), (PSD, -0.2, -0.2, 1.2, 1.2), (CONT, 0.42, 0.42, 0.58, 0.58)]

# name: shapes as (layer, x1, y1, x2, y2) in um
CASES = {
    "lu_far":      TIE + [(ACTIV, 25, 0, 26, 1)],
    "lu_near":     TIE + [(ACTIV, 15, 0, 16, 1)],
    "lu_diagonal": TIE + [(ACTIV, 16, 16, 17, 17)],
    "lu_well":     TIE + [(ACTIV, 25, 0, 26, 1), (NWELL, 24, -1, 27, 2)],
    "lu_untied":   [(ACTIV, 0, 0, 1, 1), (PSD, -0.2, -0.2, 1.2, 1.2), (ACTIV, 5, 0, 6, 1)],
    "m1_close":    [(M1, 0, 0, 0.5, 5), (M1, 0.7, 0, 0.9, 5)],
    "m1_clear":    [(M1, 0, 0, 0.5, 5), (M1, 0.75, 0, 0.95, 5)],
    "m1_thin":     [(M1, 0, 0, 0.3, 5), (M1, 0.5, 0, 0.8, 5)],
    "m2_long":     [(M2, 0, 0, 0.5, 5), (M2, 0.72, 0, 0.92, 2)],
    "m2_short":    [(M2, 0, 0, 0.5, 5), (M2, 0.72, 0, 0.92, 0.8)],
    "m5_long":     [(M5, 0, 0, 0.5, 5), (M5, 0.72, 0, 0.92, 2)],
    "mf_long":     [(M3, 0, 0, 12, 12), (M3, 12.5, 0, 12.8, 12)],
    "mf_short":    [(M3, 0, 0, 12, 12), (M3, 12.5, 0, 12.8, 8)],
    "tm2_long":    [(TM2, 0, 0, 6, 60), (TM2, 10, 0, 12, 60)],
    "tm2_short":   [(TM2, 0, 0, 6, 60), (TM2, 10, 0, 12, 40)],
}


def write(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name, shapes in CASES.items():
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        for layer, x1, y1, x2, y2 in shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
        layout.write(str(folder / f"{name}.gds"))
    (folder / "garbage.gds").write_text("this is no GDS file\n")


if __name__ == "__main__":
    write(Path(sys.argv[1]))
