"""Many pass/fail bisections advanced together, one probe of each per round."""

import math


class BisectError(Exception):
    pass


class _Search:
    def __init__(self, index, low, high, name):
        if not (math.isfinite(low) and math.isfinite(high) and low < high):
            raise BisectError(f"search {name}: bad bracket ({low}, {high})")
        self.index = index
        self.name = name
        self.low = low
        self.high = high
        self.low_passes = None
        self.high_passes = None
        self.widenings = 0
        self.probes = 0


def _ask(probe, points):
    answers = list(probe(points))
    if len(answers) != len(points):
        raise BisectError(f"probe gave {len(answers)} answers for {len(points)} points")
    for answer in answers:
        if answer not in (True, False):
            raise BisectError(f"probe answered {answer!r}, not a pass or a fail")
    return [bool(answer) for answer in answers]


def bisect_many(probe, brackets, resolution, pass_above=True, widen=6, names=None):
    """Answer of each search as the passing end of its last bracket, with the probes it spent.

    probe(points) gets a list of (search index, value) pairs and returns one bool per pair,
    True where the cell passes.
    """
    if not resolution > 0:
        raise BisectError(f"resolution {resolution} is not positive")
    if widen < 0:
        raise BisectError(f"widen {widen} is negative")
    if not brackets:
        return [], []
    names = names or [str(index) for index in range(len(brackets))]
    searches = [_Search(index, float(low), float(high), names[index])
                for index, (low, high) in enumerate(brackets)]

    # Both ends
    points = [(search.index, search.low) for search in searches]
    points += [(search.index, search.high) for search in searches]
    answers = _ask(probe, points)
    for search, low_passes, high_passes in zip(searches, answers, answers[len(searches):]):
        search.low_passes = low_passes
        search.high_passes = high_passes
        search.probes = 2

    def settled(search):
        return (search.high - search.low <= resolution and search.high_passes == pass_above
                and search.low_passes != pass_above)

    active = [search for search in searches if not settled(search)]
    while active:
        moves = []
        for search in active:
            pass_end = search.high_passes if pass_above else search.low_passes
            fail_end = search.low_passes if pass_above else search.high_passes
            if pass_end and not fail_end:
                moves.append((search, "middle", (search.low + search.high) / 2))
                continue
            if fail_end and not pass_end:
                raise BisectError(f"search {search.name}: passes at the end that should fail "
                                  f"and fails at the other, in ({search.low}, {search.high})")
            if search.widenings == widen:
                state = "passes" if pass_end else "fails"
                raise BisectError(f"search {search.name}: {state} across ({search.low}, "
                                  f"{search.high}) after widening {widen} times")
            search.widenings += 1
            width = search.high - search.low
            # Toward the pass side if both fail, toward the fail side if both pass
            upward = pass_above != bool(pass_end)
            if upward:
                moves.append((search, "high", search.high + width))
            else:
                moves.append((search, "low", search.low - width))

        answers = _ask(probe, [(search.index, point) for search, _, point in moves])
        for (search, end, point), passes in zip(moves, answers):
            search.probes += 1
            if end == "middle":
                end = "high" if passes == pass_above else "low"
            if end == "high":
                search.high, search.high_passes = point, passes
            else:
                search.low, search.low_passes = point, passes

        active = [search for search in active if not settled(search)]

    values = [search.high if pass_above else search.low for search in searches]
    return values, [search.probes for search in searches]


def bisect(probe_one, low, high, resolution, pass_above=True, widen=6):
    """One search; probe_one(value) returns True where the cell passes."""
    values, probes = bisect_many(lambda points: [probe_one(value) for _, value in points],
                                 [(low, high)], resolution, pass_above, widen)
    return values[0], probes[0]
