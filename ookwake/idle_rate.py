# ----------------------------------------------------------------------------
# idle_rate.py  idle CHIP rate of the transistors against the model
# ----------------------------------------------------------------------------
"""Idle CHIP rate at a lowered trip, model against transistors.

The idle_rate bench lowers the trip by shifting the rest level of bbp - thr
and counts rising CHIP edges with injected noise. The model's rate at the
same trip, by Rice's formula on its decision noise, times the counting
window is the expected count, and the transistor count agrees when it lies
in the 95 % Poisson range of that expectation. The bench also writes its
bbp - thr, whose crossings through an ideal hysteresis at the model's trip
points tell the noise apart from the slicer's answer to it.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import model
from .model_bench import BenchError, read_table
from .noisy import NoisyError, count_range, load_channel, read_tables, write_csv, write_lines

TARGET_RATE = 1e3
BENCH = "idle_rate"

# the run's .noise figure against the model's sigma at the same corner
NOISE_TOLERANCE = 0.02

RUN_FIGURES = ("edges", "count_start_ms", "window_ms", "bench_pa", "rest_mv", "noise_rms_mv", "tran_rms_mv")
DECISION_FILE = "decision.txt"


# an input is missing, garbled or out of range
RateError = NoisyError


# ----------------------------------------------------------------------------
# inputs
# ----------------------------------------------------------------------------

def load_range(path, range_name):
    return load_channel(path, range_name).ranges[range_name]


def run_log(path):
    """The deck's log, given itself or the --out folder of its signoff run."""
    path = Path(path)
    if path.is_file():
        return path
    found = sorted(path.glob(f"spec/{BENCH}/*/run.log"))
    if len(found) != 1:
        raise RateError(f"{path}: expected one {BENCH} run log under spec/{BENCH}/, found {len(found)}")
    return found[0]


def run_figures(path):
    """Figures printed by the deck as 'name = number', each exactly once."""
    path = run_log(path)
    text = path.read_text(errors="replace")
    figures = {}
    for name in RUN_FIGURES:
        found = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if len(found) != 1:
            raise RateError(f"{path}: expected one line '{name} = number', found {len(found)}")
        try:
            figures[name] = float(found[0])
        except ValueError as error:
            raise RateError(f"{path}: {name} printed as {found[0]!r}") from error
        if not math.isfinite(figures[name]):
            raise RateError(f"{path}: {name} is {found[0]}")
    if figures["edges"] < 0 or figures["edges"] != int(figures["edges"]):
        raise RateError(f"{path}: {figures['edges']:g} is not a count of edges")
    if figures["window_ms"] <= 0:
        raise RateError(f"{path}: the counting window is {figures['window_ms']:g} ms")
    figures["decision"] = decision_window(path.parent / DECISION_FILE, figures["count_start_ms"] * 1e-3,
                                          (figures["count_start_ms"] + figures["window_ms"]) * 1e-3)
    return figures


def decision_window(path, start, stop):
    """bbp - thr over the counting window, from the deck's wrdata file."""
    try:
        table = read_table(Path(path), 0)
    except BenchError as error:
        raise RateError(f"{path}: {error}") from error
    if table.shape[1] != 2 or np.any(np.diff(table[:, 0]) <= 0):
        raise RateError(f"{path}: not a time and decision column in increasing time")
    inside = (table[:, 0] > start) & (table[:, 0] <= stop)
    if table[0, 0] > start or table[-1, 0] < stop or inside.sum() < 2:
        raise RateError(f"{path}: does not cover the counting window")
    return table[inside, 0], table[inside, 1]


# ----------------------------------------------------------------------------
# decision waveform
# ----------------------------------------------------------------------------

def rms_bandwidth(time, decision):
    """f_n of a sampled waveform, the rms of its slope over 2 pi times its own rms.

    The waveform is taken as straight between its points, which may be
    unevenly spaced as the simulator's steps are.
    """
    time, decision = np.asarray(time, dtype=float), np.asarray(decision, dtype=float)
    steps = np.diff(time)
    middle = 0.5 * (decision[1:] + decision[:-1])
    span = time[-1] - time[0]
    mean = np.sum(middle * steps) / span
    spread = np.sqrt(np.sum((middle - mean) ** 2 * steps) / span)
    slope = np.sqrt(np.sum(np.diff(decision) ** 2 / steps) / span)
    if not spread > 1e-9 * np.max(np.abs(decision)):
        raise RateError("the decision waveform does not move")
    return float(slope / (2 * np.pi * spread))


def hysteresis_rises(decision, trip_up, trip_down):
    """Rising edges of an ideal comparator with hysteresis, as CHIP is counted."""
    state = model._hysteresis(np.asarray(decision, dtype=float)[None, :], trip_up, trip_down)[0]
    return int(np.sum(np.diff(state) > 0))


# ----------------------------------------------------------------------------
# model at a lowered trip
# ----------------------------------------------------------------------------

def shift_for(this, rate=TARGET_RATE):
    """Shift of the rest level that brings the model's rate to `rate`."""
    sigma, bandwidth = this.decision_noise()
    try:
        return this.idle_trip - model.rice_trip(rate, sigma, bandwidth)
    except ValueError as error:
        raise RateError(str(error)) from error


def compare(this, figures):
    """The model's expected count at the run's trip against its edge count.

    The trip is measured from the rest mean of bbp - thr that the run
    reached, so the lowered trip is trip_up less that mean. The crossings
    of the run's own bbp - thr are held to the same expectation. The second
    expectation also passes the noise through the slicer's pole.
    """
    sigma, bandwidth = this.decision_noise()
    noise = figures["noise_rms_mv"] * 1e-3
    if abs(noise / sigma - 1) > NOISE_TOLERANCE:
        raise RateError(f"the run's .noise figure of {noise * 1e3:.4g} mV is not the model's "
                        f"{sigma * 1e3:.4g} mV, so the model and the run are of different circuits")
    window = figures["window_ms"] * 1e-3
    rest = figures["rest_mv"] * 1e-3
    lowered = this.trip_up - rest
    edges = int(figures["edges"])

    rate = this.idle_rate(lowered)
    expected = rate * window
    low, high = count_range(expected)
    time, decision = figures["decision"]
    crossings = hysteresis_rises(decision, this.trip_up, this.trip_down)
    expected_slicer = this.idle_rate(lowered, slicer=True) * window
    low_slicer, high_slicer = count_range(expected_slicer)
    return {
        "bench_pa": f"{figures['bench_pa']:.4g}",
        "shift_mv": f"{(this.idle_trip - lowered) * 1e3:.4g}",
        "trip_mv": f"{lowered * 1e3:.4g}",
        "trip_sigma": f"{lowered / sigma:.4g}",
        "noise_mv": f"{sigma * 1e3:.4g}",
        "tran_rms_mv": f"{figures['tran_rms_mv']:.4g}",
        "noise_bw_khz": f"{bandwidth * 1e-3:.4g}",
        "tran_bw_khz": f"{rms_bandwidth(time, decision) * 1e-3:.4g}",
        "window_ms": f"{figures['window_ms']:.4g}",
        "model_rate_hz": f"{rate:.4g}",
        "expected": f"{expected:.3f}",
        "low": low,
        "high": high,
        "edges": edges,
        "verdict": "inside" if low <= edges <= high else "outside",
        "crossings": crossings,
        "verdict_crossings": "inside" if low <= crossings <= high else "outside",
        "expected_slicer": f"{expected_slicer:.3f}",
        "low_slicer": low_slicer,
        "high_slicer": high_slicer,
        "verdict_slicer": "inside" if low_slicer <= edges <= high_slicer else "outside",
        "designed_trip_mv": f"{this.idle_trip * 1e3:.4g}",
        "designed_sigma": f"{this.idle_trip / sigma:.4g}",
        "designed_rate_hz": f"{this.idle_rate():.4g}",
    }


# ----------------------------------------------------------------------------
# command
# ----------------------------------------------------------------------------

FIELDS = ("corner", "range", "bench_pa", "shift_mv", "trip_mv", "trip_sigma", "noise_mv", "tran_rms_mv",
          "noise_bw_khz", "tran_bw_khz", "window_ms", "model_rate_hz", "expected", "low", "high", "edges", "verdict",
          "crossings", "verdict_crossings",
          "expected_slicer", "low_slicer", "high_slicer", "verdict_slicer",
          "designed_trip_mv", "designed_sigma", "designed_rate_hz")


def print_rows(rows):
    print(f"{'corner':<8} {'range':<5} {'bench pA':>9} {'shift mV':>8} {'trip mV':>8} {'sigma':>6} "
          f"{'expected':>9} {'95 % range':>10} {'edges':>6} {'verdict':>8} {'crossings':>14} {'slicer pole':>12} "
          f"{'designed Hz':>12}")
    for row in rows:
        span = f"{row['low']}..{row['high']}"
        slicer = f"{float(row['expected_slicer']):.1f} {row['verdict_slicer']}"
        crossings = f"{row['crossings']} {row['verdict_crossings']}"
        print(f"{row['corner']:<8} {row['range']:<5} {row['bench_pa']:>9} {row['shift_mv']:>8} {row['trip_mv']:>8} "
              f"{row['trip_sigma']:>6} {row['expected']:>9} {span:>10} {row['edges']:>6} {row['verdict']:>8} "
              f"{crossings:>14} {slicer:>12} {row['designed_rate_hz']:>12}")


def run_choose(args):
    this = load_range(args.channel, args.range)
    shift = shift_for(this, args.rate)
    lines = [f"shift = {shift:.4g}",
             f"trip_mv = {(this.idle_trip - shift) * 1e3:.4g}",
             f"designed_trip_mv = {this.idle_trip * 1e3:.4g}",
             f"designed_rate_hz = {this.idle_rate():.4g}"]
    write_lines(args.out, lines)
    return 0


def run_compare(args):
    this = load_range(args.channel, args.range)
    row = {"corner": args.corner, "range": args.range, **compare(this, run_figures(args.run))}
    if args.out:
        write_csv(args.out, [row], FIELDS)
    print_rows([row])
    return 0


def run_summary(args):
    rows = read_tables(args.tables, FIELDS, "an idle rate table")
    write_csv(args.out, rows, FIELDS)
    print_rows(rows)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)

    this = commands.add_parser("choose", help="rest shift for a model rate of about 10^3 edges a second")
    this.add_argument("channel", help="channel.json of the model bench at the corner")
    this.add_argument("--range", required=True, choices=model.RANGES)
    this.add_argument("--rate", type=float, default=TARGET_RATE, help="model rate at the lowered trip, per second")
    this.add_argument("--out", help="file for the shift line")
    this.set_defaults(action=run_choose)

    this = commands.add_parser("compare", help="model against one idle_rate run")
    this.add_argument("channel", help="channel.json of the model bench at the corner")
    this.add_argument("--range", required=True, choices=model.RANGES)
    this.add_argument("--run", required=True, help="run.log of the deck, or the --out folder of its run")
    this.add_argument("--corner", default="", help="label of the row")
    this.add_argument("--out", help="CSV table to write")
    this.set_defaults(action=run_compare)

    this = commands.add_parser("summary", help="gather comparison tables into one")
    this.add_argument("tables", nargs="+")
    this.add_argument("--out", required=True)
    this.set_defaults(action=run_summary)

    args = parser.parse_args(argv)
    try:
        return args.action(args)
    except RateError as error:
        print(f"idle_rate: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
