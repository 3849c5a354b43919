#!/usr/bin/env python3
"""Step overshoot post script"""
import argparse
import sys

import measure


def main():
    parser = argparse.ArgumentParser(description="overshoot of the output after input steps")
    parser.add_argument("table", help="time and OUT")
    parser.add_argument("--step", nargs=2, type=float, action="append", required=True, metavar=("START", "STOP"),
                        help="time of a step and the end of its settled window in s, once or more")
    parser.add_argument("--before", type=float, default=200e-9, help="span before each step that gives its start level in s")
    parser.add_argument("--after", type=float, default=300e-9, help="span before STOP that gives the final level in s")
    parser.add_argument("--least", type=float, default=0.5e-3, help="smallest output step accepted in V")
    args = parser.parse_args()

    time, (out,) = measure.read_signals(measure.run_folder() / args.table, 1)
    overshoots = []
    for start, stop in args.step:
        initial = measure.average(time, out, start - args.before, start)
        final = measure.average(time, out, stop - args.after, stop)
        height = final - initial
        if abs(height) < args.least:
            raise measure.MeasureError(f"the output moves by {1000 * height:.3f} mV at {1e6 * start:.2f} us, too little for a step")
        response = measure.window(time, out, start, stop)
        peak = max(response) if height > 0 else min(response)
        overshoot = 100 * max(0.0, (peak - final) / height)
        print(f"post_step: step at {1e6 * start:.2f} us of {1000 * height:.3f} mV, overshoot {overshoot:.2f}%")
        overshoots.append(overshoot)
    print(f"overshoot_pct = {max(overshoots):.3f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"post_step: {error}")
