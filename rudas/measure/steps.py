"""Time-step checks: the coarsest step that agrees with a finer run at every check point."""

from rudas.measure.common import (CHECK_RESOLUTION, FALLBACK_STEPS, FINE_STEP, STEPS, STEP_TOLERANCE,
                                  CharacteriseError, search_method, side_by_side)

# half-width, ps, of a step check's bracket around the 1 ps run's value at the same point
STEP_SEED_HALF = 1.0


def once_a_step(measure):
    """measure(step), run once for each step however often it is asked for."""
    found = {}

    def measured(step):
        if step not in found:
            found[step] = measure(step)
        return found[step]
    return measured


def stepped(jobs, measure):
    """measure(step) for the step checks. With one job each step runs when it is asked for;
    with more, the 1 ps run first and then every candidate step at once, side by side, and the
    0.5 ps run when it is asked for. The 1 ps run comes first either way, as a root-found table's
    check starts the other steps from its values."""
    if jobs <= 1:
        return measure
    found = {FINE_STEP: measure(FINE_STEP)}
    found.update(zip(STEPS, side_by_side(jobs, [lambda step=step: measure(step) for step in STEPS])))
    return lambda step: found[step] if step in found else measure(step)


def step_difference(figures, fine, points):
    """Greatest difference of delay or transition between two runs over the points, and where it is."""
    differences = [(abs(a - b), point) for these, those, point in zip(figures, fine, points)
                   for a, b in zip(these, those)]
    if not differences or len(figures) != len(points) or len(fine) != len(points):
        raise CharacteriseError(f"step check: {len(figures)} and {len(fine)} results for {len(points)} points")
    return max(differences, key=lambda item: item[0])


def bisected_step_check(measure, where, points, jobs=1):
    """The step check of a bisected figure: measure(step) gives its values at the check points, at 5 and 2 ps
    against a 1 ps run, and if neither agrees at every point, at 1 ps against a 0.5 ps run and at
    0.5 ps against a 0.25 ps run, all bisected at 0.05 ps. A step is taken only where it holds at
    every point."""
    measure = once_a_step(stepped(jobs, measure))

    def values(step):
        found = list(measure(step))
        if len(found) != len(points):
            raise CharacteriseError(f"{where}: {len(found)} values at {step:g} ps for {len(points)} check points")
        return found

    def worst_difference(these, those):
        return max(((abs(a - b), point) for a, b, point in zip(these, those, points)), key=lambda item: item[0])

    fine = values(FINE_STEP)
    record = {"points": [list(point) if isinstance(point, tuple) else point for point in points], "values_1ps": fine}
    for step in STEPS:
        found = values(step)
        difference, point = worst_difference(found, fine)
        record[f"values_{step:g}ps"] = found
        record[f"worst_{step:g}ps"] = [difference, point]
        if difference <= STEP_TOLERANCE:
            record["step"] = step
            return record
    for step, finer in FALLBACK_STEPS:
        difference, point = worst_difference(values(step), values(finer))
        record[f"values_{finer:g}ps"] = values(finer)
        record[f"worst_{finer:g}ps"] = [difference, point]
        if difference <= STEP_TOLERANCE:
            record["step"] = step
            return record
    raise CharacteriseError(f"{where}: no step within {STEP_TOLERANCE} ps of the next finer run at every "
                            f"check point: {record}")


def table_check_points(rows, columns):
    """The points of a two-axis table's step check: its centre, then its four corners."""
    return [(rows[len(rows) // 2], columns[len(columns) // 2])] + \
        [(row, column) for row in (rows[0], rows[-1]) for column in (columns[0], columns[-1])]


def checked_table(measure_table, rows, columns, folder, step, near=None):
    """The figure at table_check_points(rows, columns) from two searched runs of measure_table:
    the centre alone, then the four corners as a 2 x 2 table; near, the values of another step at
    those points, centres their brackets."""
    near = near or [None] * 5
    centre = measure_table([rows[len(rows) // 2]], [columns[len(columns) // 2]], folder / f"step{step:g}", step,
                           near[:1])
    corners = measure_table([rows[0], rows[-1]], [columns[0], columns[-1]], folder / f"step{step:g}_corners", step,
                            near[1:])
    return [centre[0][0]] + [value for row in corners for value in row]


def table_step_check(measure, bench, case, rows, columns, folder, jobs=1):
    """The step check of a searched two-axis table (measure is measure_constraint or measure_release): its
    centre and four corners, searched to CHECK_RESOLUTION at each step. By root finding, every step
    after the 1 ps run starts from brackets of STEP_SEED_HALF around its values."""
    fine = {}

    def measure_table(these_rows, these_columns, where, step, near):
        brackets = None
        if None not in near:
            brackets = [(value - STEP_SEED_HALF, value + STEP_SEED_HALF) for value in near]
        table, _ = measure(bench, case, these_rows, these_columns, where, resolution=CHECK_RESOLUTION, step=step,
                           brackets=brackets)
        return table

    def at_step(step):
        seeded = step != FINE_STEP and search_method() == "root"
        found = checked_table(measure_table, rows, columns, folder, step, fine[FINE_STEP] if seeded else None)
        if step == FINE_STEP:
            fine[step] = found
        return found

    points = table_check_points(rows, columns)
    return bisected_step_check(at_step, f"{bench.cell_name} {case.kind} {case.pin}", points, jobs)
