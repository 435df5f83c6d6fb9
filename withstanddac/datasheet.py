"""doc/datasheet.rst and its plots, from the signoff runs of both configurations.

usage: python3 -m withstanddac.datasheet RUNS DOC
RUNS holds withstanddac/ and core/ as `signoff run` leaves them (build/signoff), DOC is the output folder.
"""

import csv
import datetime
import json
import subprocess
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

from .records import RecordError, bench_figures
from . import dummies, plots, powerup

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")

# parameter, row or (bench, figure), conditions, unit, source
PARAMETERS = [
    ("Full-scale current", "full_scale", "256 endpoint LSBs", "mA", "converter"),
    ("Zero-scale current", ("function", "zero_scale_ma"), "code 0, the out bus's standing sink", "mA", "converter"),
    ("DNL", "dnl", "all 255 steps, 10 mismatch samples a corner", "LSB", "converter"),
    ("INL", "inl", "endpoint line, 10 mismatch samples a corner", "LSB", "converter"),
    ("DNL of the drawn core", "core_dnl", "nominal devices", "LSB", "core"),
    ("Settled error, clocked sequence", "function", "24 codes at 50 MHz from the endpoint line", "LSB", "converter"),
    ("Full-scale shift over supply", "fs_supply", "1.62 to 1.98 V, at -40, 25 and 85 C", "LSB", "converter"),
    ("Full-scale to reference ratio drift", "fs_tempco", "-40 to 85 C", "%", "converter"),
    ("Settling, full-scale step up", "settling_up", "to 0.5 LSB from the clock edge, ss_cold and ss_hot", "ns", "converter"),
    ("Settling, full-scale step down", "settling_down", "to 0.5 LSB from the clock edge, ss_cold and ss_hot", "ns", "converter"),
    ("Midscale glitch area", "glitch", "127 to 128 and back, at the load", "pV·s", "converter"),
    ("SFDR", "sfdr_stretch", "1 MHz full-scale sine at 50 MS/s", "dBc", "model"),
    ("Output current noise density", ("linearity", "noise_pa_rthz"), "mid-scale, 1 MHz", "pA/√Hz", "estimate"),
    ("Power", "power", "code 255, 50 MHz clock, output current included, tt only", "mW", "converter"),
    ("Power-up time", "startup", "supply ramp start to code 128 within 0.5 LSB of its settled value, rst_n released at 100 ns", "ns",
     "converter"),
    ("Output peak during power-up", ("function", "powerup_peak_ma"), "code 128 from the start of the supply ramp, rst_n released at 100 ns",
     "mA", "converter"),
    ("Boost loop phase margin", "phase_margin", "codes 0 and 255", "deg", "converter"),
    ("Settling, output stage alone drawn", "out_stage_settling", "worse of up and down, ss_cold and ss_hot", "ns", "out_stage"),
    ("Boost loop phase margin, amplifier alone drawn", "amp_phase_margin", "codes 0 and 255", "deg", "boost_amp"),
    ("Model DNL against transistors", "model_agreement", "same mismatch draw, 10 samples a corner", "LSB", "model"),
]

DUMMY_HEADINGS = {"ladder": "Ladder", "process": "Process", "supply_v": "Supply (V)", "temperature_c": "Temperature (C)",
                 "dnl_16_lsb": "DNL 15 to 16 (LSB)", "ladder_dnl_lsb": "Worst ladder step (LSB)",
                 "ladder_step": "At step", "carry_dnl_lsb": "DNL 31 to 32 (LSB)"}
LADDERS = {"with_dummies": "as drawn", "dummies_shorted": "dummies shorted"}
LABEL_LAYERS = {68: "met1", 69: "met2", 70: "met3", 71: "met4"}

SOURCES = {
    "converter": "extracted blocks",
    "core": "extracted core",
    "out_stage": "extracted output stage",
    "boost_amp": "extracted amplifier",
    "model": "model",
    "estimate": ".noise estimate",
}


def read_values(path):
    """{row: [(where, value)]} from signoff's values.csv."""
    if not path.is_file():
        raise RecordError(f"{path}: no such table")
    rows = defaultdict(list)
    with path.open() as file:
        for line in csv.DictReader(file):
            try:
                rows[line["row"]].append((line["where"], float(line["value"])))
            except (KeyError, TypeError, ValueError):
                raise RecordError(f"{path}: unreadable line {line}") from None
    return rows


def corner_of(where):
    return where.split()[0]


def spread(values):
    """(least, typical, greatest) over corners and samples; typical is the mean at tt."""
    if not values:
        raise RecordError("no values")
    typical = [value for where, value in values if corner_of(where) == "tt"]
    numbers = [value for _, value in values]
    return min(numbers), sum(typical) / len(typical) if typical else None, max(numbers)


def number(value):
    if value is None:
        return "-"
    return f"{value:.4g}"


def limit_text(limit):
    parts = []
    if "min" in limit:
        parts.append(f"≥ {limit['min']:g}")
    if "max" in limit:
        parts.append(f"≤ {limit['max']:g}")
    return ", ".join(parts) + (" (stretch)" if limit.get("stretch") else "")


def table(header, rows):
    """An RST list-table."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + str(row[0]))
        lines.extend("     - " + str(cell) for cell in row[1:])
    return "\n".join(lines) + "\n"


def run_name(runs):
    report = json.loads((runs / "withstanddac" / "report.json").read_text())
    checkout = runs.resolve().parents[1]
    commit = subprocess.run(["git", "-C", str(checkout), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True)
    if commit.returncode != 0:
        raise RecordError(f"{checkout}: not a git checkout, so the run cannot be named")
    stamp = datetime.datetime.fromtimestamp((runs / "withstanddac" / "report.json").stat().st_mtime,
                                            datetime.timezone.utc)
    return f"signoff {report['version']} on commit {commit.stdout.strip()}, {stamp:%Y-%m-%d}"


def limits():
    found = {}
    for name in ("withstanddac", *(config for _, config, _, _ in BLOCKS)):
        data = tomllib.loads((ROOT / "signoff" / f"{name}.limits.toml").read_text())
        found.update({row["name"]: row for row in data.get("spec", [])})
    return found


# cell, its configuration, its picture in doc/ and the picture's caption
BLOCKS = (("dac_core", "core", "layout.png", "The drawn core, from build/layout/dac_core.gds."),
          ("out_stage", "out_stage", "layout_out_stage.png", "The drawn output stage, from build/layout/out_stage.gds."),
          ("boost_amp", "boost_amp", "layout_boost_amp.png", "The drawn boost amplifier, from build/layout/boost_amp.gds."))

BLOCK_TEXT = """Net labels of {cell}, from its lower left corner:

{pins}
.. figure:: {picture}

   {caption}

"""


def layout_facts(gds):
    """Size and pin labels of a drawn block."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    box = top.dbbox()
    pins = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                text = shape.dtext
                pins.setdefault(text.string, (info.layer, info.datatype, text.x - box.left, text.y - box.bottom))
    return box.width(), box.height(), pins


def electrical(runs, values, blocks, benches):
    spec = limits()
    name = run_name(runs)
    rows = []
    for parameter, key, conditions, unit, source in PARAMETERS:
        if isinstance(key, str):
            found = blocks.get(source, values).get(key)
            if not found:
                raise RecordError(f"row {key} has no figure in the runs")
            limit = limit_text(spec[key])
        else:
            bench, figure = key
            found = [(where, figures[figure]) for where, figures in benches[bench].items() if figure in figures]
            if not found:
                raise RecordError(f"bench {bench} printed no {figure}")
            limit = "-"
        least, typical, greatest = spread(found)
        rows.append([parameter, conditions, number(least), number(typical), number(greatest), unit, limit,
                     SOURCES[source]])
    header = ["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Source"]
    return name, table(header, rows)


def dummies_table():
    path = ROOT / "doc" / "dummies.csv"
    if not path.is_file():
        raise RecordError(f"{path}: no record of the ladder with and without dummies (make dummies)")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    reader = list(csv.reader(lines))
    if reader[0] != list(dummies.COLUMNS):
        raise RecordError(f"{path}: columns {reader[0]}, where {list(dummies.COLUMNS)} are expected")
    rows = [[LADDERS.get(row[0], row[0]), *row[1:]] for row in reader[1:]]
    return table([DUMMY_HEADINGS[column] for column in dummies.COLUMNS], rows)


def powerup_text():
    """The output's excursion during power-up, from doc/powerup.csv (make powerup)."""
    path = ROOT / "doc" / "powerup.csv"
    if not path.is_file():
        raise RecordError(f"{path}: no record of the output during power-up (make powerup)")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    reader = list(csv.reader(lines))
    if tuple(reader[0]) != powerup.COLUMNS:
        raise RecordError(f"{path}: columns {reader[0]}, where {list(powerup.COLUMNS)} are expected")
    rows = [dict(zip(reader[0], row)) for row in reader[1:]]
    releases = sorted({float(row["release_ns"]) for row in rows})
    if len(releases) != 2:
        raise RecordError(f"{path}: {len(releases)} reset releases, where two are expected")
    early, late = ([row for row in rows if float(row["release_ns"]) == release] for release in releases)
    span = lambda chosen, key: (min(float(row[key]) for row in chosen), max(float(row[key]) for row in chosen))
    text = POWERUP.format(
        early=releases[0], late=releases[1],
        peak=span(early, "powerup_peak_ma"), when=span(early, "powerup_peak_ns"),
        held=span(late, "reset_peak_ma"), held_when=span(late, "powerup_peak_ns"), late_peak=span(late, "powerup_peak_ma"),
        zero=span(late, "zero_scale_ma"))
    header = ["Corner", "rst_n released (ns)", "Peak (mA)", "At (ns)", "Peak while rst_n low (mA)"]
    return text + "\n" + table(header, [[row["corner"], row["release_ns"], row["powerup_peak_ma"], row["powerup_peak_ns"], row["reset_peak_ma"]]
                                        for row in rows])


def write(runs, doc):
    values = read_values(runs / "withstanddac" / "spec" / "values.csv")
    blocks = {config: read_values(runs / config / "spec" / "values.csv") for _, config, _, _ in BLOCKS}
    spec = runs / "withstanddac" / "spec"
    benches = {"function": bench_figures(spec, "function", "post.log"),
               "linearity": bench_figures(spec, "linearity", "command.log")}
    name, characteristics = electrical(runs, values, blocks, benches)
    drawn = []
    for cell, _, picture, caption in BLOCKS:
        width, height, pins = layout_facts(ROOT / "build" / "layout" / f"{cell}.gds")
        rows = [[pin, LABEL_LAYERS.get(layer, f"{layer}/{datatype}"), f"{x:.2f}", f"{y:.2f}"]
                for pin, (layer, datatype, x, y) in sorted(pins.items())]
        drawn.append((cell, width, height, table(["Net", "Layer", "x (um)", "y (um)"], rows), picture, caption))
    worst_dnl = max(values["dnl"], key=lambda item: item[1])[0]
    worst_glitch = max(values["glitch"], key=lambda item: item[1])[0]
    worst_settle = max(values["settling_down"] + values["settling_up"], key=lambda item: item[1])[0]
    plots.transfer(spec / "linearity" / worst_dnl.replace(" sample ", "_sample_") / "linearity.txt",
                   doc / "transfer.png", worst_dnl)
    plots.step(spec / "step" / worst_settle / "step.txt", doc / "step.png", worst_settle)
    plots.glitch(spec / "glitch" / worst_glitch / "glitch.txt", doc / "glitch.png", worst_glitch)
    plots.spectrum(spec / "linearity" / worst_dnl.replace(" sample ", "_sample_") / "model_spectrum.txt",
                   doc / "spectrum.png", worst_dnl)
    largest = max(value for _, value in values["dnl"])
    monotonic = (f"Every step of every corner and sample run is within {largest:.2f} LSB of 1 LSB, so the converter is "
                 "monotonic there." if largest < 1 else
                 f"A step of {largest:.2f} LSB from 1 LSB was seen, so monotonicity is not shown.")
    text = TEMPLATE.format(
        monotonic=monotonic,
        run=name,
        characteristics=characteristics,
        dummies=dummies_table(),
        areas=table(["Block", "Width (um)", "Height (um)", "Area (um²)"],
                    [[cell, f"{width:.1f}", f"{height:.1f}", f"{width * height:.0f}"] for cell, width, height, _, _, _ in drawn]),
        blocks="".join(BLOCK_TEXT.format(cell=cell, pins=pins, picture=picture, caption=caption)
                       for cell, _, _, pins, picture, caption in drawn),
        powerup=powerup_text(),
        worst_dnl=worst_dnl, worst_glitch=worst_glitch, worst_settle=worst_settle,
    )
    (doc / "datasheet.rst").write_text(text)


POWERUP = """While the bias and the boost loop start, the output rises above its settled value. With code 128
presented and rst_n released at {early:g} ns, as in the bench above, it peaks at {peak[0]:.2f} to {peak[1]:.2f} mA
between {when[0]:.0f} and {when[1]:.0f} ns, against 1.75 mA settled. The excursion comes from the start of the
loop, not from the code: with rst_n held low until {late:g} ns the output still rises to {held[0]:.2f} to {held[1]:.2f} mA
at code 0 (zero scale {zero[0]:.2f} mA) while rst_n is low, and the step to code 128 after the release peaks at
{late_peak[0]:.3f} to {late_peak[1]:.3f} mA. A hold of {late:g} ns from the start of the supply ramp therefore bounds the
output to {held[1]:.2f} mA until the first code, and no hold removes the excursion at zero scale. The
table is `make powerup` (doc/powerup.csv), with the three drawn blocks extracted, on nominal devices.
"""


TEMPLATE = """.. generated by withstanddac/datasheet.py (make datasheet) from the signoff runs; do not edit

withstanddac datasheet
======================

withstanddac is an 8-bit segmented current-steering DAC, hard IP for SKY130, that sets the modulation
current of a VCSEL driver. It sinks up to 2.0 mA full scale (7.8125 uA per LSB) from a load to the
supply. Seven thermometer-coded 250 uA units carry the three MSBs, and an eighth unit feeds an inverted
R-2R ladder that divides it into the five LSBs. Every series arm of the ladder carries an always-on
dummy switch of half the branch on-resistance and the terminating arm a full-size one, so the ladder
weights hold as supply and temperature move the switch resistance. A boost amplifier holds the out bus
on the dump bus, and the code is retimed on the rising edge of a 50 MHz update clock.

::

    D[7:0] --+-----------+ T[6:0] +-----------------+           +------------------+
    CLK -----| dac_logic |------->| thermo_driver x7|---------->| thermo_switch x7 |--> IOUT (load)
    RST_N ---| decoder,  | B[4:0] +-----------------+           +------------------+--> dummy load
             | register  |------->| ladder_driver x5|--+                 ^ 7 x 250 uA
             +-----------+        +-----------------+  |        +------------------+
    IREF --> bias_gen --> unit and cascode gates ------+------->| unit_cell x8     |
                     \\--> boost bias, dump gate, vsw   v        +------------------+
                                             +--------------------+   | unit 8
                                             | ladder_switch x5   |<--r2r_ladder (dummy switches)
                                             +--------------------+
                                               | out bus     | dump bus
                       boost_amp --gate--> out cascode    dump cascode (fixed gate)
                                               |                  |
                                             IOUT            dummy load

Electrical characteristics
--------------------------

Figures are from {run}, at the corners tt, ss_cold, ss_hot and ff_hot (see Conditions). Min and Max are
taken over every corner and mismatch sample that the row runs, and Typ is the mean at tt. Resolution is
8 bits. {monotonic} The Source column says where a figure comes from.
"extracted core" means a transistor-level run of the whole converter in ngspice with the drawn core
(unit cells, ladder and switch pairs) extracted from its layout with capacitance only, and the bias,
drivers, boost amplifier, output stage and logic cells as schematics with estimated wire loads. "model"
is the behavioural model of withstanddac/model.py with parameters measured in the same run, and the
noise density is an estimate from an ngspice .noise run at mid-scale, because ngspice has no periodic
noise analysis and its devices are silent in transient.

{characteristics}
Zero scale is the 750 uA standing sink of the out bus, 37.5 % of full scale, which the VCSEL driver must
count in its modulation range. The power-up time runs from the start of a 100 ns supply ramp, with the
reference rising alongside, until the output at code 128 is within 0.5 LSB of its settled value. Code 128
splits the ladder, so the time includes the start of the bias, of the boost amplifier's loop and of its
offset servo, which starts from zero correction. In the bench rst_n is held low until the end of the ramp
and code 128 is applied throughout, so the output registers capture it on the third rising clock edge
after the release.

{powerup}

.. figure:: transfer.png

   Output current, DNL and INL against code at {worst_dnl}, the sample with the largest DNL.

.. figure:: step.png

   Full-scale steps at {worst_settle}, the corner with the slowest settling.

.. figure:: glitch.png

   Midscale transitions 127 to 128 and back at {worst_glitch}, the corner with the largest glitch.

.. figure:: spectrum.png

   Harmonics of the model's output up to 25 MHz for a 1 MHz full-scale sine at 50 MS/s, with the parameters
   of {worst_dnl}.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdda, vssa
     - supply
     - Analog supply, 1.62 to 1.98 V, and ground
   * - vddd, vssd
     - supply
     - Logic supply at the same voltage, and ground
   * - iref
     - input
     - Reference current, 50 uA into the pin
   * - clk
     - input
     - Update clock, 50 MHz, rising edge
   * - rst_n
     - input
     - Reset, low active, asserted asynchronously, forces code 0
   * - d[7:0]
     - input
     - Straight binary code
   * - iout
     - output
     - Output current sink, from a load to the supply

Timing
------

The code on d[7:0] is decoded and captured on the rising edge of clk, and every switch moves on that
edge. The logic is placed and routed to accept a code that changes from the clock's mean arrival at
its registers, 0.16 ns (fast corner) to 0.42 ns (slow corner) after the rising edge at the clk pin,
and has settled 10 ns after that edge (half the period), and to deliver its outputs to the switch
drivers within 3 ns of the edge, at the slow and fast corners with a 5 % derate (flow/dac_logic.sdc;
the two figures are the clock path to the register nearest that mean, less the clk pin's own
arrival, in the hold paths from d[7:0] of 6_corner_paths.rpt, the flow's static timing of the routed
logic with its extracted wiring from `signoff sim signoff/withstanddac.toml flow --corner tt`). A code that changes at d[7:0] sooner after the edge at
the pin can be captured partly old and partly new, and is then converted wrongly for one period.
rst_n low forces code 0 at once, without a clock. Its release is
taken up by a two-register synchroniser, so the output registers leave reset on the second rising
edge after rst_n rises and the first code is captured on the edge after that. rst_n must be held low
from the start of the supply ramp until vdda and vddd have reached 1.62 V, and the clock may run
throughout. The power-up time counts its start from the supply ramp whatever the code, and codes
captured earlier are converted, but not yet to 0.5 LSB. A longer hold keeps the output at zero
modulation while the loop starts, which bounds its excursion (see Electrical characteristics).

Ladder dummy switches
---------------------

Each series arm carries an always-on dummy switch of two branch-size fingers, whose gate sits under
vdda by the drop of the ladder node at its source (taps of a poly string on a unit-mirrored current),
so that it has the branch switches' overdrive at every corner, and the terminating 2R arm a full-size
always-on switch; each arm is then R + Ron/2 or 2R + Ron and the ladder stays R'-2R' as the
on-resistance moves. The table below is the ladder and carry DNL of the converter, schematic blocks
on nominal devices, with the dummies and with them shorted out (the arms' resistors unchanged), at
tt, ss and ff process, from `make dummies`, which runs outside CI.

{dummies}
Layout
------

Three blocks are drawn, each by its own script in layout/ with KLayout over one device module, in
common-centroid placement where devices must match: the core (eight unit cells, the ladder and the
twelve switch pairs), the output stage and the boost amplifier. The bias generator, drivers and
logic are not drawn, and the blocks are not yet joined in a top level.

{areas}
{blocks}Conditions
----------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8
     - 25
     - typical
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high
   * - ss_hot
     - ss
     - 1.62
     - 85
     - high
   * - ff_hot
     - ff
     - 1.98
     - 85
     - low

The load is 200 ohm to vdda in parallel with 0.5 pF. The reference is a 50 uA current source with
10 Mohm in parallel. Codes and the clock enter through sky130_fd_sc_hd buffers from sources with
100 ps edges. Mismatch runs use fixed seeds, ten samples a corner. The static figures (DNL, INL,
supply and temperature) hold the driver inputs static and take every code as an operating point, the
dynamic ones run the clocked logic as the kit's transistor-level cells.
"""


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        sys.exit("usage: python3 -m withstanddac.datasheet RUNS DOC")
    try:
        write(Path(argv[0]), Path(argv[1]))
    except (RecordError, OSError, KeyError) as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()
