#!/usr/bin/env python3
"""Post logs of the mismatch samples in a signoff run folder"""

import re
from pathlib import Path

SAMPLE = re.compile(r"^(\w+?)_sample_(\d+)$")
PRINTED = re.compile(r"^(\w+) = (\S+)$")


class SampleError(Exception):
    pass


def log_lines(log):
    """The stripped lines of a post.log, or None where the log is missing."""
    log = Path(log)
    if not log.is_file():
        return None
    return [line.strip() for line in log.read_text(errors="replace").splitlines()]


def post_logs(runs):
    """(sample number, lines of its post.log, the log) for every sample folder, with no lines where the log is missing."""
    runs = Path(runs)
    if not runs.is_dir():
        raise SampleError(f"{runs} is missing")
    found = []
    for run in sorted(runs.iterdir()):
        if match := SAMPLE.match(run.name):
            log = run / "post.log"
            found.append((int(match[2]), log_lines(log) or [], log))
    if not found:
        raise SampleError(f"{runs} holds no sample")
    return found


def printed_figures(lines, names, log):
    """The figures among names that the lines print as 'name = value', or every figure where names is None."""
    figures = {}
    for line in lines:
        if (figure := PRINTED.match(line.strip())) and (names is None or figure[1] in names):
            try:
                figures[figure[1]] = float(figure[2])
            except ValueError:
                raise SampleError(f"{log}: {line.strip()!r} is not a number") from None
    return figures
