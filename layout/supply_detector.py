import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).parent))
import column  # noqa: E402
from column import ACTIV, METAL1, METAL2, NWELL, POLY, PSD  # noqa: E402
from level_shifter import Row  # noqa: E402

# Columns from the left: the sense NMOS, its long pull-up, then the two inverters of the buffer,
# all PMOS in one VDDA well.
COLUMNS = [
    {"nmos": (1.0, 0.45), "gate": "vddd", "drain": "sense"},
    {"pmos": (0.3, 16.0), "well": "vdda", "gate": "vddd", "drain": "sense"},
    {"nmos": (0.3, 0.45), "pmos": (0.3, 0.4), "well": "vdda", "gate": "sense", "drain": "senseb"},
    {"nmos": (0.3, 0.45), "pmos": (0.9, 0.4), "well": "vdda", "gate": "senseb", "drain": "vddd_off"},
]
TRACKS = {"vddd": 1.2, "sense": 1.7, "senseb": 2.2}
LABELS = {"vddd", "vddd_off"}


def draw():
    return Row("supply_detector", COLUMNS, TRACKS, LABELS).draw()


def main():
    column.write(draw(), __file__, "supply_detector", (6.0, 2.4), [NWELL, ACTIV, PSD, POLY, METAL1, METAL2])


if __name__ == "__main__":
    main()
