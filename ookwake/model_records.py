# ----------------------------------------------------------------------------
# model_records.py  long bit-error records of the channel model
# ----------------------------------------------------------------------------
"""Bit-error rate against IF amplitude in both ranges, and a long record.

The parameters are the channel.json that the model bench wrote at one
corner. Noise is drawn from a fixed seed.
"""

import argparse
import csv
import sys
from pathlib import Path

from . import model

AMPLITUDES_MV = (3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 14, 16, 20)
DATA_BITS = 200


def rates(channel, range_name, packets, seed):
    run = model.PacketRun(channel, range_name, data_bits=DATA_BITS, seed=seed)
    return [run.run(amplitude * 1e-3, packets) for amplitude in AMPLITUDES_MV]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("channel", help="channel.json from the model bench")
    parser.add_argument("--out", required=True, help="CSV table to write")
    parser.add_argument("--packets", type=int, default=500, help="packets of 200 data bits a point")
    parser.add_argument("--long-packets", type=int, default=5000, help="sensitive packets at 20 mV")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)

    try:
        channel = model.Channel.load(args.channel)
    except (OSError, ValueError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 2

    # error rate against amplitude
    rows = []
    for range_name in model.RANGES:
        for record in rates(channel, range_name, args.packets, args.seed):
            rows.append({
                "range": range_name,
                "amplitude_mv": f"{record.amplitude * 1e3:g}",
                "step_bbp_mv": f"{channel.step_bbp(record.amplitude, range_name) * 1e3:.2f}",
                "bits": record.bits,
                "errors": record.errors,
                "lost_packets": record.lost_packets,
                "ber": f"{record.rate:.3g}",
            })

    # sensitive packets at 20 mV over a long record
    long_run = model.PacketRun(channel, "sens", data_bits=DATA_BITS, seed=args.seed + 1).run(0.02, args.long_packets)
    rows.append({
        "range": "sens_long",
        "amplitude_mv": "20",
        "step_bbp_mv": f"{channel.step_bbp(0.02, 'sens') * 1e3:.2f}",
        "bits": long_run.bits,
        "errors": long_run.errors,
        "lost_packets": long_run.lost_packets,
        "ber": f"{long_run.rate:.3g}",
    })

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    # table and sensitivity
    print(f"{'range':<10} {'IF (mV)':>8} {'bbp step (mV)':>14} {'bits':>9} {'errors':>7} {'BER':>9}")
    for row in rows:
        print(f"{row['range']:<10} {row['amplitude_mv']:>8} {row['step_bbp_mv']:>14} {row['bits']:>9} "
              f"{row['errors']:>7} {row['ber']:>9}")
    for range_name in model.RANGES:
        points = [(float(row["amplitude_mv"]), row["errors"] / row["bits"]) for row in rows if row["range"] == range_name]
        bits = min(row["bits"] for row in rows if row["range"] == range_name)
        try:
            print(f"sens_{range_name}_mv = {model.sensitivity(points, bits):.3f}")
        except ValueError as error:
            print(f"model_records: {range_name}: {error}", file=sys.stderr)
            return 1
    print(f"sens_long_errors = {long_run.errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
