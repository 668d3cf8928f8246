#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ctrl_model.py  reference model and test vectors of ook_ctrl
# ----------------------------------------------------------------------------

import argparse
import itertools
import sys
from pathlib import Path

# ---------------------------------------------------------------- reference model
# Written row by row from the port and block tables of the architecture (sections 2 and 3).
TRUTH = {
    # (en, range, sout): (chip, on, onb, fast, fastb)
    (0, 0, 0): (0, 0, 1, 0, 1),
    (0, 0, 1): (0, 0, 1, 0, 1),
    (0, 1, 0): (0, 0, 1, 0, 1),
    (0, 1, 1): (0, 0, 1, 0, 1),
    (1, 0, 0): (0, 1, 0, 0, 1),
    (1, 0, 1): (1, 1, 0, 0, 1),
    (1, 1, 0): (0, 1, 0, 1, 0),
    (1, 1, 1): (1, 1, 0, 1, 0),
}

# While EN is low every output is known, whatever RANGE and SOUT carry.
DISABLED = (0, 0, 1, 0, 1)

# ---------------------------------------------------------------- stimulus
PREAMBLE   = "101010"
DATA       = "1001"
CHIP_STEPS = 2
MIN_DWELL  = 3
PHASES     = ("rise", "fall", "high", "low")
STATES     = [(0, 0), (0, 1), (1, 0), (1, 1)]


def chips(bits):
    return "".join("10" if bit == "1" else "01" for bit in bits)


def de_bruijn(symbols, order):
    """Every word of the given length over the symbols, once, as one cyclic sequence."""
    sequence, word = [], [0] * symbols * order

    def extend(start, period):
        if start > order:
            if order % period == 0:
                sequence.extend(word[1:period + 1])
            return
        word[start] = word[start - period]
        extend(start + 1, period)
        for symbol in range(word[start - period] + 1, symbols):
            word[start] = symbol
            extend(start + 1, start)

    extend(1, 1)
    return sequence


def phase(previous, current):
    if previous != current:
        return "rise" if current else "fall"
    return "high" if current else "low"


def reset_vectors():
    """EN low from the first step, RANGE and SOUT over every level including x and z."""
    return [((0, level_range, level_sout), DISABLED)
            for level_range in "01xz" for level_sout in "01xz"]


def walk():
    """EN and RANGE through every sequence of three states, four times over.

    Pass r puts change i on chip phase (i + r) mod 4, so that each change from
    one state to another meets SOUT rising, falling, high and low.
    """
    order = de_bruijn(len(STATES), 3)
    order = order + order[:2]
    packet = [int(chip) for chip in chips(PREAMBLE + DATA) for _ in range(CHIP_STEPS)]

    def sout(step):
        return packet[step % len(packet)]

    vectors, state, step = [], None, 0
    for turn in range(len(PHASES)):
        for index, following in enumerate(order):
            wanted = PHASES[(index + turn) % len(PHASES)]
            dwell = 0
            while state is not None and (dwell < MIN_DWELL or phase(sout(step - 1), sout(step)) != wanted):
                vectors.append(((*state, sout(step)), TRUTH[(*state, sout(step))]))
                step, dwell = step + 1, dwell + 1
            state = STATES[following]
    for _ in range(MIN_DWELL):
        vectors.append(((*state, sout(step)), TRUTH[(*state, sout(step))]))
        step += 1
    return vectors, order


# ---------------------------------------------------------------- coverage
def check_coverage(vectors, order):
    missing = []

    # every input combination
    seen = {inputs for inputs, _ in vectors}
    missing += [f"inputs {combination}" for combination in TRUTH if combination not in seen]

    # every sequence of three states, repeats included
    triples = set(zip(order, order[1:], order[2:]))
    missing += [f"sequence {triple}" for triple in itertools.product(range(len(STATES)), repeat=3)
                if triple not in triples]

    # every change of state at every chip phase
    met = set()
    for (before, _), (after, _) in zip(vectors, vectors[1:]):
        if before[:2] != after[:2]:
            met.add((before[:2], after[:2], phase(before[2], after[2])))
    missing += [f"change {before} to {after} on SOUT {landed}"
                for before, after in itertools.permutations(STATES, 2) for landed in PHASES
                if (before, after, landed) not in met]
    return missing, len(met)


# ---------------------------------------------------------------- output
def bits(values):
    return "".join(str(value) for value in values)


def write(path):
    walked, order = walk()
    missing, changes = check_coverage(walked, order)
    if missing:
        raise SystemExit(f"the test vectors miss {len(missing)} cases: " + "; ".join(missing[:8]))
    lines = [f"{bits(inputs)} {bits(expected)}" for inputs, expected in reset_vectors() + walked]
    Path(path).write_text("\n".join(lines) + "\n")
    return len(lines), changes


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("vectors", help="file to write, one 'en range sout  chip on onb fast fastb' line a step")
    arguments = parser.parse_args()
    count, changes = write(arguments.vectors)
    print(f"{count} vectors, {changes} kinds of EN and RANGE change", file=sys.stderr)


if __name__ == "__main__":
    main()
