#!/usr/bin/env python3
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure

CELL = "bias"
SWEEP = "ac dec 50 1k 100g"
LEAST_TAIL_MA = 0.5

# Kit devices whose second node is an input: hv MOS gates and npn13G2 bases.
INPUT_DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos", "npn13g2")

# BIAS LOADS
# The core tails, the row level feeds and the buffer and DAC reference diodes, as the start-up
# bench loads them. The match's 1 pF local return is added on bias_rf because it sits on the
# replica follower's output, inside the replica loop.
FIXTURE = """\
vcc vcc 0 {vdd}
xbias vcc 0 tail bias_i bias_q bias_rf buf_ref dac_ref loop_drive loop_sense bias

vtail_collector tail_collector 0 0.75
xtail1 tail_collector tail tail_emitter1 0 npn13G2 Nx=2
xtail_degen1 tail_emitter1 0 0 rppd w=10u l=1.1u
xtail2 tail_collector tail tail_emitter2 0 npn13G2 Nx=2
xtail_degen2 tail_emitter2 0 0 rppd w=10u l=1.1u

xfeed_i bias_i row_i 0 rppd w=1u l=7.51u
iload_i row_i 0 16u
xfeed_q bias_q row_q 0 rppd w=1u l=7.51u
iload_q row_q 0 16u
iload_rf bias_rf 0 16u
xmatch_return bias_rf 0 cap_cmim w=26u l=26u

xbuf_diode buf_ref buf_ref 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdac_diode dac_ref dac_ref 0 0 sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cdac_wire dac_ref 0 20f

.nodeset v(xbias.core_base)=0.76 v(xbias.core_gate)=1.76
"""

PROBE_SAVE = "@q.xtail1.qnpn13g2[ic] @q.xtail2.qnpn13g2[ic]"
PROBE_TAIL = "@q.xtail1.qnpn13g2[ic] + @q.xtail2.qnpn13g2[ic]"


# Log lines of an analysis that did not finish. A singular matrix is only a warning when gmin or
# source stepping then completes, so it is judged by what follows it.
FAILURES = ("source stepping failed", "simulation(s) aborted", "iteration limit reached",
            "Timestep too small", "Transient op failed", "Error")
RECOVERED = ("gmin stepping completed", "source stepping completed")


class StabilityError(Exception):
    pass


# NETLIST

def logical_lines(text):
    """Netlist lines with continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def find_cell(lines, cell):
    """Index of the .subckt line of cell and of its .ends."""
    start = None
    for index, line in enumerate(lines):
        words = line.lower().split()
        if len(words) >= 2 and words[0] == ".subckt" and words[1] == cell.lower():
            start = index
        elif start is not None and words and words[0] == ".ends":
            return start, index
    raise StabilityError(f"the netlist holds no subcircuit {cell}")


def input_node(words):
    """Position of the input node on an instance line, or None."""
    name = words[0].lower()
    if name.startswith(("g", "e")) and len(words) >= 5:
        return [3]
    if name.startswith("x"):
        model = [word.lower() for word in words[1:] if "=" not in word][-1:]
        if model and model[0] in INPUT_DEVICES:
            return [2]
    return None


def open_loop(text, cell, net):
    """The netlist with the loop through net opened between its drivers and the inputs that it feeds.

    The inputs move to a new port loop_sense and net itself becomes the port loop_drive.
    """
    net = net.lower()
    lines = logical_lines(text)
    start, end = find_cell(lines, cell)
    header = lines[start].split()
    if net in [word.lower() for word in header[2:]]:
        raise StabilityError(f"{net} is a port of {cell}, not a net inside it")

    found = False
    moved = 0
    body = []
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0].startswith("*"):
            body.append(line)
            continue
        nodes = input_node(words)
        if net in [word.lower() for word in words[1:]]:
            found = True
        for position in nodes or []:
            if words[position].lower() == net:
                words[position] = "loop_sense"
                moved += 1
        body.append(" ".join(words))
    if not found:
        raise StabilityError(f"{cell} has no net {net}")
    if not moved:
        raise StabilityError(f"{net} drives no gate, base or controlled source in {cell}, so no loop can be opened there")

    renamed = [" ".join("loop_drive" if word.lower() == net else word for word in line.split()) for line in body]
    subckt = " ".join(header + ["loop_drive", "loop_sense"])
    return "\n".join(lines[:start] + [subckt] + renamed + lines[end:]) + "\n"


# LOOP GAIN

def loop_gain(voltage_run, current_run):
    """Loop gain by Tian's method from the two injections.

    Each run holds complex arrays drive (the net's driver side), sense (its inputs) and probe (the
    current of the series source, which flows out of the inputs). The voltage run has 1 V in the
    series source, the current run 1 A into the driver side.
    """
    forward = -voltage_run["drive"] / voltage_run["sense"]
    into_inputs = -current_run["probe"]
    into_drivers = 1 - into_inputs
    return (forward * into_drivers - into_inputs) / (forward * into_inputs + into_drivers + 2 * into_inputs)


def phase_margin(frequency, gain, static_gain):
    """Least phase margin in degrees over the unity-gain crossings, and the frequency of that crossing.

    The phase at each crossing is taken between -360 and 0 degrees. The sign of the loop comes from
    static_gain, the loop gain from two operating points, because the kit's self-heating npn gives
    the .ac run a wrong low-frequency gain, with the wrong sign at fast, below about 100 kHz.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise StabilityError("the sweep must hold rising frequencies")
    if not np.all(np.isfinite(gain)) or not math.isfinite(static_gain):
        raise StabilityError("the loop gain holds a value that is not finite")
    if static_gain < 0:
        raise StabilityError(f"the static loop gain is {static_gain:.3g}, which is positive feedback")
    if static_gain <= 1:
        raise StabilityError(f"the static loop gain is {static_gain:.3g}, so its crossover is not found")

    level = np.log(np.abs(gain))
    crossing = np.nonzero((level[:-1] > 0) & (level[1:] <= 0) | (level[:-1] <= 0) & (level[1:] > 0))[0]
    if not len(crossing):
        raise StabilityError(f"the loop gain never crosses 1 from {frequency[0]:g} to {frequency[-1]:g} Hz, so its crossover is not found")

    margins = []
    for index in crossing:
        share = level[index] / (level[index] - level[index + 1])
        logf = math.log(frequency[index]) + share * (math.log(frequency[index + 1]) - math.log(frequency[index]))
        step = np.angle(gain[index + 1] / gain[index])
        angle = np.angle(gain[index]) + share * step
        lag = math.degrees(angle) % 360 - 360
        margins.append((180 + lag, math.exp(logf)))
    return min(margins)


# SIMULATION

STEP_VOLTS = 1e-3
STEP_AMPS = 1e-6


def deck(header, netlist, fixture, save="", tail=""):
    lines = [f"Loop gain of {CELL}", f".include {header}", f".include {netlist}", fixture,
             "vprobe loop_sense loop_drive dc 0 ac 1",
             "iinject 0 loop_drive dc 0 ac 0",
             ".control",
             "set numdgt=12",
             f"save v(loop_drive) v(loop_sense) i(vprobe) {save}",
             "op"]
    if tail:
        lines += [f"let tail_a = {tail}", "print tail_a"]

    # STATIC INJECTIONS
    lines += ["let drive = v(loop_drive)", "let sense = v(loop_sense)", "let probe = i(vprobe)",
              f"alter vprobe dc = {STEP_VOLTS}", "op",
              f"let voltage_drive = (v(loop_drive) - op1.drive) / {STEP_VOLTS}",
              f"let voltage_sense = (v(loop_sense) - op1.sense) / {STEP_VOLTS}",
              f"let voltage_probe = (i(vprobe) - op1.probe) / {STEP_VOLTS}",
              "print voltage_drive voltage_sense voltage_probe",
              "alter vprobe dc = 0", f"alter iinject dc = {STEP_AMPS}", "op",
              f"let current_drive = (v(loop_drive) - op1.drive) / {STEP_AMPS}",
              f"let current_sense = (v(loop_sense) - op1.sense) / {STEP_AMPS}",
              f"let current_probe = (i(vprobe) - op1.probe) / {STEP_AMPS}",
              "print current_drive current_sense current_probe",
              "alter iinject dc = 0"]

    # SWEPT INJECTIONS
    lines += [SWEEP,
              "wrdata voltage.txt v(loop_drive) v(loop_sense) i(vprobe)",
              "alter @vprobe[acmag]=0",
              "alter @iinject[acmag]=1",
              SWEEP,
              "wrdata current.txt v(loop_drive) v(loop_sense) i(vprobe)",
              "rusage time",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StabilityError("PDK_ROOT is not set")
    osdi = sorted(Path(root, "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", *(f"osdi {path}" for path in osdi)]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(folder, deck_text, extra_osdi=()):
    """Runs one deck in folder, with more compiled models if given, and returns its log."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    if extra_osdi:
        with open(folder / ".spiceinit", "a") as lines:
            lines.writelines(f"osdi {Path(path).resolve()}\n" for path in extra_osdi)
    (folder / "run.sp").write_text(deck_text)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2"}
    # The messages go to their own file, because ngspice writes them into the middle of printed lines.
    with open(folder / "run.log", "w") as log, open(folder / "messages.log", "w") as messages:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdout=log, stderr=messages)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise StabilityError(f"ngspice failed in {folder} with exit code {result.returncode}")
    check_log(text, folder / "run.log")
    check_log((folder / "messages.log").read_text(errors="replace"), folder / "messages.log")
    return text


def simulate(folder, deck_text):
    """Runs one deck in folder and returns the two runs and the log."""
    text = run_deck(folder, deck_text)
    return read_runs(folder), text


def check_log(text, name="the log"):
    """Fails on an analysis that did not converge or finish, and on a singular matrix that no stepping got past."""
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        for marker in FAILURES:
            if marker in line:
                raise StabilityError(f"ngspice reported '{line.strip()}' at line {number} of {name}")
    for number, line in enumerate(lines, 1):
        if "singular matrix" in line.lower():
            rest = "\n".join(lines[number:]).lower()
            if not any(marker in rest for marker in RECOVERED):
                raise StabilityError(f"the singular matrix at line {number} of {name} was not followed by a completed gmin or source stepping")


def read_runs(folder):
    """The voltage and current injections' .ac runs, each of which must be there in full."""
    names = ["drive", "sense", "probe"]
    return measure.read_complex(folder / "voltage.txt", names), measure.read_complex(folder / "current.txt", names)


def check_started(tail_ma, net):
    if tail_ma is None or not math.isfinite(tail_ma) or tail_ma < LEAST_TAIL_MA:
        raise StabilityError(f"with the loop at {net} open the tail current is {tail_ma} mA, so the bias did not start")


def printed(text, name):
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise StabilityError(f"the run printed no {name}")


def measure_loop(folder, header, netlist_text, net, fixture=FIXTURE, save=PROBE_SAVE, tail=PROBE_TAIL):
    """Phase margin, crossover and tail current of the loop opened at net."""
    opened = open_loop(netlist_text, CELL, net)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(opened)
    (voltage, current), log = simulate(folder, deck(header, folder / "cells.spice", fixture, save, tail))
    if np.any(voltage["frequency"] != current["frequency"]):
        raise StabilityError(f"the two runs in {folder} hold different frequencies")
    static = loop_gain(*({name: np.array([printed(log, f"{run}_{name}")]) for name in ("drive", "sense", "probe")}
                         for run in ("voltage", "current")))[0]
    if abs(static.imag) > 1e-9 * abs(static):
        raise StabilityError(f"the static loop gain in {folder} is not real")
    margin, crossover = phase_margin(voltage["frequency"], loop_gain(voltage, current), static.real)
    tail_ma = 1e3 * printed(log, "tail_a") if tail else None
    return margin, crossover, static.real, tail_ma


def main(arguments):
    if not arguments:
        sys.exit("usage: stability.py NET [NET ...], one high-impedance net of each loop in bias")
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    except KeyError as error:
        sys.exit(f"stability.py: {error.args[0]} is not set")
    try:
        if not netlist.is_file() or not header.is_file():
            raise StabilityError("the header or the netlist is missing")
        text = netlist.read_text()
        for net in arguments:
            open_loop(text, CELL, net)
    except StabilityError as error:
        sys.exit(f"stability.py: {error}")

    # Each loop runs even when another one failed, so that a failure leaves the other's figures.
    margins = []
    failures = []
    for net in arguments:
        try:
            margin, crossover, static, tail_ma = measure_loop(folder / net, header, text, net)
            check_started(tail_ma, net)
        except (StabilityError, measure.MeasureError) as error:
            failures.append(f"{net}: {error}")
            continue
        print(f"{net}_margin_deg = {margin:.4g}")
        print(f"{net}_crossover_mhz = {crossover / 1e6:.4g}")
        print(f"{net}_static_gain_db = {20 * math.log10(static):.4g}")
        print(f"{net}_tail_ma = {tail_ma:.4g}")
        margins.append(margin)
    if failures:
        sys.exit("stability.py: " + "; ".join(failures))
    print(f"phase_margin_deg = {min(margins):.4g}")


if __name__ == "__main__":
    main(sys.argv[1:])
