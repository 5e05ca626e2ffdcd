import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).parent))
import column  # noqa: E402

LINES = ["col", "vss"]


def main():
    sheet = column.Sheet("twopixel")
    rows = [dict(pd=f"pd{k}", rst=f"rst{k}", sel=f"sel{k}", col=0) for k in range(2)]
    column.column(sheet, rows, LINES)

    library = gdstk.Library("twopixel", unit=1e-6, precision=1e-9)
    library.add(sheet.cell)
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/twopixel.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)


if __name__ == "__main__":
    main()
