#!/usr/bin/env python3
import argparse
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
from measure import MeasureError  # noqa: E402

CONFIG = "signoff/slarim.toml"
LIMITS = ROOT / "signoff" / "slarim.limits.toml"
CORNERS = ("typical", "slow", "fast")
JOBS = 3
POWERS_DBM = tuple(range(-50, -4))
LINEARITY_POINTS_DBM = (-34, -22)
LO_VOLTS = tuple(round(0.1 + 0.025 * step, 3) for step in range(13))
LO_POINTS_V = (0.15, 0.3)
COMPRESSION_DB = 1.0


class RecordError(Exception):
    pass


class NoLine(RecordError):
    pass


# MEASUREMENT

def compression_point(powers, gains):
    """Input power where the gain first falls COMPRESSION_DB below its value at the lowest power, interpolated.

    gains holds None where a run failed. Returns None when the sweep never falls that far. A crossing
    that lies across a failed run can't be placed, so it raises.
    """
    if len(powers) != len(gains) or len(powers) < 2:
        raise RecordError("a compression curve needs two points or more, one gain a power")
    if any(later <= earlier for earlier, later in zip(powers, powers[1:])):
        raise RecordError("the powers of a compression curve must rise")
    for gain in gains:
        if gain is not None and not (isinstance(gain, (int, float)) and math.isfinite(gain)):
            raise RecordError(f"the gain {gain!r} is not a finite number")
    if gains[0] is None:
        raise RecordError(f"the run at {powers[0]:g} dBm failed, so the curve has no small-signal gain")
    target = gains[0] - COMPRESSION_DB
    for index in range(1, len(powers)):
        if gains[index] is None or gains[index] > target:
            continue
        if gains[index - 1] is None:
            raise RecordError(f"the gain falls {COMPRESSION_DB:g} dB across the failed run at {powers[index - 1]:g} dBm")
        share = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
        return powers[index - 1] + share * (powers[index] - powers[index - 1])
    return None


def near_power(point):
    """The whole dBm nearest to the 1 dB point, where the transistors are run."""
    return int(math.floor(point + 0.5))


# SIGNOFF RUNS

def corner_conditions():
    """Temperature and supply of each corner, as the sign-off limits set them."""
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text()).get("corner", [])}
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise RecordError(f"{LIMITS.relative_to(ROOT)} has no corner {', '.join(missing)}")
    return {name: (corners[name]["temp"], corners[name]["vdd"]) for name in CORNERS}


def signoff_sim(arguments, log):
    """Runs signoff sim, echoes and keeps what it prints, and returns that text, the exit code and the command."""
    command = ["signoff", "sim", CONFIG, *arguments]
    log.parent.mkdir(parents=True, exist_ok=True)
    print("$ " + " ".join(command), flush=True)
    with open(log, "w") as output:
        try:
            done = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        except OSError as error:
            raise RecordError(f"can't start signoff: {error}") from None
        lines = []
        for line in done.stdout:
            sys.stdout.write(line)
            output.write(line)
            lines.append(line)
        done.wait()
    return "".join(lines), done.returncode, " ".join(command)


FIGURE = r"\w+=[^,\s]+"


def printed_figures(text, bench, corner, at):
    """The figures that signoff sim printed for one run, as {name: text}, or raises with the reason.

    at is {name: value} and must match the conditions that the run's line names, in any order.
    """
    pattern = re.compile(rf"{re.escape(bench)} {re.escape(corner)}(?P<at>(?: [\w.]+=\S+)*): (?P<rest>.*)")
    for line in text.splitlines():
        match = pattern.fullmatch(line.strip())
        if not match or not same_conditions(match["at"], at):
            continue
        rest = match["rest"].strip()
        listed = re.sub(r" and \d+ more$", "", rest)
        if not re.fullmatch(rf"{FIGURE}(?:, {FIGURE})*", listed):
            raise RecordError(f"the run failed: {rest[:300]}")
        return dict(pair.split("=", 1) for pair in listed.split(", "))
    raise NoLine(f"signoff sim printed no line for {bench} at {corner}, {describe(at)}")


def same_conditions(printed, at):
    found = {}
    for condition in printed.split():
        name, _, value = condition.partition("=")
        try:
            found[name.lower()] = float(value)
        except ValueError:
            return False
    return found.keys() == {name.lower() for name in at} and all(
        math.isclose(found[name.lower()], value, rel_tol=1e-9, abs_tol=1e-12) for name, value in at.items())


def describe(at):
    return ", ".join(f"{name}={value:g}" for name, value in at.items())


def transistor_gain(text, corner, at):
    """The mixer bench's gain_db in dB at one point, or raises with the reason."""
    figures = printed_figures(text, "mixer", corner, at)
    if "gain_db" not in figures:
        raise RecordError("the run printed no gain_db")
    try:
        gain = float(figures["gain_db"])
    except ValueError:
        raise RecordError(f"the run printed gain_db={figures['gain_db']}, which is not a number") from None
    if not math.isfinite(gain):
        raise RecordError(f"the run printed gain_db={figures['gain_db']}")
    return gain


def transistor_points(out, corner, conditions, name, values):
    """The mixer bench at one corner over values of one parameter, as {value: (gain or None, reason)}."""
    temp, vdd = conditions[corner]
    sweep = ",".join(f"{value:g}" for value in values)
    # The corner's own temperature and supply are given again, because the rows at 85 C and at
    # 3.135 V would otherwise add two runs a point at every corner.
    arguments = ["mixer", "--corner", corner, "--at", f"{name}={sweep}", "--at", f"temp={temp:g}", "--at", f"vdd={vdd:g}",
                 "--samples", "0", "-j", str(JOBS), "--out", str(out / f"mixer_{corner}")]
    text, code, command = signoff_sim(arguments, out / f"mixer_{corner}.log")
    found = {}
    for value in values:
        try:
            found[value] = (transistor_gain(text, corner, {name: value, "temp": temp, "vdd": vdd}), "")
        except NoLine as error:
            found[value] = (None, f"{error}, and it exited with code {code}")
        except RecordError as error:
            found[value] = (None, str(error))
    return found, command


def fit(out):
    """Fits the model at every corner; returns {corner: (parameters or None, reason)} and the command."""
    arguments = ["model", "--corner", ",".join(CORNERS), "--samples", "0", "-j", str(JOBS), "--out", str(out / "fit")]
    text, code, command = signoff_sim(arguments, out / "fit.log")
    cards = {}
    for corner in CORNERS:
        try:
            cards[corner] = (model.read_card(out / "fit" / "spec" / "model" / corner / "model_card.spice"), "")
        except model.ModelError as error:
            said = [line.strip() for line in text.splitlines() if line.startswith(f"model {corner}")]
            cards[corner] = (None, f"the fit left no card ({error}); signoff sim exited with code {code}"
                                   + (f" and printed '{said[0][:200]}'" if said else ""))
    return cards, command


def model_sweep(out, cards, name, values):
    """The model's gain at every corner over values of prf_dbm or alo, as {corner: {value: (gain or None, reason)}}."""
    try:
        osdi = model.compile_model((out / "openvaf").resolve())
        reason = ""
    except model.ModelError as error:
        osdi, reason = None, str(error)
    sweeps = {}
    for corner in CORNERS:
        parameters, fit_reason = cards[corner]
        sweeps[corner] = {}
        for value in values:
            if parameters is None or osdi is None:
                sweeps[corner][value] = (None, fit_reason or reason)
                continue
            folder = (out / "model" / corner / f"{name}_{value:g}").resolve()
            try:
                gain = model.model_gain(folder, osdi, parameters, **{name: value})
                sweeps[corner][value] = (gain, "")
            except (model.ModelError, MeasureError, RuntimeError) as error:
                sweeps[corner][value] = (None, str(error))
    return sweeps


# RECORDS

def cell(found):
    gain, _ = found
    return "failed" if gain is None else f"{gain:.2f} dB"


def difference(model_found, transistor_found):
    if model_found[0] is None or transistor_found[0] is None:
        return ""
    return f"{model_found[0] - transistor_found[0]:+.2f} dB"


def failures(groups):
    """Rows of the failed runs, from (source, corner, condition, (gain, reason)) entries."""
    rows = [f"| {source} | {corner} | {condition} | {reason} |" for source, corner, condition, (gain, reason) in groups
            if gain is None]
    if not rows:
        return ["Every run gave its gain."]
    return ["| Source | Corner | Condition | Reason |", "|---|---|---|---|", *rows]


def header(script_command, commit, title):
    return [f"Generated by tools/model_records.py from the runs of `{script_command}` on commit {commit}; do not edit.", "",
            f"# {title}", ""]


def linearity_report(sweeps, points, near, commands, script_command, commit):
    lines = header(script_command, commit, "Model linearity record")
    lines += ["The Verilog-A model is fitted at each corner by the model bench, which runs the blocks with the "
              "extracted core. Its conversion gain is then read as the mixer bench reads it, with the LO at "
              "0.3 V a phase and the RF power stepped from -50 to -5 dBm in 1 dB steps. The input 1 dB "
              "compression point is the power where the model's gain first falls 1 dB below its value at "
              "-50 dBm, interpolated linearly between the two sweep points around it. The transistor gains come "
              "from the sign-off's mixer bench with the extracted core, at -34 and -22 dBm and at the whole dBm "
              "nearest the model's 1 dB point.", "",
              "| Corner | Model gain at -50 dBm | Model input 1 dB point |", "|---|---|---|"]
    for corner in CORNERS:
        point = near[corner]
        said = "not found" if point["reason"] else "above -5 dBm" if point["p1db"] is None else f"{point['p1db']:.2f} dBm"
        lines.append(f"| {corner} | {cell(sweeps[corner][POWERS_DBM[0]])} | {said} |")

    lines += ["", "## Model against the transistors", "",
              "| Corner | RF power | Model gain | Transistor gain, extracted core | Model minus transistors |",
              "|---|---|---|---|---|"]
    groups = [("model", corner, "1 dB point", (None, near[corner]["reason"])) for corner in CORNERS if near[corner]["reason"]]
    for corner in CORNERS:
        for power, found in points[corner].items():
            modelled = sweeps[corner].get(power) or (None, "the power lies outside the model sweep")
            label = f"{power} dBm" + (", nearest the 1 dB point" if power == near[corner]["power"] else "")
            lines.append(f"| {corner} | {label} | {cell(modelled)} | {cell(found)} | {difference(modelled, found)} |")
            groups.append(("transistors", corner, f"{power} dBm", found))
        if near[corner]["power"] is None:
            reason = near[corner]["reason"] or "the model does not compress by 1 dB up to -5 dBm"
            lines.append(f"| {corner} | near the 1 dB point | | failed | |")
            groups.append(("transistors", corner, "near the 1 dB point", (None, reason)))

    lines += ["", "## Model gain against RF power", "", "| RF power | " + " | ".join(CORNERS) + " |",
              "|---" * (len(CORNERS) + 1) + "|"]
    for power in POWERS_DBM:
        lines.append(f"| {power} dBm | " + " | ".join(cell(sweeps[corner][power]) for corner in CORNERS) + " |")
        groups += [("model", corner, f"{power} dBm", sweeps[corner][power]) for corner in CORNERS]

    lines += ["", "## Failed runs", "", *failures(groups), "", "## Runs", "", *[f"- `{command}`" for command in commands], ""]
    return "\n".join(lines)


def lo_report(sweeps, points, commands, script_command, commit):
    lines = header(script_command, commit, "Model LO drive record")
    lines += ["The Verilog-A model is fitted at each corner by the model bench, which runs the blocks with the "
              "extracted core. Its conversion gain is read as the mixer bench reads it, at -34 dBm RF, with the "
              "source amplitude of each LO phase (alo) stepped from 100 to 400 mV in 25 mV steps. The "
              "transistor gains come from the sign-off's mixer bench with the extracted core at 150 and 300 mV.", "",
              "| Corner | LO amplitude | Model gain | Transistor gain, extracted core | Model minus transistors |",
              "|---|---|---|---|---|"]
    groups = []
    for corner in CORNERS:
        for volts, found in points[corner].items():
            modelled = sweeps[corner].get(volts) or (None, "the amplitude lies outside the model sweep")
            lines.append(f"| {corner} | {1e3 * volts:.0f} mV | {cell(modelled)} | {cell(found)} | {difference(modelled, found)} |")
            groups.append(("transistors", corner, f"{1e3 * volts:.0f} mV", found))

    lines += ["", "## Model gain against LO amplitude", "", "| LO amplitude | " + " | ".join(CORNERS) + " |",
              "|---" * (len(CORNERS) + 1) + "|"]
    for volts in LO_VOLTS:
        lines.append(f"| {1e3 * volts:.0f} mV | " + " | ".join(cell(sweeps[corner][volts]) for corner in CORNERS) + " |")
        groups += [("model", corner, f"{1e3 * volts:.0f} mV", sweeps[corner][volts]) for corner in CORNERS]

    lines += ["", "## Failed runs", "", *failures(groups), "", "## Runs", "", *[f"- `{command}`" for command in commands], ""]
    return "\n".join(lines)


# JOBS

def linearity(out, script_command, commit):
    conditions = corner_conditions()
    cards, fit_command = fit(out)
    sweeps = model_sweep(out, cards, "prf_dbm", POWERS_DBM)
    commands, points, near = [fit_command], {}, {}
    for corner in CORNERS:
        gains = [sweeps[corner][power][0] for power in POWERS_DBM]
        try:
            p1db, reason = compression_point(list(POWERS_DBM), gains), ""
        except RecordError as error:
            p1db, reason = None, str(error)
        power = None if p1db is None else near_power(p1db)
        near[corner] = {"p1db": p1db, "power": power, "reason": reason}
        powers = list(dict.fromkeys([*LINEARITY_POINTS_DBM, *([power] if power is not None else [])]))
        points[corner], command = transistor_points(out, corner, conditions, "prf_dbm", powers)
        commands.append(command)
    return linearity_report(sweeps, points, near, commands, script_command, commit), [sweeps, points, near]


def lo(out, script_command, commit):
    conditions = corner_conditions()
    cards, fit_command = fit(out)
    sweeps = model_sweep(out, cards, "alo", LO_VOLTS)
    commands, points = [fit_command], {}
    for corner in CORNERS:
        points[corner], command = transistor_points(out, corner, conditions, "alo", LO_POINTS_V)
        commands.append(command)
    return lo_report(sweeps, points, commands, script_command, commit), [sweeps, points]


def failed_count(results):
    sweeps, points = results[0], results[1]
    count = sum(gain is None for corner in sweeps.values() for gain, _ in corner.values())
    count += sum(gain is None for corner in points.values() for gain, _ in corner.values())
    if len(results) > 2:
        count += sum(entry["power"] is None or bool(entry["reason"]) for entry in results[2].values())
    return count


def commit_of(root):
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if done.returncode:
        raise RecordError(f"git rev-parse failed: {done.stderr.strip()}")
    dirty = subprocess.run(["git", "diff", "--quiet", "HEAD"], cwd=root).returncode
    return done.stdout.strip() + ("-dirty" if dirty else "")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("job", choices=("linearity", "lo"))
    parser.add_argument("out", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--command", required=True)
    args = parser.parse_args()
    try:
        commit = commit_of(ROOT)
        text, results = {"linearity": linearity, "lo": lo}[args.job](args.out, args.command, commit)
    except RecordError as error:
        sys.exit(f"model_records.py: {error}")
    args.output.write_text(text)
    failed = failed_count(results)
    if failed:
        sys.exit(f"model_records.py: {failed} runs failed; {args.output} lists them")


if __name__ == "__main__":
    main()
