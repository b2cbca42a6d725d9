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


def column_deck(text, header, netlist, column_copy, bench_folder):
    """The lines of the column deck for a run folder: its title, the corner's header and the cells'
    netlist, then its own lines with spice/column.spice replaced by column_copy, every other
    relative include made absolute from bench_folder, and its own supply parameter left out."""
    lines = text.splitlines()
    if not lines:
        raise BenchError("the deck is empty")
    body = [lines[0], f".include {header}", f".include {netlist}"]
    columns = 0
    for line in lines[1:]:
        # the header sets the corner's supply
        if re.match(r"\s*\.param\s+vdd\s*=", line, re.IGNORECASE):
            continue
        include = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.IGNORECASE)
        if include:
            path = include[1]
            if path.endswith("spice/column.spice"):
                line = f".include {column_copy}"
                columns += 1
            elif not os.path.isabs(path):
                line = f".include {os.path.normpath(os.path.join(bench_folder, path))}"
        body.append(line)
    if columns != 1:
        raise BenchError(f"the deck includes spice/column.spice {columns} times")
    return body


def link_models(text, folder, root):
    """A netlist with $ROOT resolved in its d_cosim models.

    ngspice lowers the case of a path in sim_args, and Icarus then finds no file, so each model
    is linked into the run folder under a lower-case name and named from there, as for a deck.
    """

    def link(match):
        target = existing(os.path.join(root, match[2]))
        name = "cosim_" + os.path.basename(target).lower()
        place = os.path.join(folder, name)
        if os.path.lexists(place):
            os.remove(place)
        os.symlink(target, place)
        return f'{match[1]}./{name}"'

    text = re.sub(r'(?im)(sim_args\s*=\s*\[\s*")\$(?:ROOT\b|\{ROOT\})/([^"]+)"', link, text)
    if re.search(r"\$(ROOT\b|\{ROOT\})", text):
        raise BenchError("the column names $ROOT outside a d_cosim model's sim_args")
    return text
