"""Run-folder tables for the post scripts"""

import os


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
