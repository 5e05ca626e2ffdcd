import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import ductreadout  # noqa: E402

FIGURE_SIZE = (6, 4)   # inches at 100 dpi, 600 x 400 px
FIGURE_DPI = 100


class RecordError(Exception):
    pass


def parameter_path(corner):
    return ROOT / "model" / "parameters" / f"{corner}.json"


def channel(corner, path=None):
    """The model of one corner from its committed parameter file, or from the file given."""
    path = Path(path) if path else parameter_path(corner)
    if not path.is_file():
        raise RecordError(f"no parameter file {path} (make parameters writes it)")
    try:
        return ductreadout.Channel(ductreadout.load(path, corner))
    except ductreadout.ModelError as error:
        raise RecordError(str(error)) from error


def crossing(function, target, low, high, steps=100):
    """The argument between low and high at which a rising function reaches target, by bisection."""
    below, above = function(low), function(high)
    if not below < target <= above:
        raise RecordError(f"{target:g} is not reached between {low:g} ({below:g}) and {high:g} ({above:g})")
    for _ in range(steps):
        middle = (low + high) / 2
        if function(middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def plot_style(plt):
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
