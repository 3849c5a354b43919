#!/usr/bin/env python3
"""Hand-over spike and tail step post script"""
import argparse
import sys

import measure


def main():
    parser = argparse.ArgumentParser(description="output spike and load-current step of one hand-over")
    parser.add_argument("table", help="time and OUT on a uniform grid, with time and the current into the shared load for --tail")
    parser.add_argument("--settled", nargs=2, type=float, required=True, metavar=("START", "STOP"),
                        help="settled window before the hand-over in s")
    parser.add_argument("--during", nargs=2, type=float, required=True, metavar=("START", "STOP"),
                        help="window of the hand-over in s")
    parser.add_argument("--after", nargs=2, type=float, required=True, metavar=("START", "STOP"),
                        help="settled window after the hand-over in s")
    parser.add_argument("--span", type=float, default=5e-9, help="averaging span of the load current in s")
    parser.add_argument("--target", type=float, default=0.6, help="nominal output in V")
    parser.add_argument("--tail", action="store_true", help="also print tail_step_pct from the load current")
    args = parser.parse_args()

    time, signals = measure.read_signals(measure.run_folder() / args.table, 2 if args.tail else 1)
    out = signals[0]
    before = measure.average(time, out, *args.settled)
    if abs(before - args.target) > 0.05:
        raise measure.MeasureError(f"the output sits at {before:.4f} V before the hand-over, not near {args.target} V")
    after = measure.average(time, out, *args.after)
    print(f"post_handover: output {1000 * before:.2f} mV before and {1000 * after:.2f} mV after")
    spike = measure.furthest_from(measure.window(time, out, *args.during), after) - after
    print(f"spike_mv = {1000 * abs(spike):.4f}")
    if not args.tail:
        return

    # Average the load current over a few ns, because switch edges move well under 1 fC
    # through overlap capacitance, which is not tail current.
    moments, averaged = measure.trailing_average(time, signals[1], args.span)
    settled = measure.average(moments, averaged, *args.settled)
    if settled <= 0:
        raise measure.MeasureError(f"the load current is {settled:.3g} A, so its sign is wrong")
    step = measure.furthest_from(measure.window(moments, averaged, *args.during), settled) - settled
    print(f"post_handover: load current {1e6 * settled:.3f} uA settled")
    print(f"tail_step_pct = {100 * abs(step) / settled:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"post_handover: {error}")
