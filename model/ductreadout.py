"""Behavioural model of the ductreadout channel, with parameters from the block benches of one corner."""

import json
import math
import re
from dataclasses import dataclass, fields
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "rtl" / "sequencer.sv"
CLOCK = 100e-9                  # CLK at 10 MHz
FULL_SCALE = {10: 1.0, 1: 0.3}  # V at OUT
PIXELS = 10


class ModelError(Exception):
    pass


# INTEGRATION WINDOW

def slot_events(path=SEQUENCER):
    """Cycle counts of the slot that the window depends on, as the RTL declares them."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"no sequencer source: {error}") from error
    events = {}
    for name in ("CLAMP", "RESET_OFF", "SLOT_CYCLES"):
        match = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
        if not match:
            raise ModelError(f"{path} declares no localparam {name}")
        events[name] = int(match.group(1))
    return events


def window(frame_cycles, path=SEQUENCER):
    """Integration time of a pixel: from its release at RESET_OFF to the clamp of its slot one frame later."""
    events = slot_events(path)
    if frame_cycles < PIXELS * events["SLOT_CYCLES"]:
        raise ModelError(f"a frame of {frame_cycles} cycles is shorter than the ten slots")
    return (frame_cycles - (events["RESET_OFF"] - events["CLAMP"])) * CLOCK


# PARAMETERS

@dataclass
class Parameters:
    corner: str
    temp_c: float
    run: str                      # the command and folder that wrote the file
    source: str                   # what the block runs simulated
    gain_10x: float               # OUT over column step, gain circuit
    gain_1x: float
    follower_gain: float          # column over pixel step, gain circuit
    follower_step_v: float        # pixel step at which follower_gain was taken
    follower_curvature: float     # 1/V, relative change of the follower gain with node swing, ramp run,
                                  # applied about follower_step_v
    node_cap_f: float             # known charge over node swing, ramp run from 1 us after the release
    node_cap_slope_f_v: float     # change of node capacitance with swing
    offset_column_mv: list        # zero-light read of each pixel over gain_10x, less its dark drift
    read_noise_uv: float          # column-referred, .noise estimate
    reset_ktc_uv: float           # one pixel's reset, at the node
    dark_drift_mv_s: float        # worst node drift at temp_c, current out of the node positive
    dark_drift_85c_mv_s: float    # the same at 85 C
    ripple_gain_10x: float        # OUT amplitude over VDDA amplitude at 1 MHz

    def check(self):
        numbers = [f.name for f in fields(self) if f.type is float]
        for name in numbers:
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise ModelError(f"parameter {name} is not a finite number: {value!r}")
        offsets = self.offset_column_mv
        if not isinstance(offsets, list) or len(offsets) != PIXELS or not all(
                isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in offsets):
            raise ModelError(f"offset_column_mv needs {PIXELS} finite numbers")
        for name in ("gain_10x", "gain_1x", "follower_gain", "node_cap_f"):
            if getattr(self, name) <= 0:
                raise ModelError(f"parameter {name} must be positive")
        return self


def load(path, corner):
    """Parameters of one corner; a file written at another corner is refused."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ModelError(f"cannot read parameters from {path}: {error}") from error
    if not isinstance(data, dict):
        raise ModelError(f"{path} holds no parameter table")
    names = {f.name for f in fields(Parameters)}
    missing, unknown = names - data.keys(), data.keys() - names
    if missing or unknown:
        raise ModelError(f"{path}: missing {sorted(missing)}, unknown {sorted(unknown)}")
    parameters = Parameters(**data).check()
    if parameters.corner != corner:
        raise ModelError(f"{path} was written at corner {parameters.corner}, not {corner}")
    return parameters


def save(parameters, path):
    Path(path).write_text(json.dumps(parameters.check().__dict__, indent=1) + "\n")


# CHANNEL

class Channel:
    def __init__(self, parameters):
        self.p = parameters.check()

    def gain(self, setting):
        if setting not in FULL_SCALE:
            raise ModelError(f"the channel has gains 1 and 10, not {setting}")
        return self.p.gain_10x if setting == 10 else self.p.gain_1x

    def node_swing(self, charge):
        """Drop of the pixel node for a charge taken from it: C0 dV + C1 dV^2 / 2 = Q."""
        c0, c1 = self.p.node_cap_f, self.p.node_cap_slope_f_v
        if abs(c1 * charge) < 1e-6 * c0 * c0:
            return charge / c0
        return (math.sqrt(c0 * c0 + 2 * c1 * charge) - c0) / c1

    def column_step(self, swing):
        """Follower gain taken over a step of follower_step_v, bent by its curvature."""
        slope = self.p.follower_gain * (1 + self.p.follower_curvature * (swing - self.p.follower_step_v))
        return slope * swing

    def dark_drift(self, temp_c=None):
        """Node drift in V/s at the corner's temperature or at 85 C."""
        if temp_c is None or temp_c == self.p.temp_c:
            return self.p.dark_drift_mv_s * 1e-3
        if temp_c == 85:
            return self.p.dark_drift_85c_mv_s * 1e-3
        raise ModelError(f"no dark drift at {temp_c} C in the parameters of {self.p.corner}")

    def read(self, pixel, current, integration, setting=10, temp_c=None, clip=True):
        """VCM less OUT at the sample: gain x follower x (Iph T + leakage T) / Cnode, plus the pixel's offset."""
        gain = self.gain(setting)
        if not isinstance(pixel, int) or not 0 <= pixel < PIXELS:
            raise ModelError(f"the column has pixels 0 to {PIXELS - 1}, not {pixel}")
        charge = current * integration + self.dark_drift(temp_c) * integration * self.p.node_cap_f
        value = gain * (self.column_step(self.node_swing(charge)) + self.p.offset_column_mv[pixel] * 1e-3)
        if clip:
            value = min(value, FULL_SCALE[setting])
        return value

    def read_frame(self, currents, frame_cycles, setting=10, temp_c=None):
        integration = window(frame_cycles)
        return [self.read(pixel, current, integration, setting, temp_c) for pixel, current in enumerate(currents)]

    def noise(self, setting=10):
        """Output noise in Vrms: read noise and one reset's kT/C through the follower."""
        column = math.hypot(self.p.read_noise_uv, self.p.follower_gain * self.p.reset_ktc_uv) * 1e-6
        return self.gain(setting) * column

    def supply_error(self, ripple, setting=10):
        """OUT amplitude for a 1 MHz VDDA ripple of that amplitude.

        Only the 10x loop was measured. Its figure is used for 1x too, because the 1x loop has the
        larger feedback factor and so the smaller ripple at OUT.
        """
        self.gain(setting)
        return self.p.ripple_gain_10x * ripple


# SHARED COLUMN

class SharedColumn:
    """Share of photodiode charge onto the shared node sn, one photodiode at a time or four together."""

    def __init__(self, full_gain, binned_gain, photodiode_cap):
        if not 0 < full_gain < binned_gain < 1:
            raise ModelError(f"share gains of {full_gain} (one photodiode) and {binned_gain} (four) are not "
                             "below 1 with the binned gain the larger")
        if photodiode_cap <= 0:
            raise ModelError(f"a photodiode capacitance of {photodiode_cap} F")
        self.full_gain, self.binned_gain, self.photodiode_cap = full_gain, binned_gain, photodiode_cap

    def sn_capacitance(self):
        """Csn from the full-mode share gain: Cpd / (Cpd + Csn) = gain."""
        return self.photodiode_cap * (1 / self.full_gain - 1)

    def binned_ratio(self):
        """Binned read over the mean of the four full-mode reads, 4 (Cpd + Csn) / (4 Cpd + Csn) for pure sharing."""
        return self.binned_gain / self.full_gain

    def sn_drop(self, drops, binned):
        """Drop of sn for the photodiodes' own drops, one photodiode or the four of a binned read."""
        if binned:
            if len(drops) != 4:
                raise ModelError(f"a binned read takes four photodiodes, not {len(drops)}")
            return self.binned_gain * sum(drops) / 4
        if len(drops) != 1:
            raise ModelError(f"a full-mode read takes one photodiode, not {len(drops)}")
        return self.full_gain * drops[0]

    def read(self, currents, integration, chain_gain, binned):
        """VCM less OUT at the sample, offset removed: chain gain times sn's drop for the photocurrents."""
        drops = [current * integration / self.photodiode_cap for current in currents]
        return chain_gain * self.sn_drop(drops, binned)
