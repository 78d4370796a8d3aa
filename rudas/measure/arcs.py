"""Every constraint arc of a cell, in the order the Liberty groups are written."""

from rudas.measure.constraint import setup_hold_arcs
from rudas.measure.pulse import pulse_arcs
from rudas.measure.release import non_sequential_arcs, recovery_removal_arcs


def constraint_arcs(analysis):
    return (setup_hold_arcs(analysis) + recovery_removal_arcs(analysis) + non_sequential_arcs(analysis)
            + pulse_arcs(analysis))
