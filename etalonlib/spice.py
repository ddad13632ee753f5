import hashlib
import json
import os
import re
import shutil
import string
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path

from etalonlib.kit import KIT, kit_paths, spice_env

# A run that has not ended after this long is failed, never accepted.
RUN_LIMIT_S = 900
MEASURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=[ \t]*(\S*)", re.M)
NUMBER = re.compile(r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?")
INCLUDE_LINE = re.compile(r"^[ \t]*\.inc(?:lude)?[ \t]+(.+?)[ \t]*$", re.M | re.I)
FAILED_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*failed", re.M | re.I)
ERROR_LINE = re.compile(r"^(?:Error|ERROR)\b.*$", re.M)
MEASURE_ERROR = re.compile(r"^Error: measure\s+([A-Za-z_][A-Za-z0-9_]*)\b", re.M)
RAWFILE = "deck.raw"          # written by a deck's control section, read and deleted by run_deck
READ_KEY = "rawfile"          # values key of what a deck's reader took from the rawfile


class SpiceError(RuntimeError):
    pass


@dataclass
class Deck:
    name: str                     # run folder name, unique within a batch
    text: str
    expect: list                  # names of the values that must appear in the log
    meta: dict = field(default_factory=dict)
    may_fail: frozenset = frozenset()   # expected values that come back as None when they fail
    # reader(rawfile, deck, values, folder) returns what the run cache keeps under READ_KEY. Its
    # tag names the reduction, so that a changed reader runs the deck again.
    reader: object = None


def template(name):
    return string.Template(resources.files("etalonlib.decks").joinpath(name).read_text())


def fill(name, **values):
    try:
        return template(name).substitute(**values)
    except KeyError as error:
        raise SpiceError(f"deck {name}: no value for placeholder {error}") from error


def instance_line(ports, cell, mapping, name):
    nodes = []
    for port in ports:
        if port not in mapping:
            raise SpiceError(f"{cell}: port {port} has no connection")
        nodes.append(mapping[port])
    return f"x{name} {' '.join(nodes)} {cell}"


def side_mapping(side):
    return {pin: ("vdd" if value else "vss") for pin, value in side.items()}


def port_mapping(nodes, side, outputs, suffix):
    """Node of every port: supplies on the rails, the pins the deck drives or probes on the nodes
    given, side pins tied to a rail, and every other output on a node of its own."""
    mapping = {"VDD": "vdd", "VSS": "vss", **nodes}
    mapping.update(side_mapping(side))
    for other in outputs:
        mapping.setdefault(other, f"{other.lower()}_{suffix}")
    return mapping


def side_comments(side):
    return "\n".join(f"* {pin} tied to {node}" for pin, node in side_mapping(side).items())


def state_label(side):
    if not side:
        return "nostate"
    return "_".join(f"{pin}{value}" for pin, value in side.items())


def workers():
    count = os.environ.get("ETALONLIB_JOBS")
    if count:
        return max(1, int(count))
    return max(1, len(os.sched_getaffinity(0)))


def read_values(log_text, expect, where, may_fail=frozenset()):
    failed = {name.lower() for name in FAILED_LINE.findall(log_text)}
    failed |= {name.lower() for name in MEASURE_ERROR.findall(log_text)}
    readings = {}
    for name, text in MEASURE_LINE.findall(log_text):
        readings.setdefault(name.lower(), text)
    result, missing, garbled = {}, [], []
    for name in expect:
        key = name.lower()
        if key in failed or key not in readings:
            if name in may_fail:
                result[name] = None
            else:
                missing.append(name)
        elif NUMBER.fullmatch(readings[key]):
            result[name] = float(readings[key])
        else:
            garbled.append(f"{name} = '{readings[key]}'")
    if garbled:
        raise SpiceError(f"{where}: garbled value in the log: {shown(garbled)}")
    if missing:
        raise SpiceError(f"{where}: measure failed or missing: {shown(missing)}")
    return result


def shown(names):
    return ", ".join(names[:6]) + (" ..." if len(names) > 6 else "")


def tolerated(error_line, may_fail):
    match = MEASURE_ERROR.match(error_line)
    return bool(match) and match.group(1).lower() in {name.lower() for name in may_fail}


# RUN CACHE
# Kit model files and the ngspice binary are hashed once per process and looked up by size and
# mtime. The netlists a deck includes are hashed on every call, because they can be rewritten
# between two runs.
_file_digests = {}


def file_digest(path):
    status = path.stat()
    key = (str(path), status.st_size, status.st_mtime_ns)
    if key not in _file_digests:
        _file_digests[key] = hashlib.sha256(path.read_bytes()).hexdigest()
    return _file_digests[key]


def included_files(text, folder):
    paths = []
    for written in INCLUDE_LINE.findall(text):
        path = Path(written.strip("'\""))
        if not path.is_absolute():
            path = folder / path
        if not path.is_file():
            raise SpiceError(f"{folder}: the deck includes {written}, which is not a file ({path})")
        paths.append((written, path))
    return paths


def kit_files(kit):
    paths = kit_paths(kit)
    files = [("spiceinit", paths["spiceinit"])]
    for name, base in (("models", paths["models"]), ("osdi", paths["root"] / "libs.tech/ngspice/osdi")):
        if not base.is_dir():
            raise SpiceError(f"kit folder missing: {base}")
        found = sorted(path for path in base.rglob("*") if path.is_file())
        if not found:
            raise SpiceError(f"kit folder {base} holds no file")
        files += [(f"{name}/{path.relative_to(base)}", path) for path in found]
    return files


def run_key(deck, folder, kit=KIT):
    # An included file is keyed by its content, not by its path, so that a copy of the build in
    # another folder (sign-off's fault runs) finds its decks in the run cache.
    contents = {written: hashlib.sha256(path.read_bytes()).hexdigest()
                for written, path in included_files(deck.text, Path(folder))}
    text = INCLUDE_LINE.sub(lambda match: f".include sha256:{contents[match.group(1)]}", deck.text)
    digest = hashlib.sha256(text.encode())
    for name, path in kit_files(kit):
        digest.update(f"\0{name}\0{file_digest(path)}".encode())
    binary = shutil.which("ngspice")
    if binary is None:
        raise SpiceError("ngspice not found on PATH")
    digest.update(f"\0ngspice\0{file_digest(Path(binary).resolve())}".encode())
    if deck.reader is not None:
        tag = getattr(deck.reader, "tag", None)
        if not tag:
            raise SpiceError(f"{deck.name}: the deck's rawfile reader has no tag")
        digest.update(f"\0reader\0{tag}".encode())
    return digest.hexdigest()


# RUN
def run_deck(deck, folder, kit=KIT):
    folder = Path(folder)
    # The folder must exist before the key is taken, so that an include such as ../x.sp resolves.
    folder.mkdir(parents=True, exist_ok=True)
    key = run_key(deck, folder, kit)
    result_path = folder / "values.json"
    if result_path.is_file():
        try:
            cached = json.loads(result_path.read_text())
            if cached.get("key_sha256") == key:
                return cached["values"]
        except ValueError:
            pass
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit_paths(kit)["spiceinit"], folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck.text)
    # The rawfile is never kept, whether the run passes or fails
    try:
        values = simulate(deck, folder, kit)
    finally:
        (folder / RAWFILE).unlink(missing_ok=True)
    result_path.write_text(json.dumps({"key_sha256": key, "values": values}))
    return values


def simulate(deck, folder, kit):
    started = time.monotonic()
    try:
        completed = subprocess.run(
            ["ngspice", "-b", "-o", "deck.log", "deck.sp"], cwd=folder, env=spice_env(kit),
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=RUN_LIMIT_S)
    except FileNotFoundError as error:
        raise SpiceError("ngspice not found on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{folder}: ngspice did not end within {RUN_LIMIT_S} s") from error
    elapsed = time.monotonic() - started
    if completed.returncode != 0:
        raise SpiceError(f"{folder}: ngspice exited with {completed.returncode}")
    log_path = folder / "deck.log"
    if not log_path.is_file():
        raise SpiceError(f"{folder}: ngspice ended without writing deck.log")
    log_text = log_path.read_text(errors="replace") + "\n" + completed.stdout
    errors = [line for line in ERROR_LINE.findall(log_text) if not tolerated(line, deck.may_fail)]
    if errors:
        raise SpiceError(f"{folder}: {errors[0].strip()}")
    values = read_values(log_text, deck.expect, folder, deck.may_fail)
    if deck.reader is not None:
        if READ_KEY in values:
            raise SpiceError(f"{folder}: a measure is named {READ_KEY}, the key of the rawfile's values")
        raw_path = folder / RAWFILE
        if not raw_path.is_file():
            raise SpiceError(f"{folder}: ngspice ended without writing {RAWFILE}")
        values[READ_KEY] = deck.reader(raw_path, deck, values, folder)
    # wall time of the ngspice process, for decks whose cost is reported
    if deck.meta.get("timed"):
        values["wall_s"] = round(elapsed, 4)
    return values


class DeckPool:
    """One ngspice process per worker. Decks run in the order they are queued, and more can be
    queued while others run."""

    def __init__(self, jobs=None, kit=KIT):
        self.kit = kit
        self.executor = ThreadPoolExecutor(max_workers=jobs or workers())
        self.busy = set()
        self.lock = threading.Lock()

    def submit(self, deck, folder):
        folder = Path(folder)
        with self.lock:
            if folder in self.busy:
                raise SpiceError(f"{folder}: two queued decks share this run folder")
            self.busy.add(folder)
        future = self.executor.submit(run_deck, deck, folder, self.kit)
        future.add_done_callback(lambda _: self.release(folder))
        return future

    def release(self, folder):
        with self.lock:
            self.busy.discard(folder)

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        self.executor.shutdown(wait=True, cancel_futures=error is not None)


def run_batch(decks, base, kit=KIT, jobs=None, pool=None):
    """Run decks and return their values in order; the first failure stops the batch."""
    base = Path(base)
    names = [deck.name for deck in decks]
    if len(set(names)) != len(names):
        raise SpiceError("two decks of one batch share a run folder name")
    if pool is None:
        with DeckPool(jobs, kit) as own:
            return run_batch(decks, base, pool=own)
    futures = [pool.submit(deck, base / deck.name) for deck in decks]
    return [future.result() for future in futures]


class Progress:
    """Prints decks done of the total at each tenth of the total."""

    def __init__(self, label, total):
        self.label = label
        self.total = total
        self.done = 0
        self.printed = 0

    def add(self, count=1):
        self.total += count

    def step(self, repeats):
        self.done += 1
        if self.label and (self.done * 10 // self.total > self.printed or self.done == self.total):
            self.printed = self.done * 10 // self.total
            print(f"{self.label}: {self.done} of {self.total} decks run, {repeats} repeats", flush=True)
