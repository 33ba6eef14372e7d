#!/usr/bin/env python3
"""Runs a bench deck under a signoff command bench and prints its figures."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ERROR_LINE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|simulation\(s\) aborted|"
                        r"interrupted due to error|no such vector|Unable to open|unknown subckt|failed!?\s*$|"
                        r"Warning from checkvalid|is not available|Undefined parameter|Can't evaluate|no such variable|"
                        r"RHS .* invalid", re.MULTILINE)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.MULTILINE)
TOKEN = re.compile(r"@([A-Z][A-Z0-9_]*)@")


class BenchError(Exception):
    pass


def environment(names=("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")):
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by a signoff command bench: {', '.join(missing)} unset")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name in names and not Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names no file: {os.environ[name]}")
    return {name: os.environ[name] for name in names}


def render(template, tokens=None):
    """The deck with the signoff files, the project root and the @TOKEN@ values filled in."""
    text = Path(template).read_text()
    text = text.replace("$ROOT", str(ROOT))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if f"${name}" in text:
            if not os.environ.get(name):
                raise BenchError(f"{template} needs ${name}, which is unset")
            text = text.replace(f"${name}", os.environ[name])
    tokens = tokens or {}
    text = TOKEN.sub(lambda match: str(tokens[match[1]]) if match[1] in tokens else match[0], text)
    if left := sorted(set(TOKEN.findall(text))):
        raise BenchError(f"{template}: no value for {', '.join(left)}")
    return text


def run(text, name, folder=None, settings=None):
    """Runs one deck in the run folder and gives its log. Any ngspice error raises BenchError."""
    folder = Path(folder or os.environ["SIGNOFF_DIR"])
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=os.environ | (settings or {}))
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {deck}")
    if errors := ERROR_LINE.findall(log):
        first = next(line for line in log.split("\n") if ERROR_LINE.search(line))
        raise BenchError(f"ngspice reported {len(errors)} error lines on {deck}, the first: {first.strip()}")
    return log


def compile_icarus(sources, program):
    """Compiles SystemVerilog sources into program with iverilog. Any message raises BenchError."""
    command = ["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "benches"), "-o", str(program), *map(str, sources)]
    built = subprocess.run(command, capture_output=True, text=True)
    if built.returncode != 0 or (built.stdout + built.stderr).strip():
        raise BenchError(f"iverilog failed on {Path(program).stem}: {(built.stdout + built.stderr).strip()}")
    return program


def figures(log, names):
    """The last value printed under each name. A name that is missing or not a number raises BenchError."""
    found = {}
    for key, value in FIGURE_LINE.findall(log):
        found[key.lower()] = value
    values = {}
    for name in names:
        if name.lower() not in found:
            raise BenchError(f"the deck printed no {name}")
        try:
            values[name] = float(found[name.lower()])
        except ValueError:
            raise BenchError(f"{name} = {found[name.lower()]} is not a number") from None
        if values[name] != values[name]:
            raise BenchError(f"{name} is nan")
    return values


def main(arguments):
    if len(arguments) < 2:
        raise BenchError("usage: run_deck.py DECK FIGURE [FIGURE ...]")
    environment()
    template, names = arguments[0], arguments[1:]
    log = run(render(template), Path(template).stem)
    for name, value in figures(log, names).items():
        print(f"{name} = {value:.10g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
