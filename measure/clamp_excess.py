#!/usr/bin/env python3
# Clamp excess current figure

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.clamp_current import WaveformError, excess, peak_excess, read_waveform, worst


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        description="Print the worst clamp current above static leakage, averaged over 10 ns.")
    parser.add_argument("--static", nargs=2, type=float, required=True, metavar=("START", "STOP"),
                        help="interval in seconds that gives the static value")
    parser.add_argument("--from", dest="start", type=float, help="analysis start in seconds")
    parser.add_argument("--to", dest="stop", type=float, help="analysis stop in seconds")
    parser.add_argument("--column", default="i(vret)", help="current column (default i(vret))")
    parser.add_argument("files", nargs="+", metavar="FILE",
                        help="wrdata file, relative to $SIGNOFF_DIR when set")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    folder = os.environ.get("SIGNOFF_DIR", "")
    results = []
    try:
        for name in arguments.files:
            path = os.path.join(folder, name)
            print(f"reading {path}", file=sys.stderr)
            time, current = read_waveform(path, arguments.column)
            try:
                averaged, static = excess(time, current, *arguments.static, arguments.start, arguments.stop)
                peak = peak_excess(time, current, static, arguments.start, arguments.stop)
            except ValueError as error:
                raise WaveformError(f"{path}: {error}") from None
            print(f"  excess {averaged * 1e6:.4g} uA, raw peak {peak * 1e6:.4g} uA, "
                  f"static {static * 1e6:.4g} uA", file=sys.stderr)
            results.append((averaged, static, peak))
    except (OSError, ValueError) as error:
        print(f"clamp_excess: {error}", file=sys.stderr)
        return 1

    # Print only once every file has been read
    clamp_excess, static, peak = worst(results)
    print(f"clamp_excess_ua = {clamp_excess * 1e6:.6g}")
    print(f"static_leakage_ua = {static * 1e6:.6g}")
    print(f"clamp_excess_peak_ua = {peak * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
