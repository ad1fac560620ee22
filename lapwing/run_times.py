"""Bench counts and times of a sign-off run"""

import sys
from pathlib import Path


def bench_times(spec_folder):
    """Count each bench's runs and add up their times, from the files that each run leaves."""
    times = {}
    for bench in sorted(Path(spec_folder).iterdir()):
        if not bench.is_dir():
            continue
        count = 0
        seconds = 0.0
        for run in sorted(bench.iterdir()):
            deck = run / "run.sp"
            log = run / "post.log" if (run / "post.log").exists() else run / "run.log"

            # Time a command bench from its command line to its log
            if not deck.exists():
                deck = run / "command.log.cmd"
                log = run / "command.log"
            if not deck.exists() or not log.exists():
                continue
            count += 1
            seconds += max(0.0, log.stat().st_mtime - deck.stat().st_mtime)
        times[bench.name] = (count, seconds)
    return times


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m lapwing.run_times build/signoff/NAME")
        return 2
    spec_folder = Path(argv[1]) / "spec"
    if not spec_folder.is_dir():
        print(f"error: no bench runs under {spec_folder}")
        return 1

    # Print one line a bench, the dearest first
    times = bench_times(spec_folder)
    total = sum(seconds for _, seconds in times.values())
    print(f"{'bench':12s} {'runs':>5s} {'simulation minutes':>19s} {'share':>6s}")
    for name, (count, seconds) in sorted(times.items(), key=lambda item: -item[1][1]):
        share = seconds / total if total else 0.0
        print(f"{name:12s} {count:5d} {seconds / 60:19.1f} {share:6.0%}")
    print(f"{'all':12s} {sum(c for c, _ in times.values()):5d} {total / 60:19.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
