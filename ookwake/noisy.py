# ----------------------------------------------------------------------------
# noisy.py  noisy transistor packets against the channel model
# ----------------------------------------------------------------------------
"""Bit errors of the noisy packet benches against the model's prediction.

The model runs the same packet length at the same IF amplitude, with its
noise from the channel.json of the corner. Its error rate times the bits
the transistors decoded is the expected count, and the transistor count
agrees when it lies in the 95 % Poisson range of that expectation.
"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy import stats

from . import model

CONFIDENCE = 0.95
DATA_BITS = {"fast": 200, "sens": 50}
SEED = 1

# model bits run for each transistor bit, so the model's own count error
# is about a tenth of the Poisson spread of the transistor count
MODEL_BITS_PER_BIT = 100

# amplitude chooser
TARGETS = {"8pct": 0.08, "3pct": 0.03}
RATE_WINDOW = (0.02, 0.10)
CHOOSER_BITS = 20000
SEARCH_MV = (0.5, 50.0)


class NoisyError(Exception):
    """An input is missing, garbled or out of range."""


# ----------------------------------------------------------------------------
# Poisson intervals
# ----------------------------------------------------------------------------

def poisson_interval(count, confidence=CONFIDENCE):
    """Exact two-sided interval of a Poisson mean for an observed count.

    The bounds are chi-square quantiles, which also serve a count that is
    not a whole number.
    """
    if not (np.isfinite(count) and count >= 0):
        raise ValueError(f"a Poisson count must be 0 or more, not {count}")
    tail = (1 - confidence) / 2
    low = 0.0 if count == 0 else stats.chi2.ppf(tail, 2 * count) / 2
    high = stats.chi2.ppf(1 - tail, 2 * count + 2) / 2
    return float(low), float(high)


def count_range(expected, confidence=CONFIDENCE):
    """Counts consistent with an expected count, as (lowest, highest).

    A count n is inside when neither tail of Poisson(expected) beyond n is
    under half of 1 - confidence. This is the same as the exact interval of
    n holding the expected count.
    """
    if not (np.isfinite(expected) and expected >= 0):
        raise ValueError(f"an expected count must be 0 or more, not {expected}")
    if expected == 0:
        return 0, 0
    tail = (1 - confidence) / 2
    return int(stats.poisson.ppf(tail, expected)), int(stats.poisson.ppf(1 - tail, expected))


# ----------------------------------------------------------------------------
# model runs
# ----------------------------------------------------------------------------

def load_channel(path, range_name):
    try:
        channel = model.Channel.load(path)
    except OSError as error:
        raise NoisyError(f"{path}: cannot be read ({error.strerror or error})") from error
    except ValueError as error:
        raise NoisyError(f"{path}: not a channel parameter file ({error})") from error
    if range_name not in channel.ranges:
        raise NoisyError(f"{path}: no {range_name} range among {', '.join(sorted(channel.ranges)) or 'none'}")
    return channel


def model_record(channel, range_name, amplitude, bits, seed=SEED):
    """Model packets of the bench's length, at least MODEL_BITS_PER_BIT times `bits`."""
    data_bits = DATA_BITS[range_name]
    packets = max(1, math.ceil(MODEL_BITS_PER_BIT * bits / data_bits))
    return model.PacketRun(channel, range_name, data_bits=data_bits, seed=seed).run(amplitude, packets)


def compare(channel, range_name, amplitude, bits, errors, seed=SEED):
    """The model's expected count over `bits` against the transistor count."""
    if not (np.isfinite(amplitude) and amplitude > 0):
        raise NoisyError(f"the amplitude must be above 0 V, not {amplitude}")
    if bits <= 0 or not 0 <= errors <= bits:
        raise NoisyError(f"{errors} errors in {bits} bits is not a bit count")
    record = model_record(channel, range_name, amplitude, bits, seed)
    expected = record.rate * bits
    low, high = count_range(expected)
    spread = expected / math.sqrt(record.errors) if record.errors else 0.0
    return {
        "range": range_name,
        "amplitude_mv": f"{amplitude * 1e3:.4g}",
        "bits": bits,
        "errors": errors,
        "model_bits": record.bits,
        "model_errors": record.errors,
        "model_ber": f"{record.rate:.4g}",
        "expected": f"{expected:.3f}",
        "expected_sigma": f"{spread:.3f}",
        "low": low,
        "high": high,
        "verdict": "inside" if low <= errors <= high else "outside",
    }


def choose(channel, range_name, target, seed=SEED, steps=40):
    """(amplitude, rate) at which the model's error rate is close to `target`.

    The search bisects log amplitude with the noise seed fixed, so the
    error rate falls with amplitude from one probe to the next.
    """
    data_bits = DATA_BITS[range_name]
    run = model.PacketRun(channel, range_name, data_bits=data_bits, seed=seed)
    packets = math.ceil(CHOOSER_BITS / data_bits)

    def rate(amplitude):
        return run.run(amplitude, packets).rate

    low, high = (value * 1e-3 for value in SEARCH_MV)
    if not rate(low) > target > rate(high):
        raise NoisyError(f"{range_name} range: the model's error rate does not cross {target:.0%} "
                         f"from {SEARCH_MV[0]:g} to {SEARCH_MV[1]:g} mV")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        found = rate(middle)
        if abs(found - target) <= 0.05 * target or high / low < 1.0005:
            break
        if found > target:
            low = middle
        else:
            high = middle

    # the bench takes the amplitude to three figures
    amplitude = float(f"{middle:.3g}")
    found = rate(amplitude)
    if not RATE_WINDOW[0] <= found <= RATE_WINDOW[1]:
        raise NoisyError(f"{range_name} range: {amplitude * 1e3:g} mV gives {found:.2%}, "
                         f"outside {RATE_WINDOW[0]:.0%} to {RATE_WINDOW[1]:.0%}")
    return amplitude, found


# ----------------------------------------------------------------------------
# decoder output
# ----------------------------------------------------------------------------

def decoded_errors(path):
    """bit_errors printed by the chip decoder into a post log."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise NoisyError(f"{path}: cannot be read ({error.strerror or error})") from error
    found = re.findall(r"(?m)^bit_errors = (\S+)\s*$", text)
    if len(found) != 1 or not found[0].isdigit():
        raise NoisyError(f"{path}: expected one line 'bit_errors = N', found {len(found)}")
    return int(found[0])


def sent_bits(path):
    path = Path(path)
    try:
        bits = path.read_text().strip()
    except OSError as error:
        raise NoisyError(f"{path}: cannot be read ({error.strerror or error})") from error
    if not bits or set(bits) - {"0", "1"}:
        raise NoisyError(f"{path}: not a string of 0 and 1")
    return len(bits)


# ----------------------------------------------------------------------------
# command
# ----------------------------------------------------------------------------

FIELDS = ("corner", "range", "amplitude_mv", "bits", "errors", "model_bits", "model_errors", "model_ber",
          "expected", "expected_sigma", "low", "high", "verdict")


def read_tables(paths, fields, kind):
    """Rows of several CSV tables, each of which must hold every field."""
    rows = []
    for path in paths:
        try:
            with open(path, newline="") as handle:
                found = list(csv.DictReader(handle))
        except OSError as error:
            raise NoisyError(f"{path}: cannot be read ({error.strerror or error})") from error
        if not found or set(fields) - set(found[0]):
            raise NoisyError(f"{path}: not {kind}")
        rows += found
    return rows


def write_lines(path, lines):
    if path:
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def write_csv(path, rows, fields):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        writer.writerows(rows)


def print_rows(rows):
    print(f"{'corner':<8} {'range':<5} {'IF (mV)':>8} {'bits':>6} {'errors':>6} {'model BER':>10} "
          f"{'expected':>9} {'95 % range':>11} {'verdict':>8}")
    for row in rows:
        span = f"{row['low']}..{row['high']}"
        print(f"{row['corner']:<8} {row['range']:<5} {row['amplitude_mv']:>8} {row['bits']:>6} {row['errors']:>6} "
              f"{row['model_ber']:>10} {row['expected']:>9} {span:>11} {row['verdict']:>8}")


def run_compare(args):
    if args.decoded:
        if args.errors is not None or args.bits is not None:
            raise NoisyError("give either --decoded with --sent, or --errors with --bits")
        if not args.sent:
            raise NoisyError("--decoded needs --sent, the .bits file of the packet")
        errors = sum(decoded_errors(path) for path in args.decoded)
        bits = sent_bits(args.sent) * len(args.decoded)
    elif args.errors is None or args.bits is None:
        raise NoisyError("give --errors and --bits, or --decoded with --sent")
    else:
        errors, bits = args.errors, args.bits
    channel = load_channel(args.channel, args.range)
    row = {"corner": args.corner, **compare(channel, args.range, args.amplitude, bits, errors)}
    if args.out:
        write_csv(args.out, [row], FIELDS)
    print_rows([row])
    return 0


def run_choose(args):
    channel = load_channel(args.channel, args.range)
    lines = []
    for name, target in TARGETS.items():
        amplitude, rate = choose(channel, args.range, target)
        lines += [f"amp_{name} = {amplitude:.3g}", f"ber_{name} = {rate:.4g}"]
    write_lines(args.out, lines)
    return 0


def run_summary(args):
    rows = read_tables(args.tables, FIELDS, "a comparison table")
    write_csv(args.out, rows, FIELDS)
    print_rows(rows)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)

    this = commands.add_parser("compare", help="model against one noisy transistor record")
    this.add_argument("channel", help="channel.json of the model bench at the corner")
    this.add_argument("--range", required=True, choices=model.RANGES)
    this.add_argument("--amplitude", required=True, type=float, help="IF amplitude in V")
    this.add_argument("--errors", type=int, help="bit errors of the transistor runs")
    this.add_argument("--bits", type=int, help="data bits of the transistor runs")
    this.add_argument("--decoded", nargs="+", help="post logs of the chip decoder, one a run")
    this.add_argument("--sent", help="the .bits file of the packet, with --decoded")
    this.add_argument("--corner", default="", help="label of the row")
    this.add_argument("--out", help="CSV table to write")
    this.set_defaults(action=run_compare)

    this = commands.add_parser("choose", help="amplitudes of about 8 % and 3 % model error rate")
    this.add_argument("channel", help="channel.json of the model bench at the corner")
    this.add_argument("--range", required=True, choices=model.RANGES)
    this.add_argument("--out", help="file for the amp_ and ber_ lines")
    this.set_defaults(action=run_choose)

    this = commands.add_parser("summary", help="gather comparison tables into one")
    this.add_argument("tables", nargs="+")
    this.add_argument("--out", required=True)
    this.set_defaults(action=run_summary)

    args = parser.parse_args(argv)
    try:
        return args.action(args)
    except NoisyError as error:
        print(f"noisy: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
