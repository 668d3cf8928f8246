# ----------------------------------------------------------------------------
# decode.py  Manchester chip decoder for packet benches
# ----------------------------------------------------------------------------
"""Decode the chip stream at CHIP and count bit errors after the preamble.

Bit 1 is sent as a mark chip then a space chip, bit 0 as space then mark.
The preamble is six alternating bits starting with 1, so its first chip is
a mark. Chip timing is recovered from the preamble edges; each chip is then
read over the middle half of its slot. Short pulses that the chip reading
lets through are counted as glitches, from the first preamble chip to the
end of the last data bit. The end of the first preamble mark is also given
against its ideal edge, because a strong mark that ends late shows there
before it shows as a bit error. CHIP edges before the preamble, in the
warm-up, are counted apart.
"""

import argparse
import sys

import numpy as np

from . import waveform

PREAMBLE = "101010"


def chips_of(bits):
    return "".join("10" if bit == "1" else "01" for bit in bits)


def edges_of(time, level):
    """Times of the first sample past each crossing of half the supply."""
    high = level > 0.5
    crossing = np.nonzero(high[1:] != high[:-1])[0]
    return time[crossing + 1]


def falling_edges_of(time, level):
    high = level > 0.5
    crossing = np.nonzero(high[:-1] & ~high[1:])[0]
    return time[crossing + 1]


def first_mark_end(time, level, start, chip, delay):
    """First falling edge after the preamble start, against its ideal time, in chips.

    The ideal edge is one chip after the start, delayed by the recovered
    latency. None when CHIP never falls after the start.
    """
    falling = falling_edges_of(time, level)
    falling = falling[falling > start]
    if not len(falling):
        return None
    return float((falling[0] - start - chip - delay) / chip)


def latency(time, level, start, chip):
    """Delay of the channel, from the preamble edges after its first mark.

    The preamble changes level only at odd chip boundaries, so each edge is
    folded onto a grid of two chips and the median is taken.
    """
    edges = edges_of(time, level)
    window = (edges > start + 2.5 * chip) & (edges < start + len(PREAMBLE) * 2 * chip)
    if not np.any(window):
        return None
    folded = np.mod(edges[window] - start, 2 * chip) - chip
    return float(np.median(folded))


def glitches(time, level, start, chip, count):
    """Short pulses between the start of the first chip and the end of the last.

    Each chip boundary, shifted by the recovered latency, has a window of a
    quarter chip on either side. The edge nearest the boundary inside that
    window is the chip transition, and every other edge is stray, so a short
    pulse at a boundary leaves one stray edge. Two stray edges less than half
    a chip apart form one pulse. Each pulse, and each stray edge left alone,
    counts as one glitch, so a short pulse inside a chip counts once.
    """
    window = chip / 4
    edges = edges_of(time, level)
    edges = edges[(edges >= start - window) & (edges <= start + count * chip + window)]
    boundary = np.rint((edges - start) / chip)
    distance = np.abs(edges - start - boundary * chip)
    transitions = {}
    for index in np.nonzero(distance <= window)[0]:
        nearest = transitions.get(boundary[index])
        if nearest is None or distance[index] < distance[nearest]:
            transitions[boundary[index]] = index
    stray = np.delete(edges, list(transitions.values()))
    pulses = 0
    index = 0
    while index < len(stray):
        paired = index + 1 < len(stray) and stray[index + 1] - stray[index] < chip / 2
        index += 2 if paired else 1
        pulses += 1
    return pulses


def chip_values(time, level, start, chip, count):
    """Each chip's share of time above the threshold, or nan past the record."""
    shares = []
    for index in range(count):
        centre = start + (index + 0.5) * chip
        if centre + chip / 4 > time[-1]:
            shares.append(np.nan)
            continue
        grid = np.linspace(centre - chip / 4, centre + chip / 4, 65)
        shares.append(float(np.mean(np.interp(grid, time, level) > 0.5)))
    return shares


def decode(time, volts, vdd, start, chip, bits):
    """(bit_errors, report) for the sent data bits."""
    level = np.asarray(volts) / vdd
    report = {"preamble_ok": 0, "latency_us": float("nan")}
    if time[0] > start or time[-1] < start + chip:
        raise waveform.WaveformError("the record does not cover the start of the preamble")
    report["warmup_edges"] = int(np.count_nonzero(edges_of(time, level) < start - chip / 4))
    delay = latency(time, level, start, chip)
    if delay is None:
        return len(bits), report
    report["latency_us"] = delay * 1e6
    chips = 2 * (len(PREAMBLE) + len(bits))
    report["glitches"] = glitches(time, level, start + delay, chip, chips)
    report["first_mark_chips"] = first_mark_end(time, level, start, chip, delay)
    shares = chip_values(time, level, start + delay, chip, chips)
    if not shares[0] > 0.5:
        return len(bits), report
    report["preamble_ok"] = 1
    data = shares[2 * len(PREAMBLE):]
    errors = 0
    for index, bit in enumerate(bits):
        first, second = data[2 * index], data[2 * index + 1]
        if np.isnan(first) or np.isnan(second) or abs(first - 0.5) < 0.25 or abs(second - 0.5) < 0.25:
            errors += 1
            continue
        pair = f"{int(first > 0.5)}{int(second > 0.5)}"
        errors += pair != chips_of(bit)
    return errors, report


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("file", help="wrdata file of time and v(chip)")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--start-us", type=float, required=True, help="start of the preamble")
    parser.add_argument("--chip-us", type=float, required=True)
    parser.add_argument("--bits", required=True, help="the data bits sent after the preamble")
    args = parser.parse_args(argv)
    if not set(args.bits) <= {"0", "1"} or not args.bits:
        parser.error("--bits takes a string of 0 and 1")
    for option, value in (("--chip-us", args.chip_us), ("--vdd", args.vdd)):
        if not (np.isfinite(value) and value > 0):
            print(f"Error: {option} must be a number greater than 0, not {value:g}", file=sys.stderr)
            return 2
    if not np.isfinite(args.start_us):
        print(f"Error: --start-us must be a finite number, not {args.start_us:g}", file=sys.stderr)
        return 2
    try:
        time, signals = waveform.read(args.file)
        errors, report = decode(time, signals[:, 0], args.vdd, args.start_us * 1e-6, args.chip_us * 1e-6, args.bits)
    except (waveform.WaveformError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 2
    print(f"bit_errors = {errors}")
    print(f"preamble_ok = {report['preamble_ok']}")
    print(f"warmup_edges = {report['warmup_edges']}")
    if np.isfinite(report["latency_us"]):
        print(f"latency_us = {report['latency_us']:.4g}")
    if "glitches" in report:
        print(f"glitches = {report['glitches']}")
    if report.get("first_mark_chips") is not None:
        print(f"first_mark_chips = {report['first_mark_chips']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
