#!/usr/bin/env python3
"""Cycle model of the read sequence, and the PWL control sources that benches without the sequencer use."""

import argparse
import bisect
import sys
from pathlib import Path

CLOCK_NS = 100.0
SLOT = 25
CLAMP, RESET_ON, SAMPLE, RESET_OFF, AUTOZERO_ON = 3, 4, 20, 21, 22
REFERENCE_LEAD = 7
LEAD_IN = 10
PRIME = 5
# A lead-in slot selects its pixel, deselects the pixel before one cycle later and releases its own
# pixel in the last cycle. The column settles for about 0.4 us after a handover, and a release 0.1 us
# after it captured the unsettled column and moved the read by up to 0.05 mV.
LEAD_SLOT = 6
CONTROLS = [f"rst{k}" for k in range(10)] + [f"sel{k}" for k in range(10)] + ["rstref", "selref", "az", "gain"]
COMPLEMENTS = ["az", "gain"]      # controls whose shifter drives the channel from outb as well
DRAWN = ("az",)       # lines that the sources decks take from a drawn level shifter
LINE_LOADS = {"rst": "reset", "sel": "select", "az": "az", "gain": "az", "tx": "reset"}    # measured shifter output of each line
EDGE_SHARES = (0, 10, 25, 50, 75, 90, 100)    # percent of the swing at which a shifter edge is given


def frame_states(frame_cycles, pixels, gain, previous_pixel):
    """Control levels in every cycle of one frame."""
    frame_cycles = max(frame_cycles, SLOT * len(pixels))
    states = []
    for cycle in range(frame_cycles):
        state = dict.fromkeys(CONTROLS, 0)
        state.update(selref=1, gain=gain, sample=0, pixel=0)
        slot, step = divmod(cycle, SLOT)
        if slot < len(pixels):
            pixel = pixels[slot]
            before = pixels[slot - 1] if slot else previous_pixel
            state[f"sel{pixel}"] = 1
            if step < 1:
                state[f"sel{before}"] = 1
            state["az"] = int(not CLAMP <= step < AUTOZERO_ON)
            if RESET_ON <= step < RESET_OFF:
                state[f"rst{pixel}"] = 1
                state["rstref"] = 1
            state["sample"] = int(step == SAMPLE)
            state["pixel"] = pixel
        else:
            # idle: pixel 0 selected, reference held until 7 cycles before the next clamp
            state["sel0"] = 1
            if cycle == SLOT * len(pixels):
                state[f"sel{pixels[-1]}"] = 1
            state["az"] = 1
        states.append(state)
    # the last slot keeps the reference in reset through the idle
    release = frame_cycles + CLAMP - REFERENCE_LEAD
    last_on = SLOT * (len(pixels) - 1) + RESET_ON
    for cycle in range(last_on, frame_cycles):
        states[cycle]["rstref"] = int(cycle < release)
    return states


def run(frames, frame_cycles=250, pixels=range(10), lead_in=LEAD_IN, primed=()):
    """States from enable on: a lead-in idle, then the frames, each given by its gain (1 for 10x).

    Pixels in primed are reset for the first cycles of the lead-in, so that they start the record from VRST.
    """
    pixels = list(pixels)
    lead = []
    for cycle in range(lead_in):
        state = dict.fromkeys(CONTROLS, 0)
        state.update(sel0=1, selref=1, az=1, gain=frames[0], sample=0, pixel=0)
        state["rstref"] = int(cycle < lead_in + CLAMP - REFERENCE_LEAD)
        for pixel in primed:
            state[f"rst{pixel}"] = int(cycle < PRIME)
        lead.append(state)
    states, previous = lead, 0
    for gain in frames:
        states += frame_states(frame_cycles, pixels, gain, previous)
        previous = 0 if frame_cycles > SLOT * len(pixels) else pixels[-1]
    return states


def lead_run(frame_cycles=250, pixels=range(10), gain=1):
    """Short slots in place of a flush frame, then one read frame.

    Every pixel is held in reset from enable on and released in its own lead-in slot while it alone is
    selected, and it is deselected make before break, so that its read pairs its select step and holds
    its own release step, as after a flush frame. The last pixel hands the column over to the first.
    """
    pixels = list(pixels)
    length = LEAD_SLOT * len(pixels)
    states = []
    for cycle in range(length):
        slot, step = divmod(cycle, LEAD_SLOT)
        pixel = pixels[slot]
        state = dict.fromkeys(CONTROLS, 0)
        state.update(selref=1, az=1, gain=gain, sample=0, pixel=pixel)
        state[f"sel{pixel}"] = 1
        if slot and step < 1:
            state[f"sel{pixels[slot - 1]}"] = 1
        for later in pixels[slot + 1:]:
            state[f"rst{later}"] = 1
        state[f"rst{pixel}"] = int(step < LEAD_SLOT - 1)
        state["rstref"] = int(cycle < length + CLAMP - REFERENCE_LEAD)
        states.append(state)
    return states + frame_states(frame_cycles, pixels, gain, pixels[-1])


def windows(states):
    """Integration time of each pixel's last read: from its release before the clamp to the clamp, in seconds."""
    found = {}
    last = {slot["pixel"]: slot for slot in times(states)}
    for slot in last.values():
        clamp = round((slot["clamp"] - 2e-9) / (CLOCK_NS * 1e-9))
        name = f"rst{slot['pixel']}"
        releases = [cycle for cycle in range(1, clamp) if states[cycle - 1][name] and not states[cycle][name]]
        if not releases:
            raise ValueError(f"pixel {slot['pixel']} is never released before its clamp at cycle {clamp}")
        found[slot["pixel"]] = (clamp - releases[-1]) * CLOCK_NS * 1e-9
    return found


def samples(states):
    """Cycle and pixel of each sample pulse."""
    return [(cycle, state["pixel"]) for cycle, state in enumerate(states) if state["sample"]]


# Delay and ramp of each edge, in ns after the clock edge, as a kit sg13g2_buf_1 driving a level
# shifter's input gives them at tt from a 2 ns edge starting 2 ns after the clock edge.
RISE_NS = (3.165, 0.18)
FALL_NS = (3.175, 0.15)


def pwl(states, name, vddd="vddd", rise_ns=RISE_NS, fall_ns=FALL_NS, start_ns=0.0):
    """A PWL source for one control, switching after each clock edge."""
    points = [(0.0, states[0][name])]
    for cycle in range(1, len(states)):
        if states[cycle][name] != states[cycle - 1][name]:
            delay_ns, edge_ns = rise_ns if states[cycle][name] else fall_ns
            time = start_ns + cycle * CLOCK_NS + delay_ns
            points += [(time, states[cycle - 1][name]), (time + edge_ns, states[cycle][name])]
    text = " ".join(f"{time:.3f}".rstrip("0").rstrip(".") + f"n {{{level}*{vddd}}}" for time, level in points)
    return f"vcontrol_{name} control_{name} 0 pwl({text})"


def load(name, complement=False):
    """The measured shifter output whose edges a line takes."""
    kind = LINE_LOADS[name.rstrip("0123456789").removesuffix("ref")]
    return kind + "b" * complement


def line(states, name, complement=False, stretch_at=None):
    """A 0 to 1 shape of one level shifter output, with each edge placed by the measured shifter's parameters.

    A parameter such as reset_fall_90 is the time from the clock edge to the falling reset line's crossing
    of 90% of its swing, and is defined by the include that the level shifter's measurement writes. With
    stretch_at, every edge from that cycle on comes later by the deck's parameter stretch.
    """
    output = load(name, complement)
    levels = [1 - state[name] if complement else state[name] for state in states]
    points = [f"0 {levels[0]}"]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            edge, shares = ("rise", EDGE_SHARES) if levels[cycle] else ("fall", EDGE_SHARES[::-1])
            clock = f"{cycle * CLOCK_NS * 1e-9:.6g}" + ("+stretch" if stretch_at is not None and cycle >= stretch_at else "")
            points += [f"{{{clock}+{output}_{edge}_{share}}} {share / 100:g}" for share in shares]
    label = name + "b" * complement
    return f"vline_{label} line_{label} 0 pwl({' '.join(points)})"


def held(lead_in, hold, holder=9):
    """Slot 0 of pixel 0 after a primed lead-in, with both resets held and az low for hold cycles after the clamp.

    The holder pixel, held at VRST by its reset, keeps the signal column until pixel 0 is selected, and hands
    it over make before break, so the column steps from the reset level to the lit pixel at the select.
    """
    states = run([1], frame_cycles=SLOT, pixels=[0], lead_in=lead_in, primed=[0])[:lead_in + RESET_ON]
    for cycle, state in enumerate(states):
        state[f"rst{holder}"] = 1
        state[f"sel{holder}"] = int(cycle <= lead_in)
        if cycle < lead_in:
            state["sel0"] = 0
    for _ in range(hold):
        state = dict(states[-1])
        state.update(rst0=1, rstref=1, az=0, sample=0)
        states.append(state)
    return states


# SHARED COLUMN
PHOTODIODES = 4
TRANSFER_ON, TRANSFER_OFF = 1, 21
REFERENCE_RELEASE = {"full": 80, "binned": 5}    # cycles from a reference photodiode's release to its transfer
SHARED_LEAD = 100


def shared_slots(mode, pixels):
    """Pixel and photodiodes of each slot of a shared-column frame."""
    if mode == "full":
        return [(pixel, [diode]) for pixel in pixels for diode in range(PHOTODIODES)]
    return [(pixel, list(range(PHOTODIODES))) for pixel in pixels]


def shared_run(mode, pixels=(0, 1), lead_in=None, window=80, gain=1, idle=None, reads=0):
    """A lead-in and one read frame of the shared column, driven from sources.

    Every reset is on through the lead-in and every transfer switch for its first cycles, so each
    photodiode starts from VRST. Each photodiode is then reset again through its own transfer switch
    alone, as in its slot, and released window cycles before its transfer, and each reference photodiode
    REFERENCE_RELEASE cycles before its own, as the sequencer releases them. With two transfer switches of
    a pixel open at once, one photodiode's current through the shared reset would move the other's
    released level.

    With idle, an idle of that many cycles and the first reads slots of a second frame follow. Through
    the idle every reset, the reference's reset and every reference transfer switch are high and pixel
    0 is selected, as the sequencer holds them, and each reference photodiode is released
    REFERENCE_RELEASE cycles before its transfer; each signal photodiode integrates from the end of its
    transfer in the first frame.
    """
    pixels = list(pixels)
    lead_in = SHARED_LEAD if lead_in is None else lead_in
    first = shared_slots(mode, pixels)
    slots = first + (first[:reads] if idle is not None else [])
    starts = [lead_in + SLOT * index + (idle if index >= len(first) else 0) for index in range(len(slots))]
    length = starts[-1] + SLOT
    transfers = {}
    reference = {diode: [] for diode in range(PHOTODIODES)}
    for (pixel, diodes), start in zip(slots, starts):
        for diode in diodes:
            transfers.setdefault(PHOTODIODES * pixel + diode, start + TRANSFER_ON)
            reference[diode].append(start + TRANSFER_ON)
    if min(transfers.values()) < window or min(min(times) for times in reference.values()) < REFERENCE_RELEASE[mode]:
        raise ValueError(f"a lead-in of {lead_in} cycles is too short to release every photodiode in time")
    if idle is not None and idle < REFERENCE_RELEASE[mode]:
        raise ValueError(f"an idle of {idle} cycles is too short to release the reference in it")
    states = []
    for cycle in range(length):
        state = {f"tx{line}": 0 for line in range(PHOTODIODES * max(pixels) + PHOTODIODES)}
        state.update({f"txref{diode}": 0 for diode in range(PHOTODIODES)})
        state.update({f"rst{pixel}": 1 for pixel in pixels})
        state.update({f"sel{pixel}": 0 for pixel in pixels})
        state.update(rstref=1, selref=1, az=1, gain=gain, sample=0, pixel=pixels[0], photodiode=0)
        for line, transfer in transfers.items():
            release = transfer - window
            state[f"tx{line}"] = int(cycle < PRIME or release - (RESET_OFF - RESET_ON) <= cycle < release)
        active = []
        index = bisect.bisect_right(starts, cycle) - 1
        if index < 0:
            state[f"sel{pixels[0]}"] = 1
        elif cycle >= starts[index] + SLOT:
            # the idle: pixel 0 selected, make before break from the last slot's pixel
            state[f"sel{pixels[0]}"] = 1
            if cycle == starts[index] + SLOT:
                state[f"sel{slots[index][0]}"] = 1
        else:
            step = cycle - starts[index]
            pixel, diodes = slots[index]
            # the pixel selected before: the last slot's, or pixel 0 after the lead-in and the idle
            follows = index and starts[index] == starts[index - 1] + SLOT
            state[f"sel{pixel}"] = 1
            if step < 1:
                state[f"sel{slots[index - 1][0] if follows else pixels[0]}"] = 1
            state[f"rst{pixel}"] = int(step >= RESET_ON)
            state["rstref"] = int(step >= RESET_ON)
            state["az"] = int(not CLAMP <= step < AUTOZERO_ON)
            state["sample"] = int(step == SAMPLE)
            state.update(pixel=pixel, photodiode=diodes[0])
            if TRANSFER_ON <= step < TRANSFER_OFF:
                active = diodes
                for diode in diodes:
                    state[f"tx{PHOTODIODES * pixel + diode}"] = 1
        for diode, times in reference.items():
            upcoming = [time for time in times if time > cycle]
            held = bool(upcoming) and cycle < upcoming[0] - REFERENCE_RELEASE[mode]
            state[f"txref{diode}"] = int(diode in active or held)
        states.append(state)
    return states


def shared_held(hold):
    """Slot 0 of a full-mode frame, with pixel 0's and the reference's resets, both transfer switches of
    photodiode a and the select held, and az low, for hold cycles after the reset turns on, so that OUT
    steps from the shared signal to the reset level and settles."""
    states = shared_run("full")[:SHARED_LEAD + RESET_ON + 1]
    for _ in range(hold):
        state = dict(states[-1])
        state.update(rst0=1, rstref=1, tx0=1, txref0=1, az=0, sample=0)
        states.append(state)
    return states


def shared_windows(states, pixels=(0, 1), lead_in=SHARED_LEAD):
    """Cycles from each photodiode's last release to its transfer in the read frame, by line number."""
    found = {}
    for line in range(PHOTODIODES * min(pixels), PHOTODIODES * max(pixels) + PHOTODIODES):
        name = f"tx{line}"
        changes = [cycle for cycle in range(1, len(states)) if states[cycle][name] != states[cycle - 1][name]]
        transfers = [cycle for cycle in changes if states[cycle][name] and cycle >= lead_in
                     and (cycle - lead_in) % SLOT == TRANSFER_ON]
        releases = [cycle for cycle in changes if not states[cycle][name] and transfers and cycle < transfers[0]]
        if not transfers or not releases:
            raise ValueError(f"photodiode {line} is not released before its transfer")
        found[line] = transfers[0] - releases[-1]
    return found


SCENARIOS = {
    # flush frame, then one read frame
    "frames": lambda: run([1, 1], frame_cycles=250),
    # ten lead-in slots, then one read frame
    "lead": lambda: lead_run(frame_cycles=250),
    # flush frame, then one read frame, both of 1000 cycles; the record ends with the read frame's last
    # slot, since its idle after the reads bears on no read
    "long": lambda: run([1, 1], frame_cycles=1000)[:LEAD_IN + 1000 + SLOT * 10],
    # pixel 0 alone, read at 10x and then at 1x
    "single": lambda: run([1, 1, 0], frame_cycles=100, pixels=[0], primed=[0]),
    # pixel 0 once at 10x after a short integration
    "slot": lambda: run([1], frame_cycles=SLOT, pixels=[0], lead_in=15, primed=[0]),
    # slot 0 from the idle, resets held 6 us after the step
    "settle": lambda: held(30, 66),
    # every control low, as before the sequencer is enabled
    "quiet": lambda: [dict.fromkeys(CONTROLS + ["sample", "pixel"], 0)],
    # the short shared column, two pixels and the reference, in each mode
    "shared_full": lambda: shared_run("full"),
    "shared_binned": lambda: shared_run("binned"),
    # slot 0 of the full mode, with the resets and the transfer switch held and az low after the reset
    "shared_settle": lambda: shared_held(66),
    # the first slot of each, for the ripple runs
    "shared_full_slot": lambda: shared_run("full")[:SHARED_LEAD + SLOT],
    "shared_binned_slot": lambda: shared_run("binned")[:SHARED_LEAD + SLOT],
    # a full-mode frame, an idle and the four reads of pixel 0 in the next frame, whose idle a deck
    # may stretch to a long frame
    "shared_long": lambda: shared_run("full", idle=LONG_IDLE, reads=PHOTODIODES),
}

# The long frame: an idle of 100 cycles, above the sequencer's shortest full-mode idle of 76, holds the
# reference's release 80 cycles before its transfer, and the deck stretches it after its second cycle,
# once pixel 1 is deselected and before any release, so that the second frame starts a whole frame
# after the first.
LONG_IDLE = 100
LONG_FRAME = 1.0
STRETCHED = {"shared_long": SHARED_LEAD + 2 * PHOTODIODES * SLOT + 2}


def times(states):
    """Select, clamp and sample times of each slot, in seconds."""
    found = []
    for cycle, state in enumerate(states):
        if cycle and state["az"] == 0 and states[cycle - 1]["az"] == 1:
            select = (cycle - CLAMP) * CLOCK_NS * 1e-9
            found.append(dict(select=select, clamp=cycle * CLOCK_NS * 1e-9 + 2e-9,
                              reset=(cycle + 1) * CLOCK_NS * 1e-9 + 2e-9,
                              sample=(cycle - CLAMP + SAMPLE) * CLOCK_NS * 1e-9 + 2e-9, pixel=state["pixel"]))
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("scenario", choices=sorted(SCENARIOS))
    parser.add_argument("--out", required=True)
    parser.add_argument("--lines", action="store_true", help="shifter output shapes in place of the control inputs")
    args = parser.parse_args()
    states = SCENARIOS[args.scenario]()
    slots = times(states)
    lines = [f"* generated by scripts/sequence.py {args.scenario}{' --lines' * args.lines}; do not edit",
             f".param t_end={len(states) * CLOCK_NS * 1e-9:.6g}"]
    at = STRETCHED.get(args.scenario)
    if at is None:
        for name in ("select", "clamp", "reset", "sample"):
            lines += [f".param t_{name}={slots[-1][name]:.6g}"] if slots else []
    if args.scenario.startswith("shared_"):
        if at is not None:
            # The stretch of a long frame, and a marker that rises 50 ns after the clamp and falls at the
            # sample of each read after the stretch, since a time near 1 s written out in a deck's control
            # section keeps six digits only.
            later = [slot for slot in slots if slot["select"] >= at * CLOCK_NS * 1e-9]
            frame = later[0]["select"] - slots[0]["select"]
            lines += [f".param long_stretch={LONG_FRAME - frame:.9g}", ".param stretch=0"]
            points = ["0 0"] + [f"{{{slot[name] + offset:.9g}+stretch+{ramp}}} {level}"
                                for slot in later
                                for name, offset, levels in (("clamp", 50e-9, (0, 1)), ("sample", 0.0, (1, 0)))
                                for ramp, level in zip(("0", "10p"), levels)]
            lines += [f"vmark mark 0 pwl({' '.join(points)})"]
        names = [name for name in states[0] if name not in ("sample", "pixel", "photodiode")]
        lines += [line(states, name, stretch_at=at) for name in names]
        lines += [line(states, name, True, stretch_at=at) for name in COMPLEMENTS]
    elif args.lines:
        lines += [pwl(states, name) if name in DRAWN else line(states, name) for name in CONTROLS]
        lines += [line(states, name, True) for name in COMPLEMENTS if name not in DRAWN]
    else:
        lines += [pwl(states, name) for name in CONTROLS]
    Path(args.out).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    sys.exit(main())
