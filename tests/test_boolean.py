from rudas import boolean


def test_support_drops_names_the_table_does_not_need():
    table = {(a, b, c): a & c for a in (0, 1) for b in (0, 1) for c in (0, 1)}
    kept, projected = boolean.support(table, ["A", "B", "C"])
    assert kept == ["A", "C"] and projected == {(a, c): a & c for a in (0, 1) for c in (0, 1)}


def test_support_keeps_every_name_of_a_parity():
    table = {(a, b): a ^ b for a in (0, 1) for b in (0, 1)}
    assert boolean.support(table, ["A", "B"]) == (["A", "B"], table)


def test_support_of_a_constant_is_empty():
    assert boolean.support({(0,): 1, (1,): 1}, ["A"]) == ([], {(): 1})
