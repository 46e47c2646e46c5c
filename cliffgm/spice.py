import contextlib
import hashlib
import math
import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2
import numpy as np

TEMPLATES = Path(__file__).parent / "templates"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")
ERROR = re.compile(r"(^|\s)(error|fatal)\b|could not find|no such|unknown (device|model|subckt)|singular matrix"
                   r"|timestep too small|simulation interrupted|failed", re.IGNORECASE)
GMIN = re.compile(r"gmin stepping failed", re.IGNORECASE)
RECOVERED = re.compile(r"(source|gmin) stepping completed", re.IGNORECASE)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
INIT = ("set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa", "set numdgt=10")


class SpiceError(RuntimeError):
    pass


# one environment for every deck, so that each template is compiled once
ENVIRONMENT = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                                 keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def render(template, **values):
    """A deck from a template under cliffgm/templates, or from a template text."""
    if template.endswith(".sp") and "\n" not in template:
        return ENVIRONMENT.get_template(template).render(**values)
    return ENVIRONMENT.from_string(template).render(**values)


def parse(text, wanted=()):
    """The "name = value" lines of an ngspice log, as floats."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match[1].lower() in ("note", "warning", "reference", "circuit", "temperature"):
            continue
        value = match[2]
        if not NUMBER.fullmatch(value):
            raise SpiceError(f"figure {match[1]} has no number: {line.strip()!r}")
        number = float(value)
        if not math.isfinite(number):
            raise SpiceError(f"figure {match[1]} is not finite: {line.strip()!r}")
        figures[match[1]] = number
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise SpiceError(f"ngspice printed no value for {', '.join(missing)}")
    return figures


def errors(text):
    """Error lines of a log. A failed gmin stepping counts only when no later stepping completes, because ngspice
    falls back to true gmin stepping and then to source stepping, and either gives a converged operating point."""
    found, stepping = [], []
    for line in text.splitlines():
        if FIGURE.match(line) and not ERROR.search(line.split("=", 1)[0]):
            continue
        if GMIN.search(line):
            stepping.append(line.strip())
        elif RECOVERED.search(line):
            stepping.clear()
        elif ERROR.search(line):
            found.append(line.strip())
    return found + stepping


def spiceinit(folder):
    (Path(folder) / ".spiceinit").write_text("\n".join(INIT) + "\n")


class Output:
    """What one ngspice run left: its exit code, standard output and standard error, with a digest of all three
    taken when it was kept."""

    def __init__(self, code, stdout, stderr):
        self.code, self.stdout, self.stderr = code, stdout, stderr
        self.digest = self.fingerprint()

    def fingerprint(self):
        return hashlib.sha256(f"{self.code}\0{self.stdout}\0{self.stderr}".encode()).hexdigest()

    def intact(self):
        return isinstance(self.stdout, str) and isinstance(self.stderr, str) and self.fingerprint() == self.digest

    def log(self):
        return self.stdout + "\n" + self.stderr


class Memo:
    """The output of every clean run of a deck, by the digest of the deck and of .spiceinit, so that a deck that
    comes round again within one build is not simulated twice. A run of a deck that is already under way is
    waited for. A failed run is not kept, and an entry whose output no longer matches its digest is dropped and
    the deck run again."""

    def __init__(self):
        self.lock = threading.Lock()
        self.entries = {}
        # every ngspice run of the session, and every run taken from an earlier one
        self.runs = 0
        self.hits = 0

    @staticmethod
    def key(deck):
        return hashlib.sha256(("\n".join(INIT) + "\0" + deck).encode()).hexdigest()

    def output(self, deck, simulate):
        key = self.key(deck)
        while True:
            with self.lock:
                entry = self.entries.get(key)
                if entry is None:
                    entry = self.entries[key] = {"ready": threading.Event(), "output": None}
                    break
            entry["ready"].wait()
            output = entry["output"]
            if output is not None and output.intact():
                with self.lock:
                    self.hits += 1
                return output
            with self.lock:
                if self.entries.get(key) is entry:
                    del self.entries[key]
        try:
            output = simulate()
            if output.code == 0 and not errors(output.log()):
                entry["output"] = output
            else:
                with self.lock:
                    del self.entries[key]
            return output
        except BaseException:
            with self.lock:
                del self.entries[key]
            raise
        finally:
            entry["ready"].set()


MEMO = None
SLOTS = None


@contextlib.contextmanager
def session(workers=None):
    """Within the block, run(..., reuse=True) takes the output of a deck that ran already in the block, and no more
    than workers ngspice processes run at once however many threads ask for one."""
    global MEMO, SLOTS
    saved = MEMO, SLOTS
    MEMO = Memo()
    SLOTS = threading.BoundedSemaphore(workers) if workers else None
    try:
        yield MEMO
    finally:
        MEMO, SLOTS = saved


def simulate(path, folder):
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    slots = SLOTS or contextlib.nullcontext()
    memo = MEMO
    try:
        with slots:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                    capture_output=True, text=True)
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not on the PATH") from error
    if memo is not None:
        with memo.lock:
            memo.runs += 1
    return Output(result.returncode, result.stdout, result.stderr)


def run(deck, folder, wanted=(), name="run", reuse=False):
    """Runs ngspice in batch mode on one thread in its own folder; returns the figures it printed. With reuse, and
    inside a session, a deck that ran already in the session is not run again: its deck and log are written to
    folder as a run would write them. Only decks whose results are the figures they print may be reused, never
    decks that write files which the caller reads."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    memo = MEMO if reuse else None
    if memo is None:
        output = simulate(path, folder)
    else:
        output = memo.output(deck, lambda: simulate(path, folder))
    text = output.log()
    (folder / f"{name}.log").write_text(text)
    found = errors(text)
    if output.code != 0 or found:
        detail = "; ".join(found[:3]) or f"exit code {output.code}"
        raise SpiceError(f"ngspice failed on {path}: {detail}")
    return parse(output.stdout, wanted)


def parallel(function, items, workers):
    """function over items on up to workers threads, each of which runs its own ngspice in its own folder. Inside a
    session, which caps the ngspice processes, every item gets a thread, so that the serial steps of one item
    leave no worker idle while another item has a run to do."""
    items = list(items)
    if SLOTS is not None:
        workers = max(workers, len(items))
    with ThreadPoolExecutor(max_workers=max(workers, 1)) as pool:
        return list(pool.map(function, items))


def together(*steps):
    """The results of steps, called in order, or all at once inside a session, whose cap on ngspice processes then
    holds for all of them together."""
    if SLOTS is None:
        return [step() for step in steps]
    return parallel(lambda step: step(), steps, len(steps))


def read_wrdata(path, columns, error=SpiceError, strict=False):
    """(time, {column: values}) of a transient that ngspice `wrdata` wrote with wr_singlescale and wr_vecnames, whose
    header must name exactly columns after the time. A time that runs backwards fails, and with strict a time point
    given twice as well."""
    path = Path(path)
    try:
        rows = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as failure:
        raise error(f"no readable waveform {path}: {getattr(failure, 'strerror', None) or failure}") from failure
    header = ["time", *columns]
    if not rows or rows[0].split() != header:
        raise error(f"{path} does not name the columns {' '.join(header)}")
    values = []
    for number, row in enumerate(rows[1:], 2):
        try:
            found = [float(word) for word in row.split()]
        except ValueError:
            raise error(f"{path} line {number} is garbled: {row.strip()[:60]!r}") from None
        if len(found) != len(header) or not all(math.isfinite(value) for value in found):
            raise error(f"{path} line {number} holds {len(found)} values, not {len(header)} finite ones")
        values.append(found)
    if len(values) < 3:
        raise error(f"{path} holds {len(values)} samples, not a waveform")
    data = np.array(values)
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise error(f"the time of {path} runs backwards")
    if strict and np.any(steps == 0):
        raise error(f"the time of {path} does not rise from sample to sample")
    return data[:, 0], {column: data[:, index] for index, column in enumerate(columns, 1)}
