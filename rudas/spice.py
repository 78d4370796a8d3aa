"""Deck templates, one ngspice batch run per deck, and the result cache."""

import contextlib
import fcntl
import functools
import hashlib
import json
import math
import numbers
import os
import re
import subprocess
import tempfile
import threading
import time
from pathlib import Path

from rudas import kit

PLACEHOLDER = re.compile(r"<<([A-Z][A-Z0-9_]*)>>")
ANY_PLACEHOLDER = re.compile(r"<<[^<>\n]*>>")
VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.#\[\]()]*)\s*=\s*(.*)$")
NUMBER = re.compile(r"[-+]?(?:nan|inf|(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|,|$)", re.IGNORECASE)
ERROR_LINE = re.compile(r"\berror\b|\bfailed\b", re.IGNORECASE)
TIMESTEP_LINE = re.compile(r"timestep too small", re.IGNORECASE)
FAILED_MEASURE = re.compile(r"^\s*(?:error:\s*measure\s+(\S+)\s|meas\s+\S+\s+(\S+)\s.*\bfailed!)", re.IGNORECASE)
INCLUDE_LINE = re.compile(r"^\s*\.(include|inc|lib)\s+(.*)$", re.IGNORECASE)

# Safety net only; runs are bounded by their step counts.
TIMEOUT = 3600
CACHE_FORMAT = "values and tolerated failures"


class SpiceError(Exception):
    pass


class TimestepError(SpiceError):
    pass


SCALES = ((1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f"))


def engineering(number):
    """A number as a deck is written by hand: plain from 1m up (0.07, 25), else with the
    SPICE scale letter (57.25p, 1.44f), to twelve significant figures. m and meg are never
    used, as SPICE reads an upper-case M as milli."""
    size = abs(number)
    if size == 0 or size >= 1e-3:
        return f"{number:.12g}"
    for scale, letter in SCALES:
        if size >= scale:
            return f"{number / scale:.12g}{letter}"
    return f"{number / SCALES[-1][0]:.12g}f"


def format_value(value):
    if isinstance(value, str):
        return value
    if isinstance(value, os.PathLike):
        return os.fspath(value)
    if isinstance(value, numbers.Integral) and not isinstance(value, bool):
        return str(int(value))
    if isinstance(value, numbers.Real) and not isinstance(value, bool):
        number = float(value)
        if not math.isfinite(number):
            raise SpiceError(f"cannot put {number} in a deck")
        return engineering(number)
    raise SpiceError(f"cannot put {value!r} of type {type(value).__name__} in a deck")


def render(text, values):
    """Fill every <<NAME>> of a deck template."""
    names = set(PLACEHOLDER.findall(text))
    malformed = [item for item in ANY_PLACEHOLDER.findall(text) if not PLACEHOLDER.fullmatch(item)]
    if malformed:
        raise SpiceError(f"malformed placeholders {', '.join(sorted(set(malformed)))}")
    missing = names - set(values)
    if missing:
        raise SpiceError(f"no value for placeholders {', '.join(sorted(missing))}")
    unused = set(values) - names
    if unused:
        raise SpiceError(f"values given for no placeholder: {', '.join(sorted(unused))}")
    return PLACEHOLDER.sub(lambda match: format_value(values[match.group(1)]), text)


def _scan(text):
    values = {}
    garbled = set()
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        number = NUMBER.match(match.group(2))
        if not number:
            garbled.add(name)
            continue
        value = float(number.group(0))
        if not math.isfinite(value):
            raise SpiceError(f"{name} printed as {number.group(0)}")
        if name in values and values[name] != value:
            raise SpiceError(f"{name} printed twice, as {values[name]} and {value}")
        values[name] = value
    return values, garbled


def check_expected(values, expect, garbled=()):
    for name in expect:
        name = name.lower()
        if name in garbled and name not in values:
            raise SpiceError(f"{name} printed without a number")
        if name not in values:
            raise SpiceError(f"{name} was not printed")


def parse_values(text, expect=()):
    """Every `name = number` line of ngspice output, keyed by lower-case name."""
    values, garbled = _scan(text)
    check_expected(values, expect, garbled)
    return values


def _include_paths(text, folder, seen):
    paths = []
    for line in text.splitlines():
        match = INCLUDE_LINE.match(line)
        if not match:
            continue
        words = match.group(2).split()
        # Inside a library file a one-word .lib opens a section
        if match.group(1).lower() == "lib" and len(words) < 2:
            continue
        path = Path(words[0].strip("'\""))
        if not path.is_absolute():
            path = folder / path
        path = path.resolve()
        if not path.is_file():
            raise SpiceError(f"included file {path} does not exist")
        if path in seen:
            continue
        seen.add(path)
        paths.append(path)
        paths.extend(_include_paths(path.read_text(errors="replace"), path.parent, seen))
    return paths


@functools.cache
def ngspice_version(executable="ngspice"):
    try:
        result = subprocess.run([executable, "-v"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SpiceError(f"cannot run {executable} -v: {error}") from error
    version = result.stdout.strip()
    if result.returncode != 0 or "ngspice" not in version:
        raise SpiceError(f"{executable} -v gave no ngspice version: {version or result.stderr}")
    return version


class Slots:
    """At most `count` ngspice processes at once, over every thread and every rudas process
    that shares the folder: a process runs while it holds the lock of one slot file."""

    WAIT = 0.02                  # s between two looks for a free slot

    def __init__(self, count, folder):
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise SpiceError(f"the number of jobs must be a whole number of at least 1, not {count!r}")
        self.count = count
        self.folder = Path(folder)

    def _take(self):
        """The number and the open, locked file of a free slot, or None."""
        for number in range(self.count):
            file = open(self.folder / f"slot{number}", "w")
            try:
                fcntl.flock(file, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                file.close()
                continue
            return number, file
        return None

    @contextlib.contextmanager
    def hold(self):
        # Waiters queue on the gate file so that only one of them looks for a free slot at a time;
        # hundreds of threads polling the slots themselves cost cores of system time.
        self.folder.mkdir(parents=True, exist_ok=True)
        with open(self.folder / "gate", "w") as gate:
            fcntl.flock(gate, fcntl.LOCK_EX)
            try:
                while (taken := self._take()) is None:
                    time.sleep(self.WAIT)
            finally:
                fcntl.flock(gate, fcntl.LOCK_UN)
        number, file = taken
        try:
            yield number
        finally:
            fcntl.flock(file, fcntl.LOCK_UN)
            file.close()


@contextlib.contextmanager
def folder_held(folder):
    """One run folder, one worker: the folder is held over every rudas process that
    shares it (tasks of one cell run side by side under make and share the write-cycle
    folders); a second holder waits until the first lets go."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / ".held", "w") as file:
        fcntl.flock(file, fcntl.LOCK_EX)
        try:
            yield folder
        finally:
            fcntl.flock(file, fcntl.LOCK_UN)


class Ngspice:
    def __init__(self, cache=None, osdi=None, executable="ngspice", slots=None):
        self.cache = Path(cache) if cache else kit.ROOT / "build" / "cache"
        self.osdi = Path(osdi) if osdi else None
        self.executable = executable
        self.slots = slots
        self.runs = 0
        self.counter = threading.Lock()

    def spiceinit(self):
        osdi = self.osdi or kit.osdi_path()
        if not osdi.is_file():
            raise SpiceError(f"OSDI model {osdi} does not exist")
        return f"set num_threads=1\nset rndseed=1\nosdi {osdi}\n", osdi

    def key(self, deck, folder):
        spiceinit, osdi = self.spiceinit()
        digest = hashlib.sha256()
        for part in (CACHE_FORMAT.encode(), deck.encode(), spiceinit.encode(), osdi.read_bytes(),
                     ngspice_version(self.executable).encode()):
            digest.update(len(part).to_bytes(8, "little"))
            digest.update(part)
        for path in _include_paths(deck, Path(folder).resolve(), set()):
            content = path.read_bytes()
            digest.update(len(content).to_bytes(8, "little"))
            digest.update(content)
        return digest.hexdigest(), spiceinit

    def run(self, deck, folder, expect=(), name="deck", optional=()):
        """Values printed by one deck, from the cache or from one ngspice process.

        A measure named in optional may fail (an output that never crosses); it is then
        absent from the values. Every other error line raises, from a cached run too.
        """
        optional = {item.lower() for item in optional}
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        key, spiceinit = self.key(deck, folder)
        stored = self.cache / f"{key}.json"
        if stored.is_file():
            entry = self._cached(stored)
            try:
                values, failed = entry["values"], entry["failed"]
            except (KeyError, TypeError) as error:
                raise SpiceError(f"cache entry {stored} is unreadable: {error}") from error
            untolerated = [measure for measure in failed if measure not in optional]
            if untolerated:
                raise SpiceError(f"measure {', '.join(untolerated)} failed in the cached run {stored}")
            check_expected(values, expect)
            return values

        stdout, output, fail = self._execute(deck, folder, name, spiceinit)
        errors = []
        failed = []
        for line in output.splitlines():
            if not ERROR_LINE.search(line):
                continue
            measure = _failed_measure(line)
            if measure in optional:
                failed.append(measure)
            else:
                errors.append(line.strip())
        if errors:
            raise fail("ngspice reported " + " | ".join(errors))
        try:
            values = parse_values(stdout, expect)
        except SpiceError as error:
            raise fail(str(error)) from error
        self._store(stored, {"values": values, "failed": sorted(set(failed))})
        return values

    def run_file(self, deck, folder, written, read, name="deck"):
        """What read makes of the file a deck writes (written, in the run folder), from the cache or
        from one ngspice process; every error line raises. read's result is cached as JSON."""
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        key, spiceinit = self.key(deck + f"\n* read {written} by {read.__module__}.{read.__qualname__}", folder)
        stored = self.cache / f"{key}.json"
        if stored.is_file():
            entry = self._cached(stored)
            if "read" not in entry:
                raise SpiceError(f"cache entry {stored} holds no read-back of {written}")
            return entry["read"]
        path = folder / written
        path.unlink(missing_ok=True)
        _, output, fail = self._execute(deck, folder, name, spiceinit)
        errors = [line.strip() for line in output.splitlines() if ERROR_LINE.search(line)]
        if errors:
            raise fail("ngspice reported " + " | ".join(errors))
        if not path.is_file():
            raise fail(f"ngspice wrote no {written}")
        try:
            result = read(path)
        except (SpiceError, ValueError) as error:
            raise fail(f"{written}: {error}") from error
        self._store(stored, {"read": result})
        return result

    @staticmethod
    def _cached(stored):
        try:
            return json.loads(stored.read_text())
        except ValueError as error:
            raise SpiceError(f"cache entry {stored} is unreadable: {error}") from error

    def _store(self, stored, entry):
        self.cache.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(dir=self.cache, suffix=".tmp")
        with os.fdopen(handle, "w") as file:
            json.dump(entry, file)
        os.replace(temporary, stored)

    def _execute(self, deck, folder, name, spiceinit):
        """One ngspice process on the deck in the folder: its stdout, all it printed, and a maker of
        errors that name the deck and log. A time-out, a collapsed step or a non-zero exit raises."""
        deck_path = folder / f"{name}.sp"
        log_path = folder / f"{name}.log"
        (folder / ".spiceinit").write_text(spiceinit)
        deck_path.write_text(deck)
        with self.counter:
            self.runs += 1
        try:
            with self.slots.hold() if self.slots else contextlib.nullcontext():
                result = subprocess.run([self.executable, "-b", deck_path.name], cwd=folder,
                                        capture_output=True, text=True, errors="replace",
                                        timeout=TIMEOUT)
        except subprocess.TimeoutExpired as error:
            log_path.write_text(f"timed out after {TIMEOUT} s\n")
            raise SpiceError(f"ngspice ran past {TIMEOUT} s; deck {deck_path}") from error
        except OSError as error:
            raise SpiceError(f"cannot run {self.executable}: {error}") from error
        log_path.write_text(f"$ {self.executable} -b {deck_path.name}\nexit {result.returncode}\n"
                            f"--- stdout\n{result.stdout}\n--- stderr\n{result.stderr}")

        def fail(problem, kind=SpiceError):
            return kind(f"{problem}; deck {deck_path}, log {log_path}")

        output = result.stdout + "\n" + result.stderr
        if TIMESTEP_LINE.search(output):
            raise fail("timestep too small", TimestepError)
        if result.returncode != 0:
            raise fail(f"ngspice exited with {result.returncode}")
        return result.stdout, output, fail


def _failed_measure(line):
    match = FAILED_MEASURE.match(line)
    if not match:
        return None
    return (match.group(1) or match.group(2)).lower()


def run_with_retry(render_step, step, folder, expect=(), spice=None, name="deck", optional=()):
    """Run at the given maximum step, and once more at half of it if the timestep collapses."""
    spice = spice or Ngspice()
    try:
        return spice.run(render_step(step), folder, expect, name, optional)
    except TimestepError:
        return spice.run(render_step(step / 2), folder, expect, f"{name}_half_step", optional)
