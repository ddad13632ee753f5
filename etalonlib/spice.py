import hashlib
import json
import os
import re
import shutil
import string
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path

from etalonlib.kit import KIT, kit_paths, spice_env

# A run that has not ended after this long is failed, never accepted.
RUN_LIMIT_S = 900
MEASURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", re.M)
FAILED_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*failed", re.M | re.I)
ERROR_LINE = re.compile(r"^(?:Error|ERROR)\b.*$", re.M)
MEASURE_ERROR = re.compile(r"^Error: measure\s+([A-Za-z_][A-Za-z0-9_]*)\b", re.M)


class SpiceError(RuntimeError):
    pass


@dataclass
class Deck:
    name: str                     # run folder name, unique within a batch
    text: str
    expect: list                  # names of the values that must appear in the log
    meta: dict = field(default_factory=dict)
    may_fail: frozenset = frozenset()   # expected values that come back as None when they fail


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
    values = {}
    for name, number in MEASURE_LINE.findall(log_text):
        values.setdefault(name.lower(), float(number))
    result, missing = {}, []
    for name in expect:
        if name.lower() in failed or name.lower() not in values:
            if name in may_fail:
                result[name] = None
            else:
                missing.append(name)
        else:
            result[name] = values[name.lower()]
    if missing:
        shown = ", ".join(missing[:6]) + (" ..." if len(missing) > 6 else "")
        raise SpiceError(f"{where}: measure failed or missing: {shown}")
    return result


def tolerated(error_line, may_fail):
    match = MEASURE_ERROR.match(error_line)
    return bool(match) and match.group(1).lower() in {name.lower() for name in may_fail}


def run_deck(deck, folder, kit=KIT):
    """Run one deck with ngspice -b in its own folder and return its expected values."""
    folder = Path(folder)
    digest = hashlib.sha256(deck.text.encode()).hexdigest()
    result_path = folder / "values.json"
    if result_path.is_file():
        try:
            cached = json.loads(result_path.read_text())
            if cached.get("deck_sha256") == digest:
                return cached["values"]
        except ValueError:
            pass
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit_paths(kit)["spiceinit"], folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck.text)
    try:
        completed = subprocess.run(
            ["ngspice", "-b", "-o", "deck.log", "deck.sp"], cwd=folder, env=spice_env(kit),
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=RUN_LIMIT_S)
    except FileNotFoundError as error:
        raise SpiceError("ngspice not found on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{folder}: ngspice did not end within {RUN_LIMIT_S} s") from error
    log_path = folder / "deck.log"
    log_text = log_path.read_text(errors="replace") if log_path.is_file() else ""
    log_text += "\n" + completed.stdout
    if completed.returncode != 0:
        raise SpiceError(f"{folder}: ngspice exited with {completed.returncode}")
    errors = [line for line in ERROR_LINE.findall(log_text) if not tolerated(line, deck.may_fail)]
    if errors:
        raise SpiceError(f"{folder}: {errors[0].strip()}")
    values = read_values(log_text, deck.expect, folder, deck.may_fail)
    result_path.write_text(json.dumps({"deck_sha256": digest, "values": values}))
    return values


def run_batch(decks, base, kit=KIT, jobs=None):
    """Run decks with a pool of one ngspice process per worker; the first failure stops the batch."""
    base = Path(base)
    names = [deck.name for deck in decks]
    if len(set(names)) != len(names):
        raise SpiceError("two decks of one batch share a run folder name")
    jobs = jobs or workers()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_deck, deck, base / deck.name, kit) for deck in decks]
        return [future.result() for future in futures]
