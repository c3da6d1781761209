"""Worker count of the commands and benches that run ngspice in a pool (their -j option)."""
from __future__ import annotations

import argparse


def worker_count(text: str) -> int:
    """argparse type of -j: a whole number of worker processes, at least one."""
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"the worker count must be a whole number, got {text!r}") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"the worker count must be 1 or more, got {value}")
    return value
