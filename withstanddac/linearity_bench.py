"""The linearity bench: every code on the transistors, and the model's parameters from the same netlist and seed."""

import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import linearity, model
from .linearity import CODES, endpoint, worst
from .records import RecordError, read_table, report
from .waveforms import half_swing_time, window_mean

ROOT = Path(__file__).resolve().parent.parent
CONNECTING_LEVEL = ROOT / "cells" / "dac_analog.spice"
STATIC_FIXTURE = ROOT / "benches" / "static.spice"
STEP_FIXTURE = ROOT / "benches" / "model_step.spice"
SWEEP_DECK = ROOT / "benches" / "linearity.sp"
UNIT_CELL = ROOT / "cells" / "unit_cell.spice"
CORE = "dac_core"
OUT_CASCODE = "i(v.xdut.vocas)"
OUT_STAGE, OUT_INSTANCE = "out_stage", "xout"
# the out cascode by its nets in out_stage: gate, and the two ends of its channel
OUT_CASCODE_NETS = ("vgo", "iout", "obus")
SENSE_TOLERANCE = 1e-9

# the load's top is lifted this far above the supply to read the output conductance
LIFT = 0.1
OPERATING_POINTS = (("zero", 0, 0.0), ("ladder", 31, 0.0), ("thermometer", 224, 0.0), ("full", 255, 0.0), ("lifted", 255, LIFT))
NOISE_CODE = 128

# steps of the transient deck, each edge 100 ps long
UP_EDGE, DOWN_EDGE, STOP = 1.05e-9, 8.05e-9, 15e-9
SETTLED = 1e-9

# devices whose mismatch draws every deck prints: one in the first block, one in the last that stays a
# schematic, and a ladder dummy of the drawn core
DRAWN = ("@m.xdut.xbias.xmin.msky130_fd_pr__nfet_01v8[delvto]", "@m.xdut.xldrv0.xmp4.msky130_fd_pr__pfet_01v8[delvto]")

SIMULATION_ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                              r"is not available|can't evaluate|undefined parameter|unable to open|transient op|"
                              r"^warning from checkvalid|too (few|many) parameters|singular matrix")


class BenchError(RuntimeError):
    """A simulation that failed or an output that can't be read."""


# netlist

def subcircuits(text):
    """{name: (ports, element lines)} of every .subckt in a SPICE text, continuation lines joined."""
    lines = re.sub(r"\n\+", " ", text.replace("\r", "")).split("\n")
    found, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = found.setdefault(words[1].lower(), (ports, []))
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] in "xm":
            current[1].append([word.lower() for word in re.sub(r"\s*=\s*", "=", line).split() if word[0] != "$"])
    return found


def flatten(circuits, name, path=(), nets=None):
    """Yield (path, model, nets) for every kit device under the named subcircuit, nets as the top of name sees them."""
    ports, elements = circuits[name]
    nets = nets or {port: port for port in ports}
    for words in elements:
        words = [word for word in words if "=" not in word]
        instance, model_name, pins = words[0], words[-1], words[1:-1]
        local = [nets.get(pin) or ".".join([*path, pin]) for pin in pins]
        if model_name in circuits:
            inner_ports = circuits[model_name][0]
            if len(inner_ports) != len(local):
                raise BenchError(f"{instance} gives {len(local)} nets to the {len(inner_ports)} ports of {model_name}")
            yield from flatten(circuits, model_name, (*path, instance), dict(zip(inner_ports, local)))
        elif model_name.startswith("sky130_fd_pr__"):
            yield (*path, instance), model_name, local


def plain(net):
    return net.replace(".", "_")


def role_nets():
    """{role: (gate, first net, second net)}; a role's current is taken from its first net to its second."""
    wanted = {}
    for unit in range(model.UNITS):
        wanted[f"thermometer_out{unit}"] = (f"gp{unit}", "iout", f"src{unit}")
        wanted[f"thermometer_dump{unit}"] = (f"gn{unit}", "dump", f"src{unit}")
    for bit in range(model.BITS):
        wanted[f"ladder_out{bit}"] = (f"lp{bit}", "obus", f"arm{bit}")
        wanted[f"ladder_dump{bit}"] = (f"ln{bit}", "dbus", f"arm{bit}")
    for bit in range(1, model.BITS):
        wanted[f"dummy{bit}"] = (f"xladder_g{bit}", f"xladder_n{bit - 1}", f"xladder_s{bit}")
    wanted["terminator"] = ("vdda", "dbus", "xladder_t0")
    return wanted


ROLES = role_nets()


def roles(devices):
    """{role: [vector of a device's channel current]}.

    Devices are found by their gate and channel nets, so the extracted core (X0, X1 ...) and the
    schematic core are read alike.
    """
    found = {role: [] for role in ROLES}
    for path, model_name, nets in devices:
        if not model_name.startswith("sky130_fd_pr__nfet") or len(nets) != 4:
            continue
        drain, gate, source = map(plain, nets[:3])
        for role, (role_gate, first, second) in ROLES.items():
            if gate == role_gate and {drain, source} == {first, second}:
                found[role].append("@m.xdut.xcore." + ".".join(path) + ".m" + model_name + "[id]")
    if missing := [role for role, members in found.items() if not members]:
        raise BenchError(f"no device in {CORE} for {', '.join(missing)}")
    return found


def fingers(devices, prefix, gate, first, second):
    """Channel-current vectors of every kit nmos with this gate between these two nets, so a drawn block's
    fingers (X0, X1 ...) are found as the schematic's one device is."""
    found = []
    for path, model_name, nets in devices:
        if model_name.startswith("sky130_fd_pr__nfet") and len(nets) == 4:
            drain, device_gate, source = map(plain, nets[:3])
            if device_gate == gate and {drain, source} == {first, second}:
                found.append(prefix + ".".join(path) + ".m" + model_name + "[id]")
    return found


def cascode_fingers(circuits):
    if OUT_STAGE not in circuits:
        raise BenchError(f"the netlist holds no {OUT_STAGE}")
    found = fingers(list(flatten(circuits, OUT_STAGE)), f"@m.xdut.{OUT_INSTANCE}.", *OUT_CASCODE_NETS)
    if not found:
        raise BenchError(f"no device in {OUT_STAGE} with its gate on {OUT_CASCODE_NETS[0]} between {OUT_CASCODE_NETS[1]} and {OUT_CASCODE_NETS[2]}")
    return found


def check_sense(points, count):
    """The sense source and the out cascode's fingers must carry one current at every operating point."""
    for name, point in points.items():
        total = sum(abs(point[f"cascode_finger_{index}"]) for index in range(count))
        if abs(total - point["out_cascode"]) > SENSE_TOLERANCE:
            raise BenchError(f"{name}: the out cascode's {count} fingers carry {total:.6e} A, its sense source {point['out_cascode']:.6e} A")


def node_names(circuits, fixture, devices):
    """{plain name: ngspice node} of the core's nets, followed out through dac_analog to the fixture's xdut."""
    top = next((line.lower().split() for line in fixture.splitlines() if line.lower().startswith("xdut ")), None)
    if top is None or "dac_analog" not in circuits:
        raise BenchError("the fixture has no xdut of dac_analog")
    outside = dict(zip(circuits["dac_analog"][0], top[1:-1]))
    core = next((words for words in circuits["dac_analog"][1] if words[-1] == CORE), None)
    if core is None:
        raise BenchError(f"dac_analog holds no {CORE}")
    ports = dict(zip(circuits[CORE][0], [word for word in core if "=" not in word][1:-1]))
    found = {}
    for _, _, nets in devices:
        for net in nets:
            inner = ports.get(net)
            found[plain(net)] = "xdut.xcore." + net if inner is None else outside.get(inner) or "xdut." + inner
    found["cgate"] = outside["cgate"]
    return found


LADDER_NODES = [f"xladder_n{bit}" for bit in range(model.BITS - 1)] + ["ladder_in"]
SERIES_NODES = [None] + [f"xladder_s{bit}" for bit in range(1, model.BITS)]
PROBED_NETS = ["iout", "dump", "obus", "dbus", "xladder_t0", *LADDER_NODES, *SERIES_NODES[1:], *[f"arm{bit}" for bit in range(model.BITS)],
               *[f"src{unit}" for unit in range(model.UNITS)]]


# decks

def connecting_level():
    """cells/dac_analog.spice less its .include lines: the blocks themselves come from the signoff netlist."""
    return "\n".join(line for line in CONNECTING_LEVEL.read_text().splitlines() if not line.lower().startswith(".include"))


def inline(path):
    """A bench file with its .include lines written out, the connecting level standing in for cells/dac_analog.spice."""
    lines = []
    for line in path.read_text().splitlines()[1:] if path.suffix == ".sp" else path.read_text().splitlines():
        match = re.match(r"(?i)\.include\s+['\"]?([^'\"\s]+)", line)
        if not match:
            lines.append(line)
        elif (path.parent / match[1]).resolve() == CONNECTING_LEVEL:
            lines.append(connecting_level())
        elif (path.parent / match[1]).suffix in (".spice", ".sp") and (path.parent / match[1]).is_file():
            lines.append(inline(path.parent / match[1]))
        else:
            raise BenchError(f"{path}: can't include {match[1]}")
    return "\n".join(lines)


def deck(title, setting, fixture, control):
    return "\n".join([f"* withstanddac linearity bench: {title}", f'.include "{setting.header}"', f'.include "{setting.netlist}"',
                      fixture, ".control", "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end", ""])


def drawn(found):
    return [*DRAWN, found["dummy4"][0].replace("[id]", "[delvto]")]


def draw_lines(name, found):
    vectors = drawn(found)
    return [*(f"let drawn{index} = {vector}" for index, vector in enumerate(vectors)),
            f"wrdata {name}_draws.txt " + " ".join(f"drawn{index}" for index in range(len(vectors)))]


def blocks_fixture():
    # a noiseless transresistance reads the current in the load as the noise output
    return inline(STATIC_FIXTURE) + "\nvdda vdda 0 {vdd}\nhsense noise_sense 0 vload 1"


def blocks_deck(setting, found, nets, cascode):
    probes = {f"v_{net}": f"v({nets[net]})" for net in PROBED_NETS}
    for role, members in found.items():
        probes |= {f"{role}_{index}": vector for index, vector in enumerate(members)}
    probes["out_cascode"] = OUT_CASCODE
    probes |= {f"cascode_finger_{index}": vector for index, vector in enumerate(cascode)}
    probes["gate"] = f"v({nets['cgate']})"
    probes["load"] = "i(vload)"
    control = []
    for name, code, lift in OPERATING_POINTS:
        control += [f"alter vcode dc = {code}", f"alter vload dc = {-lift}", "op",
                    *(f"let {probe} = {vector}" for probe, vector in probes.items()),
                    f"wrdata {name}.txt " + " ".join(probes)]
    # the noise runs last, since it leaves the plot on its spectrum
    control += draw_lines("blocks", found)
    control += [f"alter vcode dc = {NOISE_CODE}", "alter vload dc = 0", "alter @iref[acmag] = 1",
                "noise v(noise_sense) iref dec 10 10k 100meg", "setplot previous", "let density = onoise_spectrum",
                "wrdata noise.txt density"]
    return deck("block parameters at static codes, and the output noise at mid-scale", setting, blocks_fixture(), control), list(probes)


def step_deck(setting, found):
    control = [f"tran 10p {STOP * 1e9:g}n", f"let cascode = {OUT_CASCODE}", "let pin = i(vpin)", "let load = i(vload)",
               "let buses = v(xdut.obus) - v(xdut.dbus)", "wrdata step.txt pin load cascode buses", *draw_lines("step", found)]
    return deck("segment delays, loop settling and load pole, 127 to 128 and back", setting, inline(STEP_FIXTURE), control)


def sweep_deck(setting, found, circuits):
    """benches/linearity.sp, the deck that the core configuration runs, with the draws written beside its record.

    Its own supply parameter is left out, since the header sets the corner's. Its copy of unit 8's stack needs
    the unit cell's schematic, which an extracted core does not carry."""
    lines = [line for line in inline(SWEEP_DECK).splitlines() if not re.match(r"(?i)\.param\s+vdd\s*=", line)]
    if "unit_cell" not in circuits:
        lines.insert(0, f'.include "{UNIT_CELL}"')
    end = next((index for index, line in enumerate(lines) if line.strip().lower() == ".endc"), None)
    if end is None:
        raise BenchError(f"{SWEEP_DECK}: no .endc")
    lines[end:end] = draw_lines("sweep", found)
    return "\n".join(["* withstanddac linearity bench: every code as an operating point", f'.include "{setting.header}"',
                      f'.include "{setting.netlist}"', *lines, ""])


# simulation

class Setting:
    def __init__(self, environment):
        try:
            self.header = Path(environment["SIGNOFF_HEADER"]).resolve()
            self.netlist = Path(environment["SIGNOFF_NETLIST"]).resolve()
            self.folder = Path(environment["SIGNOFF_DIR"]).resolve()
        except KeyError as error:
            raise BenchError(f"{error.args[0]} is not set; signoff runs this bench") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path}: no such file")
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n")


def simulate(setting, name, text):
    path = setting.folder / f"{name}.sp"
    path.write_text(text)
    log = setting.folder / f"{name}.log"
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(setting.folder), OMP_NUM_THREADS="1")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=setting.folder, stdout=out, stderr=subprocess.STDOUT,
                              env=environment, check=False)
    found = SIMULATION_ERROR.search(log.read_text(errors="replace"))
    if done.returncode != 0 or found:
        raise BenchError(f"{name}: ngspice {'exit code ' + str(done.returncode) if done.returncode else found[0].strip()}; see {log}")


def operating_point(setting, name, probes):
    table = read_table(setting.folder / f"{name}.txt", probes)
    if table[probes[0]].size != 1:
        raise BenchError(f"{name}.txt: {table[probes[0]].size} rows where one operating point is expected")
    return {probe: float(values[0]) for probe, values in table.items()}


def check_draws(setting, found):
    """Every deck must have drawn the same mismatch, or the model is not of the transistors that it is compared with."""
    columns = [f"drawn{index}" for index in range(len(drawn(found)))]
    draws = {name: read_table(setting.folder / f"{name}_draws.txt", columns)
             for name in ("blocks", "step", "sweep")}
    first = draws["blocks"]
    for name, table in draws.items():
        for column, values in table.items():
            if abs(values[0] - first[column][0]) > 1e-12 * max(1.0, abs(first[column][0])):
                raise BenchError(f"the {name} deck drew {column} = {values[0]:.6g}, the blocks deck {first[column][0]:.6g}")


# block parameters

def flow(point, found, role):
    """Current of a role from its first net to its second. ngspice gives a drain current that keeps its sign
    when a device conducts from source to drain, so the direction is taken from the potentials."""
    _, first, second = ROLES[role]
    direction = math.copysign(1.0, point[f"v_{first}"] - point[f"v_{second}"])
    return direction * sum(abs(point[f"{role}_{index}"]) for index in range(len(found[role])))


def ladder_out(point, found):
    return sum(flow(point, found, f"ladder_out{bit}") for bit in range(model.BITS))


def divide(top, bottom, what):
    if not abs(bottom) > 0:
        raise BenchError(f"{what}: division by zero")
    return top / bottom


def thermometer_in(point, found):
    return sum(flow(point, found, f"thermometer_out{unit}") for unit in range(model.UNITS))


def fit(regressors, values):
    """Least-squares coefficients of values against the columns of regressors, the first column being ones."""
    coefficients, _, rank, _ = np.linalg.lstsq(np.array(regressors, dtype=float), np.array(values, dtype=float), rcond=None)
    if rank < len(regressors[0]):
        raise BenchError("the operating points do not separate the terms of a fit")
    return coefficients


def parameters(points, found, noise, timing, about):
    zero, ladder_code, thermometer_code, full, lifted = (points[name] for name, _, _ in OPERATING_POINTS)
    static = (zero, ladder_code, thermometer_code, full)
    volts = lambda point, net: point[f"v_{net}"]

    units = {"current_a": [flow(full, found, f"thermometer_out{unit}") for unit in range(model.UNITS)],
             "leakage_a": [flow(zero, found, f"thermometer_out{unit}") for unit in range(model.UNITS)],
             "reference_v": volts(full, "iout")}
    lift = volts(lifted, "iout") - volts(full, "iout")
    units["conductance_s"] = [(flow(lifted, found, f"thermometer_out{unit}") - current) / lift
                              for unit, current in enumerate(units["current_a"])]

    # the dump bus follows the dump cascode's current and, through its drain, the thermometer current
    dump_v, per_ladder, per_thermometer = fit([[1, ladder_out(point, found), thermometer_in(point, found)] for point in static],
                                              [volts(point, "dbus") for point in static])
    shift = lambda point: volts(point, "dbus") - dump_v

    def resistance(role, first, second, chosen):
        """(on-resistance at the reference bus, its change per volt of bus there) from the operating points where the role
        conducts, its conductance fitted as a line in the bus potential."""
        values = [divide(flow(point, found, role), volts(point, first) - volts(point, second), role) for point in chosen]
        conductance, slope = fit([[1, shift(point)] for point in chosen], values)
        return 1 / conductance, -slope / conductance ** 2

    arms = [flow(zero, found, f"ladder_out{bit}") + flow(zero, found, f"ladder_dump{bit}") for bit in range(model.BITS)]
    series = [None] + [flow(zero, found, f"dummy{bit}") for bit in range(1, model.BITS)]
    terminator = flow(zero, found, "terminator")
    ladder = {
        "arm_ohm": [divide(volts(zero, f"arm{bit}") - volts(zero, LADDER_NODES[bit]), arms[bit], f"arm {bit}") for bit in range(model.BITS)],
        "series_ohm": [divide(volts(zero, SERIES_NODES[bit]) - volts(zero, LADDER_NODES[bit]), series[bit], f"series arm {bit}")
                       for bit in range(1, model.BITS)],
        "terminator_ohm": divide(volts(zero, "xladder_t0") - volts(zero, LADDER_NODES[0]), terminator, "terminator"),
    }
    switches = {"out_switch": [resistance(f"ladder_out{bit}", "obus", f"arm{bit}", (ladder_code, full)) for bit in range(model.BITS)],
                "dump_switch": [resistance(f"ladder_dump{bit}", "dbus", f"arm{bit}", (zero, thermometer_code)) for bit in range(model.BITS)],
                "dummy": [resistance(f"dummy{bit}", LADDER_NODES[bit - 1], SERIES_NODES[bit], static) for bit in range(1, model.BITS)]}
    for name, pairs in switches.items():
        ladder[f"{name}_ohm"] = [pair[0] for pair in pairs]
        ladder[f"{name}_ohm_per_v"] = [pair[1] for pair in pairs]
    ladder["terminator_switch_ohm"], ladder["terminator_switch_ohm_per_v"] = resistance("terminator", "dbus", "xladder_t0", static)

    # unit 8 through the ladder input's potential
    sunk = [sum(flow(point, found, f"ladder_out{bit}") + flow(point, found, f"ladder_dump{bit}") for bit in range(model.BITS))
            + flow(point, found, "terminator") for point in static]
    reference = volts(zero, "ladder_in")
    ladder["unit_a"], ladder["unit_conductance_s"] = fit([[1, volts(point, "ladder_in") - reference] for point in static], sunk)
    ladder["reference_v"] = reference

    # bus offset: the amplifier's offset, and what its gain leaves as the out cascode's gate and drain move
    output_reference = volts(zero, "iout")
    offsets = [volts(point, "obus") - volts(point, "dbus") for point in static]
    offset, offset_per_ladder, offset_per_output = fit(
        [[1, ladder_out(point, found), volts(point, "iout") - output_reference] for point in static], offsets)
    gain = abs(divide(ladder_code["gate"] - zero["gate"], offsets[1] - offsets[0], "amplifier gain"))
    buses = {"dump_v": dump_v, "dump_v_per_ladder_a": per_ladder, "dump_v_per_thermometer_a": per_thermometer, "offset_v": offset,
             "offset_v_per_ladder_a": offset_per_ladder, "offset_v_per_output_v": offset_per_output, "amplifier_gain": gain}

    # the out bus's standing sink, through the bus potential and the pin
    conductance = (lifted["out_cascode"] - full["out_cascode"]) / lift
    standing = [point["out_cascode"] - ladder_out(point, found) - conductance * (volts(point, "iout") - output_reference) for point in static]
    standing_a, bus_conductance = fit([[1, volts(point, "obus") - dump_v - offset] for point in static], standing)
    output = {"standing_a": standing_a, "standing_bus_conductance_s": bus_conductance, "standing_conductance_s": conductance,
              "reference_v": output_reference, "supply_v": about["supply_v"], "load_ohm": about["load_ohm"]}

    return model.check({"format": model.FORMAT, "about": about, "units": units, "ladder": ladder, "buses": buses,
                        "output": output, "timing": timing, "noise": noise})


def noise_estimate(setting):
    table = read_table(setting.folder / "noise.txt", ["scale", "density"])
    return {"frequency_hz": table["scale"], "density_a_rthz": table["density"]}


def segment_delay(time, current, edge):
    """(50 % time, mean delay) of a segment current after an input edge, both from the edge."""
    stop = edge + (DOWN_EDGE - UP_EDGE) - 0.1e-9
    before = window_mean(time, current, edge - 0.5e-9, edge - 0.06e-9)
    after = window_mean(time, current, stop - SETTLED, stop)
    middle = half_swing_time(time, current, edge, stop, before, after) - edge
    inside = (time >= edge) & (time <= stop)
    mean = np.trapezoid((after - current[inside]) / (after - before), time[inside])
    return middle, mean


def timing(path):
    """Delays of both segments in both directions, the loop's settling and the load pole, from the 127 to 128 transient."""
    table = read_table(path, ["scale", "pin", "load", "cascode", "buses"])
    time = table["scale"]
    if time[-1] < STOP * 0.999:
        raise RecordError(f"{path} ends at {time[-1]:.4g} s, before {STOP:.4g} s")
    thermometer = table["pin"] - table["cascode"]
    found = {"thermometer_delay_s": [0.0, 0.0], "ladder_delay_s": [0.0, 0.0], "loop_area_s": [0.0, 0.0]}
    loops, loads = [], []
    # 127 to 128 turns a unit on and empties the ladder; 128 to 127 does the reverse
    for edge, unit_direction, ladder_direction in ((UP_EDGE, 0, 1), (DOWN_EDGE, 1, 0)):
        found["thermometer_delay_s"][unit_direction] = segment_delay(time, thermometer, edge)[1]
        middle, mean = segment_delay(time, table["cascode"], edge)
        found["ladder_delay_s"][ladder_direction] = middle
        found["loop_area_s"][ladder_direction] = middle - mean
        stop = edge + (DOWN_EDGE - UP_EDGE) - 0.1e-9
        inside = (time >= edge) & (time <= stop)
        settled = window_mean(time, table["buses"], stop - SETTLED, stop)
        error = np.abs(table["buses"][inside] - settled)
        loops.append(np.trapezoid(error, time[inside]) / error.max())
        moved = window_mean(time, table["load"], stop - SETTLED, stop) - window_mean(time, table["load"], edge - 0.5e-9, edge - 0.06e-9)
        loads.append(np.trapezoid(table["pin"][inside] - table["load"][inside], time[inside]) / moved)
    found["loop_tau_s"] = float(np.mean(loops))
    found["load_tau_s"] = float(np.mean(loads))
    return found


# comparison

def write_table(path, names, columns, note=None):
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        for row in zip(*columns):
            out.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def compare(setting, record, transistors):
    static = model.transfer(record)
    model_dnl, model_inl = endpoint(static["total"])
    transistor_dnl, _ = endpoint(transistors)
    model_worst, transistor_worst = abs(worst(model_dnl)[0]), abs(worst(transistor_dnl)[0])
    step_difference, step = worst(model_dnl - transistor_dnl)
    time, current, levels, sfdr = model.spectrum(record)
    write_table(setting.folder / "model_currents.txt", ["code", "transistor_a", "model_a"], [np.arange(CODES), transistors, static["total"]])
    write_table(setting.folder / "model_spectrum.txt", ["harmonic", "frequency_mhz", "level_dbc"],
                [np.arange(1, levels.size + 1), np.arange(1, levels.size + 1) * model.TONE / 1e6, levels])
    write_table(setting.folder / "model_waveform.txt", ["time_s", "load_a"], [time, current])
    write_table(setting.folder / "model_noise.txt", ["frequency_hz", "density_a_rthz"],
                [record["noise"]["frequency_hz"], record["noise"]["density_a_rthz"]])
    timing_record = record["timing"]
    skew = np.mean(timing_record["thermometer_delay_s"]) - np.mean(timing_record["ladder_delay_s"] - timing_record["loop_area_s"])
    return {
        "model_dnl_lsb": model_worst,
        "dnl_agreement_lsb": abs(model_worst - transistor_worst),
        "dnl_step_difference_lsb": abs(step_difference),
        "dnl_step_difference_code": step + 1,
        "model_inl_lsb": abs(worst(model_inl)[0]),
        "sfdr_dbc": sfdr,
        "noise_pa_rthz": model.noise_density(record, model.TONE) * 1e12,
        "model_offset_mv": record["buses"]["offset_v"] * 1e3,
        "segment_skew_ps": skew * 1e12,
    }


def run(environment):
    setting = Setting(environment)
    circuits = subcircuits(setting.netlist.read_text() + "\n" + connecting_level())
    devices = list(flatten(circuits, CORE))
    found, nets = roles(devices), node_names(circuits, blocks_fixture(), devices)
    cascode = cascode_fingers(circuits)
    if missing := [net for net in PROBED_NETS if net not in nets]:
        raise BenchError(f"no net {', '.join(missing)} in {CORE}")
    supply = float(environment.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(supply):
        raise BenchError("SIGNOFF_VDD is not set")
    about = {"corner": environment.get("SIGNOFF_CORNER", ""), "seed": environment.get("SIGNOFF_SEED", ""),
             "source": "operating points, .noise and a transient of the converter's own netlist", "supply_v": supply, "load_ohm": 200.0,
             "noise": "an estimate: ngspice .noise of the converter at code 128 with static inputs, having no periodic noise analysis"}

    started = time.time()
    blocks_text, probes = blocks_deck(setting, found, nets, cascode)
    simulate(setting, "blocks", blocks_text)
    simulate(setting, "step", step_deck(setting, found))
    characterised = time.time()
    simulate(setting, "sweep", sweep_deck(setting, found, circuits))
    swept = time.time()
    check_draws(setting, found)

    figures = linearity.figures(setting.folder / "linearity.txt")
    points = {name: operating_point(setting, name, probes) for name, _, _ in OPERATING_POINTS}
    check_sense(points, len(cascode))
    record = parameters(points, found, noise_estimate(setting), timing(setting.folder / "step.txt"), about)
    model.write(record, setting.folder / "model_parameters.json")
    record = model.read(setting.folder / "model_parameters.json")
    figures |= compare(setting, record, read_table(setting.folder / "linearity.txt", ["iout"])["iout"])

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"linearity bench: characterisation {characterised - started:.1f} s, sweep {swept - characterised:.1f} s, "
          f"ngspice cpu {used.ru_utime + used.ru_stime:.1f} s", file=sys.stderr)
    return figures


def main():
    try:
        report(run(os.environ))
    except (BenchError, RecordError, np.linalg.LinAlgError) as error:
        sys.exit(f"linearity: {error}")


if __name__ == "__main__":
    main()
