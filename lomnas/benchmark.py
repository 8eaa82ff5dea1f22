"""`make bench-size`: the sizer's speed on a fixed sample of choices and in one search."""

import argparse
import resource
import time

import numpy as np

from lomnas import kit, size, spec


# The sample's centre is the threshold-kind block sized at 85b1562, with M1's gm/ID and RF moved
# inside that commit's search ranges, so that every commit since evaluates the same choices.
CENTRE = {"i_inverter": 267.003e-6, "gmid1": 23.5, "l1": 0.18, "gmid2": 21.1004, "l2": 0.18,
          "i3": 277.371e-6, "l3": 0.25, "gmid4": 7.40492, "l4": 0.15, "gmid5": 16.563,
          "l5": 0.15, "rf": 445.0, "c1": 4, "c2": 2, "c3": 2, "replica": 4, "mb_fingers": 6,
          "gmid_r1": 13.276}
SPREAD = 0.1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lomnas.benchmark", description=__doc__)
    parser.add_argument("--spec", default="specs/lna.toml")
    parser.add_argument("--limits", default="signoff/lna.limits.toml")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--reference", default="threshold", help="kind of bias reference")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--generations", type=int, default=40)
    parser.add_argument("--sample", type=int, default=1000, help="choices in the fixed sample")
    args = parser.parse_args(argv)

    wanted = spec.read_spec(args.spec)
    points = size.read_points(args.limits, wanted)
    start = time.perf_counter()
    library = size.load_library(points, args.tables, identity=kit.identity(kit.kit_root()))
    loaded = time.perf_counter()

    # fixed sample around CENTRE
    ranges = size.kind_ranges(args.reference)
    centre = CENTRE
    rng = np.random.default_rng(args.seed)
    vectors = []
    for _ in range(args.sample):
        vector = []
        for name, bound in ranges.items():
            if size.continuous(name):
                value = centre[name] * (1 + SPREAD * (2 * rng.random() - 1))
                vector.append(min(max(value, bound[0]), bound[1]))
            else:
                vector.append(bound.index(min(bound, key=lambda item: abs(item - centre[name]))))
        vectors.append(vector)
    search_points = size.search_points(wanted, points)
    rows = size.binding(wanted, search_points, [c.name for c in wanted.crossings],
                        loop=args.reference != "supply")
    tally = size.Tally()
    values = [size.objective(np.array(vector, dtype=float), wanted, library, search_points, rows,
                             points[0], tally, ranges, args.reference) for vector in vectors]
    sampled = time.perf_counter()
    solved = sum(value < 1e3 for value in values)

    # one search
    choice, score, evaluations = size.search(wanted, library, points, seeds=(args.seed,),
                                             generations=args.generations,
                                             reference=args.reference)
    searched = time.perf_counter()
    peak = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024

    seconds = searched - sampled
    print(f"bench-size: {args.reference} reference, seed {args.seed}, {args.generations}"
          f" generations")
    print(f"bench-size: tables and passives loaded in {loaded - start:.1f} s")
    print(f"bench-size: fixed sample of {args.sample} choices ({solved} solved) in"
          f" {sampled - loaded:.1f} s, {args.sample / (sampled - loaded):.1f} evaluations per"
          f" second")
    print(f"bench-size: search of {evaluations} evaluations in {seconds:.1f} s,"
          f" {evaluations / seconds:.1f} evaluations per second")
    print(f"bench-size: score {score:.4f}")
    print(f"bench-size: peak resident memory {peak:.0f} MB")


if __name__ == "__main__":
    main()
