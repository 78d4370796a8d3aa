"""Many safeguarded root searches on a pass rule's margin, advanced together one round at a time.

A probe answers with the rule's margin (zero or more passes, less fails) or None where the cell
fails outright and there is nothing to measure. Inside a straddling bracket the next probe is the
Illinois false-position point; two steps running that do not halve the bracket are followed by a
bisection step. A fail end without a margin lies beyond the limit: the next point is the secant
through the last two pass points where it falls in the bracket's pass half, else the middle.
Each search ends as a bisection does: at the passing end of a bracket no wider than the
resolution.
"""

import math

from rudas.bisect import BisectError

# probes keep this share of the resolution away from either end, so each one either ends the
# search or moves an end by at least that much
GUARD = 0.45
# brackets no wider than this many resolutions are closed by a straddling pair


class RootError(BisectError):
    pass


def _margin(answer, name):
    if answer is None:
        return None
    if isinstance(answer, bool) or not isinstance(answer, (int, float)) or not math.isfinite(answer):
        raise RootError(f"search {name}: the probe's margin reads {answer!r}")
    return float(answer)


class _Search:
    def __init__(self, index, low, high, name, pass_above):
        if not (math.isfinite(low) and math.isfinite(high) and low < high):
            raise RootError(f"search {name}: bad bracket ({low}, {high})")
        self.index = index
        self.name = name
        self.pass_above = pass_above
        self.ends = {"low": [low, None], "high": [high, None]}
        self.widenings = 0
        self.reach = high - low
        self.probes = 0
        self.widths = []
        self.moved = None         # the end the last interior step replaced
        self.last_pass = None     # the pass end before the present one

    @property
    def low(self):
        return self.ends["low"][0]

    @property
    def high(self):
        return self.ends["high"][0]

    def passes(self, end):
        margin = self.ends[end][1]
        return margin is not None and margin >= 0

    def pass_end(self):
        return "high" if self.pass_above else "low"

    def fail_end(self):
        return "low" if self.pass_above else "high"

    def settled(self, resolution):
        return (self.high - self.low <= resolution and self.passes(self.pass_end())
                and not self.passes(self.fail_end()))

    def next_point(self, resolution):
        """The next probe: a widening move and its point, or an interior point."""
        pass_ok = self.passes(self.pass_end())
        fail_ok = not self.passes(self.fail_end())
        if pass_ok and fail_ok:
            return "inside", self.interior(resolution)
        if not pass_ok and not fail_ok:
            raise RootError(f"search {self.name}: passes at the end that should fail and fails at the "
                            f"other, in ({self.low}, {self.high})")

        # both ends pass or both fail: the end on the far side moves out by a step that doubles
        # each time, and the end it leaves becomes the other end
        if self.widenings:
            self.reach *= 2
        if self.pass_above != self.passes("high"):
            return "widen-high", self.high + self.reach
        return "widen-low", self.low - self.reach

    def interior(self, resolution):
        low, high = self.low, self.high
        fail_value, fail_margin = self.ends[self.fail_end()]
        pass_value, pass_margin = self.ends[self.pass_end()]
        # behind bisection: two steps running that did not halve the bracket, or a bracket wider
        # than bisection would have left with one step fewer
        steps = len(self.widths) - 1
        slow = steps >= 2 and self.widths[-1] > self.widths[-3] / 2
        behind = steps >= 2 and self.widths[-1] > self.widths[0] / 2 ** (steps - 1)
        if slow or behind:
            return (low + high) / 2
        if fail_margin is None:
            return self.extrapolated(resolution)
        point = pass_value - pass_margin * (pass_value - fail_value) / (pass_margin - fail_margin)
        guard = GUARD * resolution
        return min(max(point, low + guard), high - guard)

    def extrapolated(self, resolution):
        """With no margin at the fail end: the secant through the last two pass points, where it
        falls between the bracket's middle and its pass end, else the middle."""
        middle = (self.low + self.high) / 2
        if self.last_pass is None:
            return middle
        pass_value, pass_margin = self.ends[self.pass_end()]
        last_value, last_margin = self.last_pass
        if last_margin is None or last_margin <= pass_margin:
            return middle
        point = pass_value - pass_margin * (last_value - pass_value) / (last_margin - pass_margin)
        guard = GUARD * resolution
        if not min(middle, pass_value) <= point <= max(middle, pass_value):
            return middle
        return min(max(point, self.low + guard), self.high - guard)

    def take(self, point, margin):
        self.probes += 1
        if not self.widths:
            self.widths.append(self.high - self.low)
        moved = self.pass_end() if margin is not None and margin >= 0 else self.fail_end()
        kept = self.fail_end() if moved == self.pass_end() else self.pass_end()

        # Illinois: an end kept twice running keeps half its margin
        if moved == self.moved and self.ends[kept][1] is not None:
            self.ends[kept][1] /= 2
        if moved == self.pass_end():
            self.last_pass = tuple(self.ends[moved])
        self.ends[moved] = [point, margin]
        self.moved = moved
        self.widths.append(self.high - self.low)

    def take_widened(self, move, point, margin):
        self.probes += 1
        self.widenings += 1
        if move == "widen-high":
            self.ends["low"] = self.ends["high"]
            self.ends["high"] = [point, margin]
        else:
            self.ends["high"] = self.ends["low"]
            self.ends["low"] = [point, margin]


def _ask(probe, points, searches):
    answers = list(probe(points))
    if len(answers) != len(points):
        raise RootError(f"probe gave {len(answers)} answers for {len(points)} points")
    return [_margin(answer, searches[index].name) for (index, _), answer in zip(points, answers)]


def solve_many(probe, brackets, resolution, pass_above=True, widen=6, names=None):
    """Answer of each search as the passing end of its last bracket, with the probes it spent.

    probe(points) gets a list of (search index, value) pairs and returns one margin or None a pair.
    """
    if not resolution > 0:
        raise RootError(f"resolution {resolution} is not positive")
    if widen < 0:
        raise RootError(f"widen {widen} is negative")
    if not brackets:
        return [], []
    names = names or [str(index) for index in range(len(brackets))]
    searches = [_Search(index, float(low), float(high), names[index], pass_above)
                for index, (low, high) in enumerate(brackets)]

    # Both ends
    points = [(search.index, search.low) for search in searches]
    points += [(search.index, search.high) for search in searches]
    answers = _ask(probe, points, searches)
    for search, low_margin, high_margin in zip(searches, answers, answers[len(searches):]):
        search.ends = {"low": [search.low, low_margin], "high": [search.high, high_margin]}
        search.probes = 2

    active = [search for search in searches if not search.settled(resolution)]
    while active:
        moves = []
        for search in active:
            move, point = search.next_point(resolution)
            if move != "inside" and search.widenings == widen:
                state = "passes" if search.passes("high") else "fails"
                raise RootError(f"search {search.name}: {state} across ({search.low}, {search.high}) "
                                f"after widening {widen} times")
            moves.append((search, move, point))
        answers = _ask(probe, [(search.index, point) for search, _, point in moves], searches)
        for (search, move, point), margin in zip(moves, answers):
            if move == "inside":
                search.take(point, margin)
            else:
                search.take_widened(move, point, margin)
        active = [search for search in active if not search.settled(resolution)]

    values = [search.high if pass_above else search.low for search in searches]
    return values, [search.probes for search in searches]


def solve(probe_one, low, high, resolution, pass_above=True, widen=6):
    """One search; probe_one(value) returns the margin there, or None for an outright fail."""
    values, probes = solve_many(lambda points: [probe_one(value) for _, value in points],
                                [(low, high)], resolution, pass_above, widen)
    return values[0], probes[0]
