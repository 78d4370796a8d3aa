"""The pending list (signoff/pending): the parts not built yet, one row each."""

import re
from dataclasses import dataclass
from pathlib import Path

# A key is a kind and a name (aged-arc/CELL/..., monotone/CASE/TABLE, derate/sdc), so a reason
# wrapped onto a line of its own cannot pass for a row.
KEY = re.compile(r"[a-z][a-z0-9-]*/\S+")


class PendingError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int


def read(path):
    """The rows of the list in file order. Lines starting with # and blank lines are skipped; a
    missing list, an indented line, a key of the wrong form, a key with no reason and a key given
    twice raise, naming the file and line."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} does not exist")

    rows, seen = [], {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        where = f"{path}:{number}"

        # An indented line is most likely the tail of the reason above it.
        if line[0].isspace():
            raise PendingError(f"{where}: an indented line ({line.strip()[:40]!r}); a row starts with its key in the first column")

        key, *rest = line.split(None, 1)
        reason = rest[0].strip() if rest else ""
        if not KEY.fullmatch(key):
            raise PendingError(f"{where}: {key!r} is no key of the form KIND/NAME")
        if not reason:
            raise PendingError(f"{where}: {key} has no reason")
        if key in seen:
            raise PendingError(f"{where}: {key} is listed a second time (first at line {seen[key]})")

        seen[key] = number
        rows.append(Row(key, reason, number))
    return rows


def keys(path):
    """The key of every row, in file order."""
    return [row.key for row in read(path)]


def listed(path, key):
    """Whether the list holds the row key; a missing or garbled list raises PendingError."""
    return key in keys(path)


def verdict(misses, is_listed, key, missing, passing):
    """(fails, message) of a check whose misses stand in the list under key while they last: a miss
    not listed fails, and so does a listed row once nothing misses. missing says what misses
    ("3 arrivals miss"), passing what holds when nothing does."""
    if misses and not is_listed:
        return True, f"{missing} and signoff/pending has no {key} row"
    if misses:
        return False, f"{missing}; {key} is listed in signoff/pending"
    if is_listed:
        return True, f"{passing} but signoff/pending still lists {key}"
    return False, passing
