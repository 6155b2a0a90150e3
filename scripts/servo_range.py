#!/usr/bin/env python3
"""Offset servo range against its need over process, temperature, supply and code

Usage: scripts/servo_range.py [WORKERS] [SAMPLES]
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oscillator import corners, servo, spice  # noqa: E402

PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
TEMPS = [-40, 125]
SUPPLIES = [3.0, 3.6]
CODES = [0, 16, 31]
FOLDER = corners.ROOT / "build" / "servo_range"


def conditions():
    """Every condition of the sweep as (corner, code)."""
    sweep = [(f"{process}/typ/{temp}/{vdd}", code)
             for process in PROCESSES for temp in TEMPS for vdd in SUPPLIES for code in CODES]
    nominal = [(f"{process}/{passives}/27/3.3", 16) for process in PROCESSES for passives in ("typ", "wcs", "bcs")]
    return nominal + sweep


def name(corner, code):
    return f"{corner.replace('/', '_')}_code{code}"


def condition(corner, code):
    """Need and range at one condition."""
    folder = FOLDER / name(corner, code)
    header = corners.header(corner)
    point = servo.need(folder / "need", header, code)
    point.update(servo.correction_range(folder / "range", header, point))
    return point


def sample(corner, seed, base):
    """Need of one mismatch sample at code 16, from the nominal run's vctl and operating point."""
    folder = FOLDER / "samples" / f"{corner.replace('/', '_')}_seed{seed}"
    return servo.need(folder, servo.mismatch_header(corner, seed), 16, base["vctl"], base["nodesets"])


def attempt(function, *args):
    try:
        return function(*args)
    except (servo.ServoError, spice.SimulationError, OSError) as error:
        return error


def main():
    workers = int(sys.argv[1]) if len(sys.argv) > 1 else 3
    samples = int(sys.argv[2]) if len(sys.argv) > 2 else 30
    cases = conditions()
    print(f"servo_range: {len(cases)} conditions and {samples} mismatch samples at 27 C and 3.3 V "
          f"for each of {len(PROCESSES)} processes, {workers} workers", flush=True)

    # systematic need and range, one ngspice thread a worker
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {case: pool.submit(attempt, condition, *case) for case in cases}
        results = {case: future.result() for case, future in futures.items()}

        # mismatch samples about each process's nominal point
        jobs = {}
        for process in PROCESSES:
            corner = f"{process}/typ/27/3.3"
            base = results[(corner, 16)]
            if isinstance(base, Exception):
                continue
            for seed in range(1, samples + 1):
                jobs[(corner, seed)] = pool.submit(attempt, sample, corner, seed, base)
        drawn = {key: future.result() for key, future in jobs.items()}

    # every condition's figures
    failed = 0
    print("condition | code | vctl | need_i_ua | need_q_ua | range_i_ua (source/sink) | range_q_ua (source/sink)")
    for case in cases:
        point = results[case]
        if isinstance(point, Exception):
            print(f"{case[0]} | {case[1]} | FAILED: {point}")
            failed += 1
            continue
        print(f"{case[0]} | {case[1]} | {point['vctl']:.3f} | {point['need_i_ua']:+.3f} | {point['need_q_ua']:+.3f} | "
              f"{point['range_i_ua']:.3f} ({point['source_i_ua']:.3f}/{point['sink_i_ua']:.3f}) | "
              f"{point['range_q_ua']:.3f} ({point['source_q_ua']:.3f}/{point['sink_q_ua']:.3f})")

    # mismatch spread of each process
    sigma = {"i": 0.0, "q": 0.0}
    for process in PROCESSES:
        corner = f"{process}/typ/27/3.3"
        needs = {"i": [], "q": []}
        for seed in range(1, samples + 1):
            point = drawn.get((corner, seed))
            if point is None or isinstance(point, Exception):
                print(f"sample {corner} seed {seed} FAILED: {point or 'no nominal run'}")
                failed += 1
                continue
            needs["i"].append(point["need_i_ua"])
            needs["q"].append(point["need_q_ua"])
        for key in needs:
            try:
                mean, spread = servo.spread(needs[key])
            except servo.ServoError as error:
                print(f"samples {corner} servo_{key} FAILED: {error}")
                failed += 1
                continue
            sigma[key] = max(sigma[key], spread)
            print(f"samples {corner} servo_{key}: {len(needs[key])} samples, mean {mean:+.3f} uA, "
                  f"sigma {spread:.3f} uA, {min(needs[key]):+.3f} to {max(needs[key]):+.3f} uA")

    # ratio of each servo: least range over worst need plus three sigma
    good = [point for point in results.values() if not isinstance(point, Exception)]
    if not good:
        sys.exit("servo_range: no condition gave a figure")
    for key in ("i", "q"):
        worst = max(good, key=lambda point: abs(point[f"need_{key}_ua"]))
        least = min(point[f"range_{key}_ua"] for point in good)
        figure = servo.ratio(least, worst[f"need_{key}_ua"], sigma[key])
        print(f"servo_{key}: worst need {worst[f'need_{key}_ua']:+.3f} uA, 3 sigma {3 * sigma[key]:.3f} uA, "
              f"least range {least:.3f} uA, ratio {figure:.2f} (at least 2)")
        if figure < 2:
            failed += 1
    print(f"servo_range: {failed} failures")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
