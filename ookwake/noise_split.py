# ----------------------------------------------------------------------------
# noise_split.py  decision noise grouped by block
# ----------------------------------------------------------------------------
"""Share of each block in the integrated noise at the decision input.

Reads the noise2 plots that bench/noise_split.sp writes, one a range, and
prints the rms total and each group's share of the noise power.
"""

import argparse
import re
import sys
from pathlib import Path

RANGES = {"fast": 1, "sens": 0}

# device paths, first match wins; an extracted cell keeps only its block
GROUPS = (
    ("bias",     r"^xdut\.xbias\."),
    ("bb_tail",  r"^xdut\.xbb\.(xmd|xmt\d+|xrs)$"),
    ("bb_pair",  r"^xdut\.xbb\.(xmp|xmn)\d+$"),
    ("bb_load",  r"^xdut\.xbb\.xrl"),
    ("bb_amp",   r"^xdut\.xbb\."),
    ("sq_det",   r"^xdut\.xdet\."),
    ("avg_ota",  r"^xdut\.xavg"),
    ("slicer",   r"^xdut\.xslc\."),
    ("ctrl",     r"^xdut\.xctrl\."),
    ("source",   r"^rs[pn]$"),
    ("reference", r"^rnref$"),
)


class SplitError(Exception):
    """A noise plot is missing, unreadable or incomplete."""


def read_raw(path):
    """Names and values of a one-point ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise SplitError(f"{path}: not written")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables:")))
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise SplitError(f"{path}: not an ASCII raw file") from error
    names = [line.split()[1] for line in lines[start:start + count]]
    words = " ".join(lines[values_at:]).split()
    if len(words) != count + 1:
        raise SplitError(f"{path}: {len(words) - 1} values for {count} variables")
    try:
        values = [float(word) for word in words[1:]]
    except ValueError as error:
        raise SplitError(f"{path}: unreadable value ({error})") from error
    return dict(zip(names, values))


def device_of(name):
    """Device path of an element total, or None for a generator's part.

    ngspice names a MOSFET's total onoise_total.m.PATH.mMODEL, a resistor
    inside a subcircuit onoise_total_r.PATH.ELEMENT and a top-level resistor
    onoise_total_NAME; the parts add _thermal, _1overf or .GENERATOR.
    """
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    if name.startswith("onoise_total.m."):
        path, _, last = name[len("onoise_total.m."):].rpartition(".")
        return path if last.startswith("msky130") else None
    if name.endswith(("_thermal", "_1overf")):
        return None
    if name.startswith("onoise_total_r."):
        return name[len("onoise_total_r."):].rpartition(".")[0]
    if name.startswith("onoise_total_") and "." not in name:
        return name[len("onoise_total_"):]
    return None


def tail_devices(netlist, instance="xdut.xbb"):
    """Device paths of the bb_amp tail: the transistors on NTAIL and the
    resistors in series with them, found by connection, so that an
    extracted bb_amp, whose devices lose their schematic names, splits too.
    """
    cell, inside = [], False
    for raw in Path(netlist).read_text(errors="replace").splitlines():
        words = raw.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1].lower() == "bb_amp":
            inside = True
            ports = [word.upper() for word in words[2:]]
            continue
        if inside and words and words[0].lower().startswith(".ends"):
            break
        if inside and words and words[0][0].lower() == "x":
            model = next((word for word in words if word.lower().startswith("sky130_")), "")
            nets = words[1:words.index(model)] if model else []
            cell.append((words[0].lower(), [net.upper() for net in nets], model.lower()))
    if not cell:
        raise SplitError(f"{netlist}: no bb_amp subcircuit")
    if "NTAIL" not in ports:
        raise SplitError(f"{netlist}: bb_amp has no NTAIL port")

    tail = {name for name, nets, model in cell if "fet" in model and nets[1] == "NTAIL"}
    if not tail:
        raise SplitError(f"{netlist}: no bb_amp transistor on NTAIL")
    reached = {net for name, nets, model in cell if name in tail for net in (nets[0], nets[2])}
    stops = {"VSS", "VDD", "BBP", "BBN", "DP", "DN"}
    grown = True
    while grown:
        grown = False
        for name, nets, model in cell:
            if "res" in model and name not in tail and reached & set(nets[:2]):
                tail.add(name)
                reached |= set(nets[:2]) - stops
                grown = True
    return {f"{instance}.{name}" for name in tail}


def group_of(path, tail=frozenset()):
    if path in tail:
        return "bb_tail"
    for group, pattern in GROUPS:
        if re.search(pattern, path):
            return group
    return "other"


def split(values, tail=frozenset()):
    """Total rms and the noise power of each group, from onoise_total* values."""
    values = {(name[2:-1] if name.startswith("v(") else name).lower(): value for name, value in values.items()}
    if "onoise_total" not in values:
        raise SplitError("no onoise_total in the noise plot")
    total = values["onoise_total"]
    if not total > 0:
        raise SplitError(f"onoise_total is {total}")
    power = {}
    for name, value in values.items():
        device = device_of(name)
        if device is None:
            continue
        if value < 0 or value != value:
            raise SplitError(f"{name} is {value}")
        group = group_of(device, tail)
        power[group] = power.get(group, 0.0) + value**2
    summed = sum(power.values())
    if summed <= 0:
        raise SplitError("no generator in the noise plot")
    return total, power, summed


def main(argv=None):
    parser = argparse.ArgumentParser(description="decision noise by block")
    parser.add_argument("folder", type=Path, help="run folder with noise_split_1.txt, noise_split_0.txt and cells.spice")
    args = parser.parse_args(argv)
    try:
        netlist = args.folder / "cells.spice"
        if not netlist.is_file():
            raise SplitError(f"{netlist}: not written")
        tail = tail_devices(netlist)
        for tag, flag in RANGES.items():
            total, power, summed = split(read_raw(args.folder / f"noise_split_{flag}.txt"), tail)
            print(f"noise_{tag}_uv = {total * 1e6:.6g}")
            print(f"generators_{tag}_uv = {summed ** 0.5 * 1e6:.6g}")
            for group in sorted(power, key=power.get, reverse=True):
                print(f"share_{tag}_{group}_pct = {100 * power[group] / summed:.4g}")
            shared = power.get("bias", 0.0) + power.get("bb_tail", 0.0)
            print(f"share_{tag}_bias_tail_pct = {100 * shared / summed:.4g}")
    except SplitError as error:
        print(f"noise_split: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
