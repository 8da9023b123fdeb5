"""Run-folder tables for the post scripts"""

import math
import os
from pathlib import Path


class RunDataError(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RunDataError("SIGNOFF_DIR is not set")
    return folder


def read_rows(path, header=None):
    """Whitespace-separated rows; the first must equal header when one is given."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RunDataError(f"cannot read {path}: {error.strerror}") from error
    if not rows:
        raise RunDataError(f"{path} is empty")
    if header is not None:
        if rows[0] != list(header):
            raise RunDataError(f"{path}: unexpected header {' '.join(rows[0])}")
        rows = rows[1:]
    return rows


def load_columns(path, width, min_rows=1):
    """Numeric text columns as written by wrdata, all finite."""
    import numpy as np

    path = Path(path)
    if not path.is_file():
        raise RunDataError(f"{path}: file is missing, the simulation did not finish")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RunDataError(f"{path}: unreadable ({error})") from None
    if data.shape[1] != width or data.shape[0] < min_rows:
        raise RunDataError(f"{path}: expected {width} columns in at least {min_rows} rows, got {data.shape[1]} in {data.shape[0]}")
    if not np.all(np.isfinite(data)):
        raise RunDataError(f"{path}: values are not finite")
    return data


def analysis_seconds(log_path):
    """CPU seconds of the transient, from ngspice's rusage report."""
    path = Path(log_path)
    if not path.is_file():
        raise RunDataError(f"{path}: simulator log is missing")
    return seconds_in(path.read_text(errors="replace"), path)


def seconds_in(text, what):
    """CPU seconds that ngspice's rusage reported in a log's text."""
    for line in text.splitlines():
        if line.startswith("Total analysis time (seconds) ="):
            try:
                return float(line.split("=", 1)[1])
            except ValueError:
                raise RunDataError(f"{what}: unreadable analysis time '{line}'") from None
    raise RunDataError(f"{what}: no analysis time reported")


def corner_value(name):
    """A corner variable that signoff sets; a missing one is an error, never a default."""
    text = os.environ.get(name)
    if text is None or not text.strip():
        raise RunDataError(f"{name} is not set")
    try:
        value = float(text)
    except ValueError:
        raise RunDataError(f"{name} is not a number: {text}") from None
    if not math.isfinite(value):
        raise RunDataError(f"{name} is not finite: {text}")
    return value


def check_operating_point(log_path):
    """Fail a run whose operating point fell back to a transient one, which can leave a node unsettled."""
    path = Path(log_path)
    if not path.is_file():
        raise RunDataError(f"{path}: simulator log is missing")
    if "transient op" in path.read_text(errors="replace").lower():
        raise RunDataError(f"{path}: the operating point fell back to a transient one, so a node may be unsettled")
