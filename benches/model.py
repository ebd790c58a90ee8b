#!/usr/bin/env python3
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit, least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import post  # noqa: E402
import stability  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "slarim.va"
RF_HZ = 122.5e9
LO_HZ = 61e9
IF_HZ = 0.5e9
LOW_HZ = 1e6
LO_AVAILABLE = 0.3          # each LO phase's source amplitude; the differential available voltage is the same
HOLD_AMPS = 100e-6          # 0.2 V at each quad base through its 2 kohm resistor, as in the noise bench
IF_LOAD = (1e3, 200e-15)


CPU_SECONDS = {}


class ModelError(Exception):
    pass


# ANALOG TOP
# The blocks as the slarim top joins them, with the quad bases and the loads reachable, so that
# each run can hold, sweep or inject at them. The supplies and logic inputs are the mixer bench's,
# held at their DC values.
TOP = """\
.param code5=1 code4=0 code3=0 code2=0 code1=0 code0=0
.param hold_i=0 hold_q=0 rf_ac=0 lo_i_ac=0 lo_q_ac=0 load_ac=0 out_ac=0 x_ac=0 rf_offset=0 alo=0
{held}
xmatch rfp rfn bp bn bias_rf 0 rfmatch
xlo lo_ip lo_in lo_qp lo_qn bias_i bias_q ip in qp qn 0 lo_input
xcore vcc 0 bp bn ip in qp qn tail loadp loadn core
xbuf vcc 0 loadp loadn ifp ifn buf_ref ifbuf
xbias vcc 0 tail bias_i bias_q bias_rf buf_ref dac_ref bias
xdac vcc 0 loadp loadn d5 d4 d3 d2 d1 d0 d5b d4b d3b d2b d1b d0b dac_ref dac
xup vcc 0 vdd_logic clk busy c5 c4 c3 c2 c1 c0 clk_hv d5 d4 d3 d2 d1 d0 d5b d4b d3b d2b d1b d0b level_up
xcmp vcc 0 ifp ifn clk_hv q qb comparator
xdown vdd_logic 0 qb cmp level_down

* SOURCES
vrfp rf_emfp 0 dc 0 ac {{rf_ac}}
vrfn rf_emfn 0 dc 0 ac {{rf_ac}} 180
rrfp rf_emfp rfp 50
rrfn rf_emfn rfn 50
vlip lo_emfip 0 dc 0 ac {{lo_i_ac}} sin(0 {{alo}} 61g 0 0 0)
vlin lo_emfin 0 dc 0 ac {{lo_i_ac}} 180 sin(0 {{alo}} 61g 0 0 180)
vlqp lo_emfqp 0 dc 0 ac {{lo_q_ac}} sin(0 {{alo}} 61g 0 0 90)
vlqn lo_emfqn 0 dc 0 ac {{lo_q_ac}} 180 sin(0 {{alo}} 61g 0 0 270)
rlip lo_emfip lo_ip 50
rlin lo_emfin lo_in 50
rlqp lo_emfqp lo_qp 50
rlqn lo_emfqn lo_qn 50

* HOLDS, SWEEPS AND INJECTIONS
ihip 0 ip {{hold_i}}
ihin 0 in {{-hold_i}}
ihqp 0 qp {{hold_q}}
ihqn 0 qn {{-hold_q}}
isweep_i in ip dc 0
isweep_q qn qp dc 0
isweep_rf bn bp dc {{rf_offset}}
iload loadn loadp dc 0 ac {{load_ac}}
iout ifn ifp dc 0 ac {{out_ac}}

* IF LOAD
rif ifp ifn 1k
cif ifp ifn 200f
"""

SAVE = ("save v(rfp) v(rfn) v(bp) v(bn) v(ip) v(in) v(qp) v(qn) v(loadp) v(loadn) v(ifp) v(ifn) "
        + " ".join(f"v.xcore.vsense_{device}_{node}#branch" for device, node in
                   (("xq1", "c1"), ("xq2", "c2"), ("xq3", "c1"), ("xq5", "c2"), ("xq3", "x1"), ("xq5", "x2"))))


def sensed(device_one, device_two, node_one, node_two):
    return f"v.xcore.vsense_{device_one}_{node_one}#branch-v.xcore.vsense_{device_two}_{node_two}#branch"


AC_VECTORS = " ".join(["v(bp)-v(bn) v(loadp)-v(loadn) v(ifp)-v(ifn)", sensed("xq1", "xq2", "c1", "c2"),
                       sensed("xq3", "xq5", "c1", "c2"), sensed("xq3", "xq5", "x1", "x2")])
AC_NAMES = ["base", "load", "if", "collector", "q_emitter", "q_collector"]


def held_supplies():
    """The mixer bench's supplies and held logic inputs, at their DC values."""
    text = (ROOT / "benches" / "held.inc").read_text()
    for ramp in (" pwl(0 0 10n {vdd})", " pwl(0 0 10n {vdd_logic})"):
        if ramp not in text:
            raise ModelError(f"benches/held.inc no longer holds the supply ramp '{ramp.strip()}'")
        text = text.replace(ramp, "")
    return text


def corner_params(header):
    """The corner's .param lines, which come after a deck's own defaults, as at sign-off."""
    lines = [line for line in Path(header).read_text().splitlines() if line.lower().startswith(".param")]
    if not lines:
        raise ModelError(f"{header} sets no parameters")
    return lines


def top_deck(title, header, netlist, control, **params):
    lines = [title, f".include {header}", f".include {netlist}", TOP.format(held=held_supplies())]
    lines += [f".param {name}={value}" for name, value in params.items()] + corner_params(header)
    lines += [".control", "set numdgt=12", SAVE, control.strip(), "rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# SIMULATION

def run(folder, deck_text, extra_osdi=()):
    """Runs one deck in its own folder and returns its log; any failed analysis fails the bench."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        return stability.run_deck(folder, deck_text, extra_osdi)
    except stability.StabilityError as error:
        raise ModelError(str(error)) from None
    finally:
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        CPU_SECONDS[Path(folder).name] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def printed(text, name):
    try:
        return stability.printed(text, name)
    except stability.StabilityError as error:
        raise ModelError(str(error)) from None


def one_point(folder, name, columns):
    """The complex values of a one-frequency .ac run, as {column: value}."""
    path = folder / name
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    table = np.loadtxt(path, ndmin=2)
    if table.shape != (1, 3 * len(columns)) or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} does not hold one finite point of {len(columns)} complex values")
    return {column: table[0, 3 * index + 1] + 1j * table[0, 3 * index + 2] for index, column in enumerate(columns)}


# BLOCK RUNS

def injected(netlist, folder):
    """A copy of the netlist whose core has a floating current source across the nodes between its rows,
    and a 0 V source in each RF collector, so that the RF pair's own current can be read."""
    lines = stability.logical_lines(Path(netlist).read_text())
    try:
        start, end = stability.find_cell(lines, "core")
    except stability.StabilityError as error:
        raise ModelError(str(error)) from None
    nodes = {word.lower() for line in lines[start + 1:end] for word in line.split()[1:]}
    for node in ("c1", "c2", "x1", "x2"):
        if node not in nodes:
            raise ModelError(f"the core has no stacked node {node}")
    body = lines[start + 1:end]
    sources = ["iinject_x x2 x1 dc 0 ac {x_ac}"]
    # DEVICE CURRENTS
    # A 0 V source in series with a terminal reads its current: the RF pair's collectors, and the
    # emitter and collector of the Q row device that conducts each side while that row is held.
    for device, position, node in (("xq1", 1, "c1"), ("xq2", 1, "c2"), ("xq3", 3, "c1"), ("xq5", 3, "c2"),
                                   ("xq3", 1, "x1"), ("xq5", 1, "x2")):
        found = [index for index, line in enumerate(body) if line.split() and line.split()[0].lower() == device]
        if len(found) != 1 or body[found[0]].split()[position].lower() != node:
            raise ModelError(f"the core has no single {device} with node {position} on {node}")
        words = body[found[0]].split()
        words[position] = f"{node}_{device}"
        body[found[0]] = " ".join(words)
        sources.append(f"vsense_{device}_{node} {node}_{device} {node} 0")
    path = folder / "injected.spice"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines[:start + 1] + body + sources + lines[end:]) + "\n")
    return path


# Each .ac run of the held top: the source that it drives and its frequencies. The x nodes carry the
# RF moved by the LO, at 61.5 and 183.5 GHz.
SIDEBANDS = (RF_HZ - LO_HZ, RF_HZ + LO_HZ)
HELD_RUNS = (
    ("rf", ("@vrfp[acmag]", "@vrfn[acmag]"), (IF_HZ, RF_HZ)),
    ("load", ("@iload[acmag]",), (LOW_HZ, IF_HZ, RF_HZ, *SIDEBANDS)),
    ("x", ("@i.xcore.iinject_x[acmag]",), (IF_HZ, RF_HZ, *SIDEBANDS)),
    ("out", ("@iout[acmag]",), (IF_HZ,)),
)


def ac_runs(folder, header, netlist, title, runs, vectors, names, **params):
    """.ac runs of the top, each with its own sources at 1 V or 1 A, as {run: {frequency: {name: value}}}."""
    steps = []
    for run_name, sources, frequencies in runs:
        steps += [f"alter {source} = 1" for source in sources]
        for index, frequency in enumerate(frequencies):
            steps += [f"ac lin 1 {frequency:g} {frequency:g}", f"wrdata {run_name}_{index}.txt {vectors}"]
        steps += [f"alter {source} = 0" for source in sources]
    run(folder, top_deck(title, header, injected(netlist, folder), "\n".join(steps), **params))
    return {run_name: {frequency: one_point(folder, f"{run_name}_{index}.txt", names)
                       for index, frequency in enumerate(frequencies)}
            for run_name, _, frequencies in runs}


def held_ac(folder, header, netlist):
    """Match, RF pair and stacked nodes with the quads held, and the load and buffer, each by its own source.

    The RF sources drive 1 V a side in antiphase, so the available differential voltage is 1 V.
    """
    return ac_runs(folder, header, netlist, "Slarim model fit, quads held", HELD_RUNS, AC_VECTORS, AC_NAMES,
                   hold_i=HOLD_AMPS, hold_q=HOLD_AMPS)


# STEERING
# A row steers no current to the loads while the RF pair is balanced, so the pair is put off
# balance by a DC current into its bases. The other row is held.
STEER_OFFSET_AMPS = 0.25e-3


def steering_ac(folder, header, netlist, row):
    """The current that one row steers to the loads against its base voltage, at the IF and at 61 GHz."""
    runs = [("lo", (f"@vl{row}p[acmag]", f"@vl{row}n[acmag]"), (IF_HZ, LO_HZ)),
            ("load", ("@iload[acmag]",), (IF_HZ, LO_HZ))]
    if row == "q":
        runs.append(("x", ("@i.xcore.iinject_x[acmag]",), (IF_HZ, LO_HZ)))
    held = {"hold_q" if row == "i" else "hold_i": HOLD_AMPS}
    return ac_runs(folder, header, netlist, f"Slarim model fit, {row.upper()} row steering", runs,
                   f"v({row}p)-v({row}n) v(loadp)-v(loadn)", ["base", "load"], rf_offset=STEER_OFFSET_AMPS, **held)


def junction_share(result):
    """How much of its base voltage reaches a row's junctions at 61 GHz against the IF."""
    steered = {frequency: result["lo"][frequency]["load"] / result["load"][frequency]["load"] / result["lo"][frequency]["base"]
               for frequency in (IF_HZ, LO_HZ)}
    share = abs(steered[LO_HZ] / steered[IF_HZ])
    if "x" in result:
        upper = {frequency: result["x"][frequency]["load"] / result["load"][frequency]["load"] for frequency in (IF_HZ, LO_HZ)}
        share /= abs(upper[LO_HZ] / upper[IF_HZ])
    return share


def lo_ac(folder, header, netlist):
    """The LO path from each pair of ports to its quad bases at 61 GHz, quads at their bias."""
    vectors = "v(ip)-v(in) v(qp)-v(qn)"
    steps = [f"ac lin 1 {LO_HZ:g} {LO_HZ:g}", f"wrdata lo_i.txt {vectors}",
             "alter @vlip[acmag] = 0", "alter @vlin[acmag] = 0", "alter @vlqp[acmag] = 1", "alter @vlqn[acmag] = 1",
             f"ac lin 1 {LO_HZ:g} {LO_HZ:g}", f"wrdata lo_q.txt {vectors}"]
    run(folder, top_deck("Slarim model fit, LO path", header, netlist, "\n".join(steps), lo_i_ac=1))
    return {row: one_point(folder, f"lo_{row}.txt", ["i", "q"]) for row in ("i", "q")}


def current(device):
    return f"@q.xcore.{device}.qnpn13g2[ic]"


def dc_sweep(folder, header, netlist, source, limit, step, vectors, names, **params):
    devices = sorted({word for vector in vectors for word in re.findall(r"@q\.[\w.]+\[ic\]", vector)})
    steps = [f"save {' '.join(devices)}", f"dc {source} {-limit:g} {limit:g} {step:g}",
             "wrdata sweep.txt " + " ".join(vectors)]
    run(folder, top_deck(f"Slarim model fit, {source} swept", header, netlist, "\n".join(steps), **params))
    return measure.read_wrdata(folder / "sweep.txt", names)


def rf_pair(folder, header, netlist):
    """Differential collector current of the RF pair against its differential base voltage, quads held."""
    vectors = ["v(bp)-v(bn)", f"{current('xq1')}-{current('xq2')}"]
    return dc_sweep(folder, header, netlist, "isweep_rf", 5e-3, 0.25e-3, vectors, ["base", "current"],
                    hold_i=HOLD_AMPS, hold_q=HOLD_AMPS)


def quad(folder, header, netlist, row):
    """Difference and sum of one pair's collector currents in a row, against the row's base voltage."""
    pair, held = {"i": (("xq7", "xq8"), "hold_q"), "q": (("xq3", "xq4"), "hold_i")}[row]
    first, second = (current(device) for device in pair)
    vectors = [f"v({row}p)-v({row}n)", f"{first}-{second}", f"{first}+{second}"]
    return dc_sweep(folder, header, netlist, f"isweep_{row}", 100e-6, 10e-6, vectors, ["base", "difference", "sum"],
                    **{held: HOLD_AMPS})


DAC_CODES = (32, 0, 63)


def dac_points(folder, header, netlist):
    """IF output, its common mode and the supply current at codes 32, 0 and 63, RF and LO off."""
    steps = []
    for code in DAC_CODES:
        steps += [f"alterparam code{bit}={(code >> bit) & 1}" for bit in range(6)]
        steps += ["reset", "op", f"let if_{code} = v(ifp)-v(ifn)", f"let cm_{code} = (v(ifp)+v(ifn))/2",
                  f"let supply_{code} = -i(vcc)", f"print if_{code} cm_{code} supply_{code}"]
    text = run(folder, top_deck("Slarim model fit, trim DAC", header, netlist, "\n".join(steps)))
    return {f"{name}_{code}": printed(text, f"{name}_{code}") for code in DAC_CODES for name in ("if", "cm", "supply")}


LO_OFFSET_WINDOW = (3e-9, 5e-9)


def lo_offset(folder, header, netlist):
    """IF output in mV with the LO running from the operating point and the RF terminated, at code 32."""
    steps = [f"tran 0.5p {LO_OFFSET_WINDOW[1]:g} 0 20p", "wrdata offset.txt v(ifp)-v(ifn)"]
    deck = top_deck("Slarim model fit, LO self-mixing", header, netlist, "\n".join(steps), alo=LO_AVAILABLE)
    # The mixer bench's step control: gear stops on the LO start at some corners.
    run(folder, deck.replace(".control", ".options method=trap\n.control", 1))
    data = measure.read_wrdata(folder / "offset.txt", ["if"])
    return measure.settled("offset_lo_mv", lambda start, end: 1e3 * measure.mean(data["time"], data["if"], start, end),
                           *LO_OFFSET_WINDOW, post.UNTRIMMED_TOLERANCE_MV)


# FIT

def fit_rf_pair(sweep):
    """Slope at zero and voltage scale of i = g v_scale tanh(v / v_scale), with the rms error over the limit.

    The slope is the linear term of a cubic through the points near zero, and is held, so that the
    fit of the scale cannot trade small-signal gain for a better match at the limit.
    """
    voltage, current_a = sweep["base"], sweep["current"]
    near = np.abs(voltage) < 0.3 * np.max(np.abs(voltage))
    if np.count_nonzero(near) < 5:
        raise ModelError("the RF pair's sweep holds too few points near zero")
    slope = np.polyfit(voltage[near], current_a[near], 3)[2]
    if not slope > 0:
        raise ModelError(f"the RF pair's current falls with its base voltage (slope {slope:g} S)")
    form = lambda v, scale: slope * scale * np.tanh(v / scale)  # noqa: E731
    (scale,), _ = curve_fit(form, voltage, current_a, p0=(np.max(np.abs(current_a)) / slope,))
    error = math.sqrt(np.mean((form(voltage, scale) - current_a) ** 2)) / abs(slope * scale)
    return slope, abs(scale), error


def second_order(frequencies, corner, quality):
    """Complex response of a second-order low-pass with unit gain at DC."""
    ratio = np.asarray(frequencies, dtype=float) / corner
    return 1 / (1 - ratio ** 2 + 1j * ratio / quality)


def fit_response(frequencies, transfer):
    """Corner, quality and delay of transfer = exp(-j 2 pi f delay) times a second-order low-pass.

    The three are fitted together to the complex logarithm of the transfer, its level in nepers
    and its phase in radians, with the delay held at zero or more. Returns them with the largest
    errors, in dB and degrees.
    """
    frequencies, transfer = np.asarray(frequencies, dtype=float), np.asarray(transfer, dtype=complex)
    level = np.log(np.abs(transfer))
    phase = np.unwrap(np.angle(transfer))
    if not level[-1] < 0:
        raise ModelError(f"the nodes between the rows pass {20 * level[-1] / math.log(10):.3f} dB above their IF "
                         f"value at {frequencies[-1] / 1e9:g} GHz, so no low-pass fits")

    def response(values):
        log_corner, quality, delay = values
        return second_order(frequencies, 10 ** log_corner, quality) * np.exp(-2j * math.pi * frequencies * delay * 1e-12)

    def residual(values):
        model_level = np.log(np.abs(response(values)))
        model_phase = np.unwrap(np.angle(response(values)))
        return np.concatenate((model_level - level, model_phase - phase))

    start = (math.log10(frequencies[-1] / math.sqrt(math.exp(-2 * level[-1]) - 1)), 0.6, 0.5)
    found = least_squares(residual, start, bounds=([9, 0.2, 0], [13, 3, 10]))
    if not found.success:
        raise ModelError(f"the low-pass of the nodes between the rows did not fit: {found.message}")
    errors = residual(found.x)
    log_corner, quality, delay = found.x
    level_error = 20 / math.log(10) * float(np.max(np.abs(errors[:len(frequencies)])))
    phase_error = math.degrees(float(np.max(np.abs(errors[len(frequencies):]))))
    return 10 ** log_corner, quality, 1e-12 * delay, level_error, phase_error


def fit_steering(sweep):
    """Scale of share = tanh(v / scale), with the rms error of the share."""
    if np.any(sweep["sum"] <= 0):
        raise ModelError("a quad pair carries no current in its sweep")
    voltage, share = sweep["base"], sweep["difference"] / sweep["sum"]
    near = np.abs(voltage) < 0.2 * np.max(np.abs(voltage))
    slope = np.polyfit(voltage[near], share[near], 1)[0]
    if not slope > 0:
        raise ModelError(f"a quad steers against its base voltage (slope {slope:g} /V)")
    (scale,), _ = curve_fit(lambda v, scale: np.tanh(v / scale), voltage, share, p0=(1 / slope,))
    return abs(scale), math.sqrt(np.mean((np.tanh(voltage / scale) - share) ** 2))


def loaded_share(r_if):
    """Share of the model's own IF voltage that reaches the bench's 1 kohm load at DC."""
    return IF_LOAD[0] / (IF_LOAD[0] + 2 * r_if)


def parallel(*impedances):
    return 1 / sum(1 / impedance for impedance in impedances)


def fit(folder, header, netlist):
    """The model's parameters and the fit's own checks, from block runs that hold no conversion gain."""
    ac = held_ac(folder / "held_ac", header, netlist)
    lo = lo_ac(folder / "lo_ac", header, netlist)
    pair = rf_pair(folder / "rf_pair", header, netlist)
    quads = {row: quad(folder / f"quad_{row}", header, netlist, row) for row in ("i", "q")}
    junction = {row: junction_share(steering_ac(folder / f"steer_{row}", header, netlist, row)) for row in ("i", "q")}
    dac = dac_points(folder / "dac", header, netlist)
    offset_lo_mv = lo_offset(folder / "lo_offset", header, netlist)

    # STACKED NODES
    # Each transfer is the current that reaches the loads, the open load voltage over the load
    # impedance, against the current that enters the stack. The floating sources count half the
    # differential current, as the load's own impedance does. The RF collectors carry 122.5 GHz
    # alone, so their share at that frequency is a constant of gm_rf, and only the nodes between
    # the rows, which carry both sidebands, keep a low-pass.
    impedance = {frequency: values["load"] for frequency, values in ac["load"].items()}
    upper = {frequency: values["load"] / impedance[frequency] for frequency, values in ac["x"].items()}
    upper = {frequency: value / upper[IF_HZ] for frequency, value in upper.items()}
    f_x, q_x, t_x, f_x_error, t_x_error = fit_response([RF_HZ, *SIDEBANDS], [upper[frequency] for frequency in (RF_HZ, *SIDEBANDS)])
    stack = {frequency: values["load"] / impedance[frequency] / (values["collector"] / 2)
             for frequency, values in ac["rf"].items()}

    # The lower row's devices pass 122.5 GHz with a phase lag, their transit. It comes after the
    # row's switching, so it delays both sidebands as well. The RF collector node ahead of them
    # carries the RF alone, so its share is a constant of gm_rf.
    rf_run = ac["rf"]
    transit = (rf_run[RF_HZ]["q_collector"] / rf_run[RF_HZ]["q_emitter"]) / (rf_run[IF_HZ]["q_collector"] / rf_run[IF_HZ]["q_emitter"])
    node_share = (rf_run[RF_HZ]["q_emitter"] / rf_run[RF_HZ]["collector"]) / (rf_run[IF_HZ]["q_emitter"] / rf_run[IF_HZ]["collector"])
    lower_lag = -float(np.angle(transit))
    if not 0 <= lower_lag < math.pi:
        raise ModelError(f"the lower row shifts 122.5 GHz by {-math.degrees(lower_lag):.1f} degrees")
    t_q = lower_lag / (2 * math.pi * RF_HZ)

    # RF PATH
    # The RF pair's transconductance is its collector current at 122.5 GHz, so that it holds the
    # pair's own roll-off. The DC sweep gives only the voltage scale of its compression.
    base = ac["rf"][RF_HZ]["base"]
    collector_gm = abs(ac["rf"][RF_HZ]["collector"] / base) / 2
    upper_model = abs(second_order(RF_HZ, f_x, q_x))
    gm = collector_gm * abs(stack[RF_HZ]) / upper_model
    gm_dc, v_scale, pair_error = fit_rf_pair(pair)

    # LOAD AND BUFFER
    r_load = abs(impedance[LOW_HZ])
    z_if = abs(impedance[IF_HZ])
    if not z_if < r_load:
        raise ModelError(f"the load is {z_if:.4g} ohm at the IF against {r_load:.4g} ohm at 1 MHz, so no pole fits")
    c_load = math.sqrt((r_load / z_if) ** 2 - 1) / (2 * math.pi * IF_HZ * r_load)
    loaded_gain = ac["load"][IF_HZ]["if"] / ac["load"][IF_HZ]["load"]
    z_bench = parallel(IF_LOAD[0], 1 / (2j * math.pi * IF_HZ * IF_LOAD[1]))
    z_out = 1 / (1 / ac["out"][IF_HZ]["if"] - 1 / z_bench)
    open_gain = abs(loaded_gain * (z_bench + z_out) / z_bench)

    # OFFSET AND DAC
    # The operating points read the output under the IF load, and the model adds these terms ahead
    # of its output resistance, so they are taken back to the open output.
    share = loaded_share(z_out.real / 2)

    # LO PATH AND SWITCHING
    # The quads' bases take the LO from the ports through the coupling capacitors, and each row's
    # junctions take a share of the base voltage that the steering runs give.
    a_lo_i, a_lo_q = abs(lo["i"]["i"]) * junction["i"], abs(lo["q"]["q"]) * junction["q"]
    steer_i, steer_i_error = fit_steering(quads["i"])
    steer_q, steer_q_error = fit_steering(quads["q"])

    parameters = {
        "a_match": abs(base),
        "gm_rf": gm,
        "i_rf_max": gm * v_scale,
        "f_x": f_x,
        "q_x": q_x,
        "t_x": t_x + t_q,
        "a_lo_i": a_lo_i,
        "a_lo_q": a_lo_q,
        "v_steer_i": steer_i,
        "v_steer_q": steer_q,
        "r_load": r_load,
        "c_load": c_load,
        "a_buf": open_gain,
        "r_if": z_out.real / 2,
        "v_if_cm": dac["cm_32"],
        "i_supply": dac["supply_32"],
        "v_offset": dac["if_32"] / share,
        "v_offset_lo": (1e-3 * offset_lo_mv - dac["if_32"]) / share,
        "v_lo_ref": LO_AVAILABLE * math.sqrt((a_lo_i ** 2 + a_lo_q ** 2) / 2),
        "dac_lsb": (dac["if_32"] - dac["if_63"]) / 31 / share,
        "dac_reach": (dac["if_0"] - dac["if_32"]) / share,
    }
    checks = {
        "gm_rf_dc": gm_dc,
        "gm_rf_collector": collector_gm,
        "collector_share": abs(stack[RF_HZ]) / upper_model,
        "junction_i": junction["i"],
        "junction_q": junction["q"],
        "rf_pair_fit_error_pct": 100 * pair_error,
        "f_x_fit_error_db": f_x_error,
        "t_x_fit_error_deg": t_x_error,
        "t_upper_ps": 1e12 * t_x,
        "collector_node_share": abs(node_share),
        "collector_node_lag_deg": -math.degrees(np.angle(node_share)),
        "transit_share": abs(transit),
        "t_lower_ps": 1e12 * t_q,
        "steer_i_fit_error_pct": 100 * steer_i_error,
        "steer_q_fit_error_pct": 100 * steer_q_error,
    }
    return parameters, checks


# MODEL

def compile_model(folder):
    """The model compiled from source with OpenVAF into folder."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "slarim.osdi"
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.is_file():
        raise ModelError(f"OpenVAF did not compile {SOURCE.relative_to(ROOT)}; see {folder / 'openvaf.log'}")
    return target


def model_card(parameters):
    return ".model slarim_model slarim\n" + "".join(f"+ {name}={value:.8g}\n" for name, value in parameters.items())


def read_card(path):
    """The parameters of a card that model_card wrote, as {name: value}."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split()[:3] != [".model", "slarim_model", "slarim"]:
        raise ModelError(f"{path} is not a slarim model card")
    parameters = {}
    for line in lines[1:]:
        match = re.fullmatch(r"\+ (\w+)=([-+0-9.eE]+)", line.strip())
        if not match:
            raise ModelError(f"{path}: can't read '{line}'")
        parameters[match[1]] = float(match[2])
    return parameters


LO_SOURCES = """\
* LO PHASES, 50 OHM EACH
vlip lo_emfip 0 sin(0 {alo} 61g {lo_delay} 0 0)
vlin lo_emfin 0 sin(0 {alo} 61g {lo_delay} 0 180)
vlqp lo_emfqp 0 sin(0 {alo} 61g {lo_delay} 0 90)
vlqn lo_emfqn 0 sin(0 {alo} 61g {lo_delay} 0 270)
rlip lo_emfip lo_ip 50
rlin lo_emfin lo_in 50
rlqp lo_emfqp lo_qp 50
rlqn lo_emfqn lo_qn 50
"""

MODEL_DECK = """\
Slarim model, conversion gain
.param vdd=3.3 vdd_logic=1.2 prf_dbm={prf_dbm} alo={alo} lo_delay=1n rf_delay=1n
.param arf='sqrt(8*100*1e-3*pow(10, prf_dbm/10))/2'
.csparam arf=arf
.csparam lo_delay=lo_delay
{card}
ndut vcc 0 vdd_logic rfp rfn lo_ip lo_in lo_qp lo_qn ifp ifn clk c5 c4 c3 c2 c1 c0 busy cmp slarim_model

* RF, TWO 50 OHM SOURCES IN ANTIPHASE
vrfp rf_emfp 0 sin(0 {{arf}} 122.5g {{rf_delay}} 0 0)
vrfn rf_emfn 0 sin(0 {{arf}} 122.5g {{rf_delay}} 0 180)
rrfp rf_emfp rfp 50
rrfn rf_emfn rfn 50

{lo_sources}
* IF LOAD, SUPPLIES AND RESET CODE
rif ifp ifn 1k
cif ifp ifn 200f
vcc vcc 0 {{vdd}}
vlogic vdd_logic 0 {{vdd_logic}}
vclk clk 0 0
vbusy busy 0 0
vc5 c5 0 {{vdd_logic}}
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0

.control
save v(ifp) v(ifn)
let tran_stop = lo_delay + 7e-9
tran 0.5p $&tran_stop 0 0.5p
wrdata mixer.txt v(ifp)-v(ifn)
echo "arf $&arf" > stimulus.txt
echo "lo_delay $&lo_delay" >> stimulus.txt
.endc
.end
"""


def model_gain(folder, osdi, parameters, prf_dbm=-34, alo=LO_AVAILABLE):
    """The model's conversion gain in dB, read as the mixer bench reads the transistors'."""
    run(folder, MODEL_DECK.format(prf_dbm=prf_dbm, alo=alo, card=model_card(parameters), lo_sources=LO_SOURCES),
        extra_osdi=[osdi])
    data = measure.read_wrdata(folder / "mixer.txt", ["if"])
    levels = post.stimulus(folder, "stimulus.txt")
    window = tuple(levels["lo_delay"] + offset for offset in post.CONVERSION)
    return post.settled_level_db("gain_db", data["time"], data["if"], IF_HZ, window) - measure.db(levels["arf"])


# TRANSISTORS

def top_subcircuit(path):
    lines = path.read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt slarim ")]
    ends = [index for index, line in enumerate(lines) if line.lower().strip() == ".ends slarim"]
    if len(starts) != 1 or len(ends) != 1:
        raise ModelError(f"{path} does not hold the slarim subcircuit once")
    return lines[starts[0]:ends[0] + 1]


def flatten(path, depth=0):
    """A bench deck with the project's includes read in and the top's block includes left to the netlist."""
    if depth > 5:
        raise ModelError(f"the includes of {path} nest too deep")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line, re.I)
        if not match:
            lines.append(line.replace("$ROOT", str(ROOT)))
        elif match[1] == "spice/slarim.cir":
            lines += top_subcircuit(ROOT / match[1])
        else:
            lines += flatten(ROOT / match[1], depth + 1)
    return lines


def transistor_gain(folder, header, netlist):
    """The settled mixer bench at the corner, on the netlist that sign-off gives this bench."""
    title, *body = flatten(ROOT / "benches" / "mixer.sp")
    deck = [title, f".include {header}", f".include {netlist}", *body, *corner_params(header), ".end"]
    run(folder, "\n".join(deck) + "\n")
    return post.mixer(folder)["gain_db"]


# BENCH

def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    except KeyError as error:
        sys.exit(f"model.py: {error.args[0]} is not set")
    try:
        if not header.is_file() or not netlist.is_file():
            raise ModelError("the header or the netlist is missing")
        osdi = compile_model(folder / "openvaf")
        parameters, checks = fit(folder, header, netlist)
        (folder / "model_card.spice").write_text(model_card(parameters))
        gain = model_gain(folder / "model", osdi, parameters)
        transistors = transistor_gain(folder / "mixer", header, netlist)
    except (ModelError, MeasureError, RuntimeError) as error:
        sys.exit(f"model.py: {error}")

    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    for name, value in checks.items():
        print(f"{name} = {value:.4g}")
    print(f"gain_db = {gain:.4f}")
    print(f"transistor_gain_db = {transistors:.4f}")
    print(f"gain_error_db = {abs(gain - transistors):.4f}")
    print(f"cpu_s = {sum(CPU_SECONDS.values()):.1f}")
    for name, seconds in CPU_SECONDS.items():
        print(f"{name}_cpu_s = {seconds:.1f}")


if __name__ == "__main__":
    main()
