import json
from pathlib import Path


def read_text(path, what):
    """Text of a file; a missing or unreadable file, or one that is not UTF-8, raises ValueError."""
    path = Path(path)
    try:
        return path.read_text(encoding="utf-8")
    except OSError as exc:
        raise ValueError(f"{path}: cannot read {what} ({exc.strerror or exc})") from exc
    except UnicodeDecodeError as exc:
        raise ValueError(f"{path}: {what} is not UTF-8 text") from exc


def read_json(path, what):
    """A JSON object from a file; a missing, unreadable or garbled file raises ValueError."""
    path = Path(path)
    text = read_text(path, what)
    try:
        data = json.loads(text)
    except json.JSONDecodeError as exc:
        raise ValueError(f"{path}: garbled {what}, line {exc.lineno} column {exc.colno}: {exc.msg}") from exc
    if not isinstance(data, dict):
        raise ValueError(f"{path}: {what} must hold a JSON object")
    return data


def write_json(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")


def write_json_if_changed(path, data):
    """Write only when the content differs, so that make sees an unchanged file as up to date."""
    path = Path(path)
    text = json.dumps(data, indent=1) + "\n"
    if path.is_file() and path.read_text() == text:
        return False
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return True
