"""Input waves of a transient and what it measures."""

from dataclasses import dataclass, field

from rudas.measure.common import CharacteriseError


@dataclass
class Wave:
    """Six-point PWL of one input: v0 until t1, v1 from t2 to t3, v2 from t4 on (ps, V)."""
    t1: float
    t2: float
    t3: float
    t4: float
    v0: float
    v1: float
    v2: float

    def __post_init__(self):
        if not (0 < self.t1 < self.t2 < self.t3 < self.t4):
            raise CharacteriseError(f"wave times are not increasing: {self}")

    @property
    def start(self):
        """First moment the level leaves v0, or None for a constant."""
        if self.v0 == self.v1 == self.v2:
            return None
        return self.t1 if self.v1 != self.v0 else self.t3


def constant(level):
    return Wave(1.0, 2.0, 3.0, 4.0, level, level, level)


def edge(low_to_high, t50, ramp, vdd):
    """One straight ramp over the full swing, its 50 % point at t50."""
    first, last = (0.0, vdd) if low_to_high else (vdd, 0.0)
    t1 = t50 - ramp / 2
    t2 = t50 + ramp / 2
    return Wave(t1, t2, t2 + 1.0, t2 + 2.0, first, last, last)


def pulse(start_level, t50_first, t50_second, ramp, vdd):
    """A pulse away from start_level and back; a pulse narrower than its ramp is a triangle."""
    width = t50_second - t50_first
    if width <= 0:
        raise CharacteriseError(f"pulse width {width} ps is not positive")
    first = vdd * start_level
    far = vdd * (1 - start_level)
    if width >= ramp:
        t2 = t50_first + ramp / 2
        t3 = max(t50_second - ramp / 2, t2 + 1e-3)
        return Wave(t50_first - ramp / 2, t2, t3, t50_second + ramp / 2, first, far, first)
    middle = (t50_first + t50_second) / 2
    peak = first + (far - first) * (0.5 + width / (2 * ramp))
    return Wave(t50_first - ramp / 2, middle, middle + 1e-3, t50_second + ramp / 2, first, peak, first)


@dataclass
class Transient:
    waves: dict                  # input pin -> Wave
    load: float                  # fF on every output
    stop: float                  # ps
    charge: tuple = None         # (pin, from ps, to ps): integral of the pin's source current
    label: str = ""
    window: tuple = None         # (from ps, to ps): each output's extremes and first 50 % crossing
    measures: tuple = ()         # (name, meas text after the name); a measure that fails reads None
    start: str = "uic"           # uic: from the write cycle's voltages (.ic) under uic; held: from the
                                 # operating point with every .ic node held at them; settled: from the
                                 # stored state's own operating point, guided by .nodeset on its
                                 # known nets, every node at its DC voltage


@dataclass
class Result:
    final: dict                  # output -> V at stop
    crossing: dict               # output -> (t50, t_low, t_high) in ps, None where it never crossed
    charge: float = None         # C
    extremes: dict = None        # output -> (least, greatest) V over the window
    first: dict = None           # output -> first 50 % crossing in ps, None where it never crossed
    measured: dict = field(default_factory=dict)    # name of each extra measure -> value or None
