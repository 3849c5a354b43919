#!/usr/bin/env python3
"""Box-method temperature coefficient post script"""
import sys

import measure


def read_curve(folder, argument):
    # Each argument is one curve. Sweeps outward from the corner temperature are joined with
    # a comma (tempco_down.txt,tempco_up.txt).
    names = [name for name in argument.split(",") if name]
    if not names:
        raise measure.MeasureError(f"'{argument}' names no table")

    # a sweep that starts at an end of the range has a single point
    pieces = [measure.read_table(folder / name, 2, minimum=1 if len(names) > 1 else 2) for name in names]
    return measure.join_sweeps(pieces)


def main(arguments):
    if not arguments:
        sys.exit("post_tempco: name at least one temperature sweep")
    folder = measure.run_folder()
    worst = None
    for argument in arguments:
        temps, volts = read_curve(folder, argument)

        # refuse a curve that jumps between two states
        step = measure.find_step(temps, volts)
        if step is not None:
            raise measure.MeasureError(f"{argument} steps near {step:.1f} C, so it left the running state")
        print(f"post_tempco: {argument} is smooth over {len(temps)} points from {temps[0]:.1f} to {temps[-1]:.1f} C")

        coefficient = measure.box_tc_ppm(temps, volts)
        print(f"post_tempco: {argument} gives {coefficient:.1f} ppm/C")
        worst = coefficient if worst is None else max(worst, coefficient)
    print(f"tc_ppm = {worst:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except measure.MeasureError as error:
        sys.exit(f"post_tempco: {error}")
