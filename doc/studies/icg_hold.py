"""Study of ICGx1's ENA hold under !SE (doc/constraints.rst, "ICGx1 hold against the kit").

Runs the hold transient of ENA rising with both ramps at the slew given (5 ps by default) at data
offsets from -40 to 0 ps in 2 ps steps, at a 2 ps time step, and prints for each offset the peak of
GCLK after the clock edge, whether the held-output rule passes, and the least, greatest and final
voltage of each storage net of the latch after the clock edge. Its runs go to build/studies/.

    .venv/bin/python doc/studies/icg_hold.py [SLEW_PS]
"""
import dataclasses
import sys
from pathlib import Path

from rudas import kit
from rudas.measure.bench import Bench
from rudas.measure.common import constraint_load
from rudas.measure.flop import held_case
from rudas.measure.probe import constraint_transient, output_holds, run_chunks

PS = 1e-12


def main(slew):
    bench = Bench("ICGx1_ASAP7_75t_R", "tt", build=kit.ROOT / "build" / "studies")
    case = held_case(bench, "hold", "ENA", {"SE": 0}, True)
    nets = bench.storage_nets(case.state)
    load = constraint_load(bench)
    offsets = [-40.0 + 2.0 * k for k in range(21)]
    made = []
    for offset in offsets:
        transient, clock_at = constraint_transient(bench, case, slew, slew, offset, load)
        span = f"from={clock_at * PS:.6g} to={transient.stop * PS:.6g}"
        measures = [("peak", f"max v(GCLK) {span}")]
        for number, net in enumerate(nets):
            node = bench.node(net)
            measures += [(f"least{number}", f"min v({node}) {span}"), (f"most{number}", f"max v({node}) {span}"),
                         (f"end{number}", f"find v({node}) at={(transient.stop - 1.0) * PS:.6g}")]
        made.append(dataclasses.replace(transient, measures=tuple(measures)))
    results = run_chunks(bench, case.state, made, Path(bench.runs / "study_hold"), "hold study", 1,
                                      step=2.0)
    print(f"ICGx1 ENA rising hold under !SE, slews {slew:g} ps, load {load:g} fF, start state {case.state.vector}")
    print("offset ps | GCLK peak V | rule | " + " | ".join(f"net {net} least/most/end V" for net in nets))
    for offset, result in zip(offsets, results):
        found = result.measured
        cells = [f"{found[f'least{n}']:.3f}/{found[f'most{n}']:.3f}/{found[f'end{n}']:.3f}" for n in range(len(nets))]
        rule = "pass" if output_holds(bench, result, "GCLK", case.expected) else "fail"
        print(f"{offset:6.0f} | {found['peak']:.3f} | {rule} | " + " | ".join(cells))


if __name__ == "__main__":
    main(float(sys.argv[1]) if len(sys.argv) > 1 else 5.0)
