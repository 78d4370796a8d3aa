"""Study of SDFHx2's CLK low pulse from CLK=1 SE=0 D=1 SI=0 QN=1 (signoff/pending, the row of
SDFHx2): the CLK to QN delay after the pulse's rising edge against the pulse width, at 5 ps of slew
and the two loads that the pulse-width tables use, at a 1 ps step, with its ratio to the delay after
a relaxed pulse. The pulse-width rule passes up to a ratio of 1.10. Its runs go to build/studies/.

    .venv/bin/python doc/studies/sdfh_pulse.py
"""
from pathlib import Path

from rudas import kit
from rudas.measure.bench import Bench
from rudas.measure.common import pulse_loads
from rudas.measure.probe import run_chunks
from rudas.measure.pulse import pulse_case, pulse_transient, relaxed_width


def main():
    bench = Bench("SDFHx2_ASAP7_75t_R", "tt", build=kit.ROOT / "build" / "studies")
    (index,) = [number for number, state in enumerate(bench.analysis.states)
                if state.vector == {"CLK": 1, "SE": 0, "D": 1, "SI": 0} and state.values["QN"] == 1]
    case = pulse_case(bench, "CLK", index)
    widths = [relaxed_width(bench, 5.0)] + [23.0 + 0.5 * k for k in range(16)]
    print("load fF | width ps | QN at the end V | delay ps | delay / relaxed delay")
    for load in pulse_loads(bench, case):
        made = [pulse_transient(bench, case, 5.0, width, load) for width in widths]
        results = run_chunks(bench, case.state, [m[0] for m in made],
                                          Path(bench.runs / "study_pulse" / f"{load:g}fF"), "pulse study", 1, step=1.0)
        relaxed = results[0].crossing["QN"][0] - made[0][1]
        for width, (_, at), result in zip(widths, made, results):
            crossing = result.crossing["QN"]
            delay = None if crossing is None else crossing[0] - at
            print(f"{load:g} | {width:.2f} | {result.final['QN']:.3f} | "
                  + ("never crosses" if delay is None else f"{delay:.2f} | {delay / relaxed:.3f}"))


if __name__ == "__main__":
    main()
