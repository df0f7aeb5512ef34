"""ngspice runs for the lemclk benches."""

import fcntl
import os
import re
import subprocess
import time
import tomllib
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
BENCHES = ROOT / "benches"
LIMITS = ROOT / "signoff" / "lemclk.limits.toml"

LEAF_CELLS = [
    "refbuf", "ring_inject", "ring_stage", "ring_load", "cap_bank", "header", "header_bias",
    "divider", "select_logic", "trim_delay", "pfd", "charge_pump", "loop_filter",
    "bb_sampler", "out_buf", "out_buf_load", "ref_supply", "ref_shaper", "win_pair",
]
LEVELS = ["ring", "lemclk_core"]

PROCESS_MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
FAILED = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\w+)\b.*\bfailed", re.IGNORECASE)
FATAL = re.compile(r"(timestep too small|simulation\(s\) aborted|"
                   r"error on line|fatal error|could not find|unknown subckt|"
                   r"no such file|cannot open|tran simulation\(s\) aborted)", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)

    def header(self):
        lines = [f"* {self.name}",
                 f".include {pdk_root() / 'asap7/models/ngspice' / PROCESS_MODELS[self.process]}",
                 f".temp {self.temp}",
                 f".param vdd={self.vdd}"]
        lines += [f".param {key}={value}" for key, value in self.params.items()]
        return "\n".join(lines) + "\n"


def corners():
    """Corners of the locked limits, for runs outside signoff."""
    table = tomllib.loads(LIMITS.read_text())
    return {c["name"]: Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]),
                              dict(c.get("params", {}))) for c in table["corner"]}


def corner_from_env():
    """The corner signoff hands a command bench, or None outside signoff."""
    name = os.environ.get("SIGNOFF_CORNER")
    if not name:
        return None
    table = corners()
    if name not in table:
        raise SimulationError(f"unknown corner {name!r} from signoff")
    return table[name]


@dataclass
class Setup:
    """Header and cell netlist that every deck of one corner includes."""
    corner: Corner
    header: Path
    netlist: Path
    levels: list = field(default_factory=lambda: list(LEVELS))

    @classmethod
    def from_env(cls):
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        corner = corner_from_env()
        if not (header and netlist and corner):
            raise SimulationError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER must all be set")
        for path in (header, netlist):
            if not Path(path).is_file():
                raise SimulationError(f"missing signoff file {path}")
        return cls(corner, Path(header), Path(netlist))

    @classmethod
    def local(cls, corner_name, workdir, overrides=None, cells=None, levels=None):
        """Header and netlist written from the project's own files, for design runs.

        cells narrows the leaf cells, and levels the level files, that the decks include.
        """
        corner = corners()[corner_name]
        if overrides:
            corner.params.update(overrides)
        return cls.for_corner(corner, workdir, cells, levels)

    @classmethod
    def for_corner(cls, corner, workdir, cells=None, levels=None):
        """As local, for a Corner that need not be one of the locked file's."""
        workdir = Path(workdir).resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        header = workdir / "header.spice"
        header.write_text(corner.header())
        netlist = workdir / "cells.spice"
        chosen = LEAF_CELLS if cells is None else cells
        netlist.write_text("".join((CIRCUITS / f"{cell}.sp").read_text() + "\n" for cell in chosen
                                   if (CIRCUITS / f"{cell}.sp").exists()))
        return cls(corner, header, netlist, LEVELS if levels is None else list(levels))

    def preamble(self):
        levels = "".join(f".include {CIRCUITS / f'{level}.sp'}\n" for level in self.levels
                         if (CIRCUITS / f"{level}.sp").exists())
        return f".include {self.header}\n.include {self.netlist}\n{levels}"


@dataclass
class Result:
    values: dict
    log: str
    cpu_s: float
    steps: int
    devices: int
    folder: Path

    def __getitem__(self, key):
        if key not in self.values:
            raise SimulationError(f"{self.folder.name}: no value '{key}' in the ngspice output")
        return self.values[key]

    def waves(self, name="waves.txt"):
        return read_wrdata(self.folder / name)


def spiceinit(folder):
    osdi = pdk_root() / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.is_file():
        raise SimulationError(f"missing BSIM-CMG model {osdi}")
    (Path(folder) / ".spiceinit").write_text(f"osdi {osdi}\nset num_threads=1\n")


SLOTS_FOLDER = ROOT / "build" / "ngspice_slots"
PRIORITY_VARIABLE = "LEMCLK_NGSPICE_PRIORITY"
DEFAULT_PRIORITY = 1


def slot_count():
    return max(1, int(os.environ.get("LEMCLK_NGSPICE_SLOTS", os.cpu_count() or 2)))


def run_priority():
    """This process's place in the slot queue: 0 goes first (the loop bench's serial chain),
    1 is every other bench, 2 the loop bench's runs beside its chain."""
    value = os.environ.get(PRIORITY_VARIABLE, str(DEFAULT_PRIORITY))
    if not value.isdigit():
        raise SimulationError(f"{PRIORITY_VARIABLE} must be a whole number, not {value!r}")
    return int(value)


def with_priority(priority, function, *args, **kwargs):
    """Call function with this process's runs queued at priority, then restore the setting
    (a pool's worker runs later calls too)."""
    before = os.environ.get(PRIORITY_VARIABLE)
    os.environ[PRIORITY_VARIABLE] = str(int(priority))
    try:
        return function(*args, **kwargs)
    finally:
        if before is None:
            del os.environ[PRIORITY_VARIABLE]
        else:
            os.environ[PRIORITY_VARIABLE] = before


_tickets = iter(range(1 << 62))


def _pid_alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def queue_head(queue, ticket):
    """Whether ticket is first among the live tickets in queue, by priority and then by the
    time it was taken. A ticket whose process has ended is removed."""
    live = []
    for path in Path(queue).iterdir():
        parts = path.name.split("-")
        if len(parts) != 4 or not all(part.isdigit() for part in parts):
            continue
        if not _pid_alive(int(parts[2])):
            path.unlink(missing_ok=True)
            continue
        live.append((int(parts[0]), int(parts[1]), int(parts[2]), int(parts[3]), path.name))
    return bool(live) and min(live)[4] == ticket


@contextmanager
def ngspice_slot(folder=None, slots=None, priority=None):
    """Hold one of the machine's ngspice slots while a run lasts.

    In CI the benches' corners run side by side, each bench with its own pool, so without a
    shared limit about twice as many ngspice processes as cores ran, and each reference cycle
    cost 1.8 times the CPU of a run on a quieter machine. The slots are lock files shared by
    every process of the checkout. Runs wait in one queue, a ticket file each, and only the
    first ticket (lowest priority number, then oldest) takes a slot that comes free: when
    every process polled the slots on its own, a short bench's runs could wait behind the
    long ones for as long as they lasted (the edges bench at tt_25c did not finish within its
    30 minutes in the CI run of commit 1fd9757).
    """
    folder = Path(SLOTS_FOLDER if folder is None else folder)
    queue = folder / "queue"
    queue.mkdir(parents=True, exist_ok=True)
    count = slot_count() if slots is None else slots
    rank = run_priority() if priority is None else int(priority)
    ticket = f"{rank}-{time.time_ns()}-{os.getpid()}-{next(_tickets)}"
    (queue / ticket).touch()
    try:
        while True:
            if queue_head(queue, ticket):
                for index in range(count):
                    handle = open(folder / f"slot{index}", "w")
                    try:
                        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except BlockingIOError:
                        handle.close()
                        continue
                    (queue / ticket).unlink(missing_ok=True)
                    try:
                        yield index
                    finally:
                        fcntl.flock(handle, fcntl.LOCK_UN)
                        handle.close()
                    return
            time.sleep(0.2)
    finally:
        (queue / ticket).unlink(missing_ok=True)


def run(setup, deck, folder, stop_time=None):
    """Write deck (text that starts with a title line) into folder, run it and check it finished.

    The deck's own lines follow the title; the corner header, cells and levels are included
    right after the title. A deck that writes waves.txt with wrdata is checked to reach stop_time.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    title, _, body = deck.partition("\n")
    (folder / "deck.sp").write_text(f"{title}\n{setup.preamble()}{body}")
    with ngspice_slot():
        started = os.times()
        # No wall-clock limit: a run's length is set by its stop time and step limit. The same
        # commit that locked at ff_m40c on this machine gave no figures of runs B and A there in
        # CI (3117 CPU s here); a 3600 s wall-clock limit on a loaded machine was the one part
        # of the bench that depended on time.
        proc = subprocess.run(["ngspice", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
        finished = os.times()
    cpu_s = (finished.children_user - started.children_user) + (finished.children_system - started.children_system)
    log = proc.stdout + proc.stderr
    (folder / "ngspice.log").write_text(log)
    if proc.returncode != 0:
        raise SimulationError(f"{folder.name}: ngspice exit {proc.returncode}: {tail(log)}")
    fatal = FATAL.search(log)
    if fatal:
        raise SimulationError(f"{folder.name}: ngspice said '{fatal.group(0)}': {tail(log)}")
    values = parse_values(log)
    steps = count_steps(log)
    devices = count_transistors(folder / "deck.sp")
    if stop_time is not None:
        reached = last_time(folder / "waves.txt")
        if reached < stop_time * (1 - 1e-6):
            raise SimulationError(f"{folder.name}: run stopped at {reached:.4g} s of {stop_time:.4g} s")
    return Result(values, log, cpu_s, steps, devices, folder)


def tail(log, lines=6):
    return " | ".join(line.strip() for line in log.strip().splitlines()[-lines:])


def parse_values(log):
    """name = number lines, as .meas and print write them.

    A name whose measurement failed anywhere in the log is dropped, so an earlier value of
    the same name never stands in for it.
    """
    values = {}
    failed = set()
    for line in log.splitlines():
        miss = FAILED.match(line)
        if miss:
            failed.add(miss.group(1).lower())
            continue
        match = VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    for name in failed:
        values.pop(name, None)
    return values


def count_steps(log):
    """Accepted time points of every transient run in the log (decks call rusage tranpoints)."""
    return sum(int(n) for n in re.findall(r"Transient timepoints\s*=\s*(\d+)", log))


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def count_transistors(deck):
    """Transistors that the deck instantiates, through every include and subcircuit."""
    subckts, top = {}, []

    def read(path, seen):
        path = Path(path)
        if path in seen or not path.is_file():
            return
        seen.add(path)
        current = None
        for line in logical_lines(path.read_text()):
            word = line.split()[0].lower()
            if word == ".include":
                name = line.split(None, 1)[1].strip().strip("'\"")
                if not name.endswith(".pm"):
                    read((path.parent / name) if not name.startswith("/") else name, seen)
            elif word == ".subckt":
                current = line.split()[1].lower()
                subckts[current] = []
            elif word == ".ends":
                current = None
            elif word == ".control":
                current = "#control"
                subckts[current] = []
            elif word == ".endc":
                current = None
            elif not word.startswith("."):
                (subckts[current] if current else top).append(line)

    read(deck, set())
    memo = {}

    def count(lines):
        total = 0
        for line in lines:
            first = line[0].lower()
            if first in "nm":
                total += 1
            elif first == "x":
                words = [w for w in line.split()[1:] if "=" not in w]
                name = words[-1].lower() if words else ""
                if name in subckts:
                    if name not in memo:
                        memo[name] = count(subckts[name])
                    total += memo[name]
        return total

    return count(top)


def read_wrdata(path):
    """Columns of an ngspice wrdata file as (time, {column index: values}).

    wrdata writes a time column before every vector. A missing, empty or ragged file fails.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"garbled waveform file {path}: {error}") from error
    if data.size == 0 or data.shape[0] < 2:
        raise SimulationError(f"empty waveform file {path}")
    if data.shape[1] % 2:
        raise SimulationError(f"waveform file {path} has an odd column count {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"waveform file {path} holds NaN or infinite values")
    time_axis = data[:, 0]
    if np.any(np.diff(time_axis) < 0):
        raise SimulationError(f"waveform file {path} has time running backwards")
    return time_axis, data[:, 1::2]


def last_time(path):
    time_axis, _ = read_wrdata(path)
    return float(time_axis[-1])


PARAM_LINE = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


def deck(name, **params):
    """Text of benches/NAME.sp with the named `.param NAME=VALUE` lines set to new values.

    Each parameter must have its own one-line `.param` in the deck, so a misspelt name fails.
    """
    path = BENCHES / f"{name}.sp"
    if not path.is_file():
        raise SimulationError(f"missing bench deck {path}")
    text = path.read_text()
    found = {match.group(1).lower() for match in PARAM_LINE.finditer(text)}
    for key, value in params.items():
        if key.lower() not in found:
            raise SimulationError(f"bench deck {name} has no '.param {key}=' line")
        text = re.sub(rf"^\.param\s+{key}\s*=\s*\S+\s*$", f".param {key}={value}", text,
                      flags=re.IGNORECASE | re.MULTILINE)
    return text
