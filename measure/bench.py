"""Shared steps of the command benches: their settings, files and ngspice runs."""

import os
import re
import subprocess


class BenchError(Exception):
    pass


def setting(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def existing(path):
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such file")
    return path


def read(path):
    with open(existing(path), encoding="utf-8") as stream:
        return stream.read()


def write(path, text):
    with open(path, "w", encoding="utf-8") as stream:
        stream.write(text)


def signoff_files():
    """The run folder, header and netlist that signoff hands a command bench."""
    folder = setting("SIGNOFF_DIR")
    if not os.path.isdir(folder):
        raise BenchError(f"{folder}: no such folder")
    return folder, existing(setting("SIGNOFF_HEADER")), existing(setting("SIGNOFF_NETLIST"))


def simulate(folder, deck, log, minutes=20):
    try:
        done = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=folder, stdin=subprocess.DEVNULL,
                              stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True,
                              timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice took over {minutes} minutes on {deck}") from None
    except OSError as error:
        raise BenchError(f"ngspice did not start: {error}") from None

    # ngspice carries on after a failed alter or wrdata and exits 0, so its log is read too
    said = [line.strip() for line in read(log).splitlines() + done.stderr.splitlines() if line.strip()]
    errors = [line for line in said if re.match(r"error\b", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else (said[-1] if said else "nothing in the log")
        raise BenchError(f"ngspice failed on {deck} (exit {done.returncode}), see {log}: {reason}")
