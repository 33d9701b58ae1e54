"""Random-pattern searches on the line model."""

import argparse
import sys

import numpy as np

from . import line_model, pattern
from .line_model import ModelError
from .measure import MeasureError, count_wrong_bits, expected_match_vector, priority_address
from .timing import read_timing

MASKED_KEY_BIT = 1 / 16
STORED_X = 0.25


def random_words(rng, rows=pattern.ROWS, bits=pattern.BITS):
    """Stored words, a quarter of the bits don't care."""
    choice = rng.choice(["0", "1", "X"], size=(rows, bits), p=[(1 - STORED_X) / 2, (1 - STORED_X) / 2, STORED_X])
    return ["".join(row) for row in choice]


def random_key(rng, words, bits=pattern.BITS):
    """A key taken from one stored word for half of the searches, random for the rest, some bits masked."""
    if rng.random() < 0.5:
        word = words[rng.integers(len(words))]
        key = [bit if bit != "X" else str(rng.integers(2)) for bit in word]
    else:
        key = [str(rng.integers(2)) for _ in range(bits)]
    return "".join("X" if rng.random() < MASKED_KEY_BIT else bit for bit in key)


def mismatches(word, key):
    return sum(1 for stored, searched in zip(word, key) if "X" not in (stored, searched) and stored != searched)


class Model:
    """Decisions and energies of lines by their count of mismatching bits, each worked out once."""

    def __init__(self, path):
        self.line, self.timing, self.latch, _ = line_model.load(path)
        bench = read_timing()
        self.tse_fall = bench["tse_fall"]
        self.deadline = line_model.deadline(self.timing, self.latch, self.tse_fall)
        self.known = {}

    def line_at(self, count):
        if count not in self.known:
            trace = self.line.evaluate(count, self.deadline + 0.1e-9)
            match = line_model.first_crossing(trace, self.latch.threshold) <= self.deadline
            energy = line_model.line_energy(self.line, self.timing, self.tse_fall, count)
            self.known[count] = (match, energy)
        return self.known[count]


def run(model, searches, seed, out=None):
    out = out or sys.stdout
    rng = np.random.default_rng(seed)
    counts = np.zeros(pattern.BITS + 1, dtype=int)
    energies, wrong_lines, wrong_addresses, matched = [], 0, 0, 0
    for number in range(searches):
        words = random_words(rng)
        key = random_key(rng, words)
        expected = expected_match_vector(words, key)
        decided, energy = [], 0.0
        for word in words:
            count = mismatches(word, key)
            counts[count] += 1
            match, line_energy = model.line_at(count)
            decided.append(int(match))
            energy += line_energy
        wrong_lines += count_wrong_bits(expected, decided)
        wrong_addresses += priority_address(expected) != priority_address(decided)
        matched += sum(expected)
        energies.append(energy)
        if (number + 1) % 100 == 0:
            print(f"records: {number + 1} searches", file=sys.stderr, flush=True)

    # energy per count of mismatching bits, then the whole record
    print("| Mismatching bits | Lines | Decision | Energy (fJ) |", file=out)
    print("|---|---|---|---|", file=out)
    for count in range(pattern.BITS + 1):
        match, energy = model.line_at(count)
        print(f"| {count} | {counts[count]} | {'match' if match else 'miss'} | {energy * 1e15:.2f} |", file=out)
    energies = np.array(energies)
    bits = pattern.ROWS * pattern.BITS
    print(f"searches = {searches}", file=out)
    print(f"seed = {seed}", file=out)
    print(f"matching_lines = {matched}", file=out)
    print(f"wrong_lines = {wrong_lines}", file=out)
    print(f"wrong_addresses = {wrong_addresses}", file=out)
    print(f"mean_fj_per_bit = {energies.mean() / bits * 1e15:.4g}", file=out)
    print(f"least_fj_per_bit = {energies.min() / bits * 1e15:.4g}", file=out)
    print(f"most_fj_per_bit = {energies.max() / bits * 1e15:.4g}", file=out)
    return wrong_lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", required=True, help="line_model.json from a run of the model bench")
    parser.add_argument("--searches", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    if args.searches < 1:
        parser.error("at least one search")
    try:
        run(Model(args.parameters), args.searches, args.seed)
    except (ModelError, MeasureError, ValueError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
