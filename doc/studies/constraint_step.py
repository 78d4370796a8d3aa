"""Study of the constraint step check (doc/design_review.rst, R10): does the step that the grid
centre picks hold at the four corners of a table?

For D's setup and hold of a flop, both data edges, it runs the step check at the centre of the
constraint grid as the code did before the corners were added (5 and 2 ps against 1 ps, bisected
at 0.05 ps), then bisects each corner at the step it picked and at 1 ps, and prints the difference
(picked minus 1 ps) at each corner. Its runs go to build/studies/.

    .venv/bin/python doc/studies/constraint_step.py DFFHQNx2_ASAP7_75t_R
"""
import sys

from rudas import kit
from rudas.measure.bench import Bench
from rudas.measure.common import CHECK_RESOLUTION, grid
from rudas.measure.constraint import constraint_case, measure_constraint
from rudas.measure.steps import bisected_step_check


def main(cell):
    bench = Bench(cell, "tt", build=kit.ROOT / "build" / "studies")
    data_slews, clock_slews = grid(bench, "constraint")
    for kind in ("setup", "hold"):
        for rises in (True, False):
            case = constraint_case(bench, kind, "D", {}, rises)
            folder = bench.runs / "study_step" / f"{kind}_{'rise' if rises else 'fall'}"

            def bisected(data_slew, clock_slew, step):
                table, _ = measure_constraint(
                    bench, case, [data_slew], [clock_slew], folder / f"{data_slew:g}_{clock_slew:g}_{step:g}",
                    resolution=CHECK_RESOLUTION, step=step)
                return table[0][0]

            centre = (data_slews[len(data_slews) // 2], clock_slews[len(clock_slews) // 2])
            record = bisected_step_check(lambda step: [bisected(*centre, step)], f"{kind} centre",
                                                      [centre])
            step = record["step"]
            corners = [(d, c) for d in (data_slews[0], data_slews[-1]) for c in (clock_slews[0], clock_slews[-1])]
            moved = [(d, c, round(bisected(d, c, step) - bisected(d, c, 1.0), 3)) for d, c in corners]
            print(f"{kind} {'rise' if rises else 'fall'}_constraint: centre picks {step:g} ps; "
                  f"corner (data ps, clock ps, picked - 1 ps): {moved}", flush=True)


if __name__ == "__main__":
    main(sys.argv[1])
