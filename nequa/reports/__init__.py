"""What every report shares: its error, the reader of its JSON inputs and the commit a run was made at."""
from __future__ import annotations

import json
import subprocess
from pathlib import Path


class ReportError(RuntimeError):
    pass


def commit_of_tree() -> str:
    """The commit a run was made at, with '+changes' when tracked files differ from it."""
    root = Path(__file__).resolve().parents[2]
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "not a git checkout"
    return head + ("+changes" if dirty else "")


def _read_json(path: Path) -> dict:
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as err:
        raise ReportError(f"garbled {path}: {err}") from err
    if not isinstance(data, dict):
        raise ReportError(f"garbled {path}: not a JSON object")
    return data


def _numbers(value) -> bool:
    return isinstance(value, list) and all(isinstance(x, (int, float)) and not isinstance(x, bool) for x in value)
