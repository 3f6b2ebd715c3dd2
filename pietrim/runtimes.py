"""Run time of each bench of a sign-off run, from the files of its runs."""

import argparse
import sys
from pathlib import Path

STARTS = ("run.sp", "header.spice")
ENDS = ("run.log", "command.log", "post.log")


def run_seconds(folder):
    """Seconds from the first file a run writes to its last log, or None if the run left neither."""
    starts = [folder / name for name in STARTS if (folder / name).exists()]
    ends = [folder / name for name in ENDS if (folder / name).exists()]
    if not starts or not ends:
        return None
    return max(path.stat().st_mtime for path in ends) - min(path.stat().st_mtime for path in starts)


def bench_times(spec):
    """{bench: (runs, summed seconds, longest seconds)} over the run folders under spec/BENCH/."""
    table = {}
    for bench in sorted(path for path in Path(spec).iterdir() if path.is_dir()):
        seconds = [value for value in (run_seconds(run) for run in bench.iterdir() if run.is_dir()) if value is not None]
        if seconds:
            table[bench.name] = (len(seconds), sum(seconds), max(seconds))
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run time of each bench of a sign-off run")
    parser.add_argument("spec", help="the spec folder of a run, e.g. build/signoff/pietrim/spec")
    args = parser.parse_args(argv)
    if not Path(args.spec).is_dir():
        print(f"error: {args.spec} is not a folder", file=sys.stderr)
        return 2
    table = bench_times(args.spec)
    if not table:
        print(f"error: no bench runs under {args.spec}", file=sys.stderr)
        return 2
    print(f"{'bench':10s} {'runs':>5s} {'summed s':>9s} {'longest s':>10s}")
    for name, (runs, total, longest) in table.items():
        print(f"{name:10s} {runs:5d} {total:9.0f} {longest:10.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
