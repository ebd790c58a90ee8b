#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "slarim.limits.toml"
CONFIG = ROOT / "signoff" / "slarim.toml"
SCHEMATIC_CORE = ROOT / "spice" / "core.cir"
EXTRACTED_CORE = ROOT / "build" / "extracted" / "core.spice"
EXTRACTED_FROM = [ROOT / "build" / "gds" / "core.gds", ROOT / "layout" / "core.py", SCHEMATIC_CORE]
VIEWS = ("extracted", "schematic")


class UsageError(Exception):
    pass


def corners():
    return {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}


def corner_of(name):
    known = corners()
    if name not in known:
        raise UsageError(f"unknown corner '{name}'; the corners are {', '.join(known)}")
    return known[name]


def seed_of(text):
    """A mismatch seed from the command line: a whole number of 1 or more, or nothing for no mismatch."""
    if text in (None, ""):
        return None
    if not re.fullmatch(r"\d+", text) or int(text) < 1:
        raise UsageError(f"the seed must be a whole number of 1 or more, not '{text}'")
    return int(text)


def header(corner, seed):
    folder = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    end = "_mismatch" if seed else ""
    sections = {"MOSlv": f"mos_{corner['process']}", "MOShv": f"mos_{corner['process']}",
                "RES": f"res_{corner.get('res', 'typ')}", "CAP": f"cap_{corner.get('cap', 'typ')}",
                "HBT": f"hbt_{corner.get('hbt', 'typ')}"}
    lines = [f".lib {folder}/corner{name}.lib {section}{end}" for name, section in sections.items()]
    options = tomllib.loads(CONFIG.read_text()).get("spice", {}).get("options", "")
    lines += [f".option seed={seed or 1} {options}", f".temp {corner['temp']}"]
    lines += [f".param {name}={value}" for name, value in [("vdd", corner["vdd"]), *corner.get("params", {}).items()]]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *(f"osdi {path}" for path in osdi)]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def view_of(name):
    if name not in VIEWS:
        raise UsageError(f"unknown view '{name}'; the views are {', '.join(VIEWS)}")
    return name


def ports(text, source):
    """Name and ports of the one subcircuit in a netlist."""
    found = re.findall(r"(?im)^\s*\.subckt\s+(.+)$", text)
    if len(found) != 1:
        raise UsageError(f"{source} holds {len(found)} subcircuits, not one")
    return found[0].split()


def shown(path):
    return path.relative_to(ROOT) if ROOT in path.parents else path


def extracted_core():
    """The core that sign-off simulates, extracted from the drawn layout.

    A missing or stale extraction stops the run, so that a figure never comes from the schematic by default.
    """
    if not EXTRACTED_CORE.is_file():
        raise UsageError(f"{shown(EXTRACTED_CORE)} is missing; run make layout, then signoff extract signoff/core.toml core")
    for source in EXTRACTED_FROM:
        if source.is_file() and source.stat().st_mtime > EXTRACTED_CORE.stat().st_mtime:
            raise UsageError(f"{shown(EXTRACTED_CORE)} is older than {shown(source)}; "
                             "run make layout, then signoff extract signoff/core.toml core")
    text = EXTRACTED_CORE.read_text()
    if ports(text, EXTRACTED_CORE.name) != ports(SCHEMATIC_CORE.read_text(), SCHEMATIC_CORE.name):
        raise UsageError(f"{shown(EXTRACTED_CORE)} does not have the name and ports of {shown(SCHEMATIC_CORE)}")
    return text


def expand(text, folder, view="extracted", depth=0):
    """The deck with $ROOT filled in and the project's own includes read in, as sign-off reads it.

    In the extracted view the core's schematic is replaced by its extracted netlist, as at sign-off.
    """
    if depth > 10:
        raise UsageError("the project's includes nest more than ten deep")
    lines = []
    for line in text.replace("$ROOT", str(ROOT)).split("\n"):
        match = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.I)
        path = (folder / match[1]).resolve() if match else None
        if path == SCHEMATIC_CORE and view == "extracted":
            lines.append(extracted_core())
        elif path and ROOT in path.parents:
            lines.append(expand(path.read_text(), path.parent, view, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def post_command(bench):
    for entry in tomllib.loads(CONFIG.read_text()).get("bench", []):
        if entry["name"] == bench:
            return entry.get("post")
    raise UsageError(f"signoff/slarim.toml has no bench named {bench}")


def write_deck(bench, corner_name, seed=None, folder=None, deck=None, params=(), view="extracted"):
    """The run folder with its run.sp and .spiceinit, and the bench's post command."""
    corner = corner_of(corner_name)
    view_of(view)
    post = None if deck else post_command(bench)
    deck = Path(deck or ROOT / "benches" / f"{bench}.sp")
    if not deck.is_file():
        raise UsageError(f"there is no bench deck {deck}")
    name = f"{bench}-{corner_name}" + (f"-seed{seed}" if seed else "") + ("-schematic" if view == "schematic" else "")
    folder = Path(folder or ROOT / "build" / "run" / name)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    title, _, body = deck.read_text().partition("\n")
    body = expand(body, deck.parent, view)
    # Same order as at sign-off: the corner's parameters come after the deck's defaults.
    params = [*params, ("vdd", corner["vdd"]), *corner.get("params", {}).items()]
    text = f"{title}\n{header(corner, seed)}{body}\n" + "".join(f".param {name}={value}\n" for name, value in params) + ".end\n"
    (folder / "run.sp").write_text(text)
    return folder, post


def run(bench, corner_name, seed=None, folder=None, deck=None, params=(), view="extracted"):
    folder, post = write_deck(bench, corner_name, seed, folder, deck, params, view)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2", "ROOT": str(ROOT)}
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment)
    text = (folder / "run.log").read_text(errors="replace")
    if done.returncode or re.search(r"(?m)^(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|Cannot open shared library|failed to load", text):
        raise RuntimeError(f"ngspice failed on {bench} at {corner_name}; see {folder / 'run.log'}")
    if post:
        environment |= {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner_name, "SIGNOFF_SEED": str(seed or "")}
        done = subprocess.run(post, shell=True, cwd=ROOT, env=environment, capture_output=True, text=True)
        (folder / "post.log").write_text(done.stdout + done.stderr)
        if done.returncode:
            raise RuntimeError(f"the post script of {bench} failed; see {folder / 'post.log'}")
        text += done.stdout
    return folder, text


def bench_entry(bench):
    for entry in tomllib.loads(CONFIG.read_text()).get("bench", []):
        if entry["name"] == bench:
            return entry
    raise UsageError(f"signoff/slarim.toml has no bench named {bench}")


def run_command(bench, corner_name, folder=None):
    """A command bench at a corner, given the header and the cells' netlist as sign-off gives them.

    The core comes from its extraction and every other cell from its schematic. Returns the folder
    and what the command printed; a command that fails raises.
    """
    corner = corner_of(corner_name)
    entry = bench_entry(bench)
    if "command" not in entry:
        raise UsageError(f"the {bench} bench is a deck, not a command")
    folder = Path(folder or ROOT / "build" / "run" / f"{bench}-{corner_name}")
    folder.mkdir(parents=True, exist_ok=True)
    cells = [extracted_core() if cell == "core" else (ROOT / "spice" / f"{cell}.cir").read_text()
             for cell in entry.get("cell", [])]
    (folder / "header.spice").write_text(header(corner, None))
    (folder / "cells.spice").write_text("\n".join(cells) + "\n")
    environment = os.environ | {
        "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
        "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner_name, "SIGNOFF_PROCESS": corner["process"],
        "SIGNOFF_VDD": str(corner["vdd"]), "SIGNOFF_TEMP": str(corner["temp"]), "SIGNOFF_SEED": "",
        **{f"SIGNOFF_{name.upper()}": str(value) for name, value in corner.get("params", {}).items()}}
    done = subprocess.run(entry["command"], shell=True, cwd=ROOT, env=environment, capture_output=True, text=True)
    (folder / "command.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise RuntimeError(f"the {bench} bench failed at {corner_name}: {done.stderr.strip()[-500:]}")
    return folder, done.stdout


def figures(text):
    found = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", text):
        found[name.lower()] = float(value)
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--seed", default=None)
    parser.add_argument("--out", default=None)
    parser.add_argument("--view", default="extracted")
    args = parser.parse_args()
    try:
        folder, text = run(args.bench, args.corner, seed_of(args.seed), args.out, view=args.view)
    except (UsageError, RuntimeError) as error:
        sys.exit(f"error: {error}")
    for name, value in figures(text).items():
        print(f"{name} = {value:.6g}")
    print(f"log: {folder / 'run.log'}")


if __name__ == "__main__":
    main()
