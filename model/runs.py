# ============================================================================
# runs.py   block runs in ngspice through signoff's header and netlist
# ============================================================================

import copy
import csv
import math
import os
import pathlib
import re
import subprocess

ROOT   = pathlib.Path(__file__).resolve().parent.parent
DECKS  = ROOT / "benches" / "model"

# signoff starts its own runs with these lines. A model run outside them bins
# the kit's transistors by total width and simulates another circuit.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""

# A run that hangs is stopped and fails; no figure is taken from it.
HANG_GUARD_S = 1800

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)", re.IGNORECASE)
FATAL  = re.compile(r"^\s*(error|fatal)\b|simulation interrupted|doanalyses:|"
                    r"timestep too small|singular matrix", re.IGNORECASE)


class RunError(RuntimeError):
    pass


class Corner:
    """The corner signoff gives a command bench, from its environment."""

    def __init__(self, environ=os.environ):
        try:
            self.name    = environ["SIGNOFF_CORNER"]
            self.folder  = pathlib.Path(environ["SIGNOFF_DIR"])
            self.header  = pathlib.Path(environ["SIGNOFF_HEADER"])
            self.netlist = pathlib.Path(environ["SIGNOFF_NETLIST"])
            self.vdd     = float(environ["SIGNOFF_VDD"])
            self.temp    = float(environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise RunError(f"{missing.args[0]} is not set; the model runs under signoff") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise RunError(f"{path} does not exist")
        self.parameters = {}
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)

    def state(self, name, **parameters):
        """This corner with some .param values of the decks set, run in a folder of its own."""
        state = copy.copy(self)
        state.folder = self.folder / name
        state.parameters = self.parameters | parameters
        state.folder.mkdir(parents=True, exist_ok=True)
        (state.folder / ".spiceinit").write_text(SPICEINIT)
        return state

    @property
    def kelvin(self):
        return self.temp + 273.15

    def run(self, deck, extra=""):
        """Runs a committed deck at this corner and returns its log.

        DECK is a name under benches/model or a path to a testbench. EXTRA
        is placed between the netlist and the deck, for the lines that a run
        sets itself (a .control block of composed vectors, say).
        """
        source = pathlib.Path(deck) if str(deck).endswith(".sp") else DECKS / f"{deck}.sp"
        if not source.is_absolute():
            source = ROOT / source
        if not source.is_file():
            raise RunError(f"{source} does not exist")
        deck = source.stem
        title = source.read_text().splitlines()[0]
        run_deck = self.folder / f"{deck}.sp"
        # ngspice keeps the last .param of a name, so the state's values follow
        # the deck and override those of the deck and its fixtures.
        state = [f".param {name} = {value:g}" for name, value in self.parameters.items()]
        run_deck.write_text("\n".join([
            title,
            f".include {self.header}",
            f".include {self.netlist}",
            extra,
            f".include {source}",
            *state,
            ".end",
            ""]))

        log_path = self.folder / f"{deck}.log"
        with open(log_path, "w") as log:
            try:
                result = subprocess.run(["ngspice", "-b", run_deck.name], cwd=self.folder,
                                        stdin=subprocess.DEVNULL, stdout=log,
                                        stderr=subprocess.STDOUT, timeout=HANG_GUARD_S)
            except FileNotFoundError:
                raise RunError("ngspice is not on PATH") from None
            except subprocess.TimeoutExpired:
                raise RunError(f"{deck}: ngspice ran past {HANG_GUARD_S} s, see {log_path}") from None
        text = log_path.read_text(errors="replace")
        if result.returncode != 0:
            raise RunError(f"{deck}: ngspice exited {result.returncode}, see {log_path}")
        for line in text.splitlines():
            if FATAL.search(line):
                raise RunError(f"{deck}: {line.strip()} (see {log_path})")
        return text

    def path(self, name):
        return self.folder / name


def read_complete(path, error=RunError):
    """The text of a file that ends in a whole line, or ERROR."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as failure:
        raise error(f"cannot read {path}: {failure.strerror}") from None
    if not text.endswith("\n"):
        raise error(f"{path} is empty or ends mid-line")
    return text


def read_values(path, error=RunError):
    """Row values of a signoff values.csv by (row, where), and the netlists that made them."""
    path = pathlib.Path(path)
    text = read_complete(path, error)
    reader = csv.reader(text.splitlines())
    if next(reader, None) != ["row", "where", "value", "unit", "netlist"]:
        raise error(f"{path}:1: header is not row,where,value,unit,netlist")
    values, netlists = {}, set()
    for number, fields in enumerate(reader, 2):
        if len(fields) != 5:
            raise error(f"{path}:{number}: {len(fields)} fields where 5 are expected")
        try:
            value = float(fields[2])
        except ValueError:
            raise error(f"{path}:{number}: not a number in {fields[2]!r}") from None
        if not math.isfinite(value):
            raise error(f"{path}:{number}: {fields[2]} is not finite")
        if (fields[0], fields[1]) in values:
            raise error(f"{path}:{number}: {fields[0]} at {fields[1]} is repeated")
        values[(fields[0], fields[1])] = value
        netlists.add(fields[4])
    return values, netlists


def figures(text, names):
    """The named `name = number` lines of a log; each must appear exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        name = match.group(1).lower()
        if name in found:
            raise RunError(f"{name} printed twice")
        try:
            found[name] = float(match.group(2))
        except ValueError:
            raise RunError(f"{name} is not a number: {match.group(2)!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"not printed: {', '.join(missing)}")
    return found
