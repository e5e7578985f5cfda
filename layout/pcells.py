"""Kit PCells for the layout scripts: writes one GDS with a named cell for each device asked for,
each the kit's own KLayout PCell (library SG13_dev) flattened, for Magic to read with
`gds readonly true` (Magic's own resistor generators leave EXTBlock and an rhigh's nSD out of the
GDS; the kit's PCells carry them).

    klayout -zz -r layout/pcells.py -rd out=FILE.gds -rd cells="NAME:PCELL:k=v,k=v;..."

with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout. Values are given as the PCell takes
them ('0.5u'); b (bends) and NumberOfSegments are integers.
"""
import klayout.db as db

INTEGER = ("b", "NumberOfSegments")

ly = db.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
lib = db.Library.library_by_name("SG13_dev")
if lib is None:
    raise SystemExit("pcells.py: the kit's PCell library SG13_dev is not loaded (KLAYOUT_PATH?)")
for spec in cells.split(";"):  # noqa: F821 (cells and out come from -rd)
    name, pcell, kv = spec.split(":")
    params = dict(p.split("=") for p in kv.split(","))
    params = {k: int(v) if k in INTEGER else v for k, v in params.items()}
    if lib.layout().pcell_declaration(pcell) is None:
        raise SystemExit(f"pcells.py: the kit has no PCell {pcell}")
    variant = ly.create_cell(pcell, "SG13_dev", params)
    cell = ly.create_cell(name)
    cell.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    cell.flatten(True)
    b = cell.dbbox()
    print(f"{name}: {pcell} {params} bbox {b.left:.3f} {b.bottom:.3f} {b.right:.3f} {b.top:.3f}")
for c in [c for c in ly.each_cell() if c.name not in {s.split(':')[0] for s in cells.split(';')}]:
    c.delete()
ly.write(out)  # noqa: F821
