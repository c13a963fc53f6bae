#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# characteristics.py    datasheet table of characteristics from a sign-off run
# ------------------------------------------------------------------------------
"""Usage: characteristics.py [SPEC] [--quaddiv SPEC] [--datasheet FILE] [--run TEXT]

SPEC is the spec folder of the yerquadpll configuration's sign-off run
(build/signoff/yerquadpll/spec). The drawn divider's configuration is read
from its sibling folder unless --quaddiv names another.
"""

import argparse
import csv
import os
import re
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from run_label import RunLabelError, run_label  # noqa: E402

ROOT = os.path.normpath(os.path.join(HERE, os.pardir))
SPEC = "build/signoff/yerquadpll/spec"
DATASHEET = os.path.join(ROOT, "doc", "datasheet.md")
LIMITS = {
    "yerquadpll": os.path.join(ROOT, "signoff", "yerquadpll.limits.toml"),
    "quaddiv": os.path.join(ROOT, "signoff", "quaddiv.limits.toml"),
}
# The configurations' own rows, after the specification's
OWN = {
    "yerquadpll": os.path.join(ROOT, "signoff", "yerquadpll.toml"),
    "quaddiv": os.path.join(ROOT, "signoff", "quaddiv.toml"),
}

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
CORNERS = ("tt", "ss", "ff")
# The crossing that a row holds at, as sign-off names it
CROSSINGS = ("ss temp=-40",)
# Rows that read "at most" or "at least" when their figure is an end of the
# divider bench's sweep, since the window may reach past it
SWEEP_SIDES = {
    "divider_floor":        "floor",
    "divider_ceiling":      "ceiling",
    "divider_floor_cold":   "floor",
    "divider_ceiling_cold": "ceiling",
}
SWEPT_POINT = r"^\s+(\d+(?:\.\d+)?) GHz: miscounts "
UNITS = {"deg": "°", "us": "µs", "": ""}

# ==============================================================================
# Rows, their benches and runs
# ==============================================================================

MODEL = "model"
TRANSISTORS = "transistors"
BOTH = "transistors and model"
SETTLE = "PFD, pump and filter on transistors (schematic), fitted oscillator"
LAYOUT = "extracted layout"
RTL = "RTL"
RTL_MODEL = "RTL with the model"
FLOW = "logic through the flow"

# Runs, source and short name of every row of the limits. The bench is the
# first word of the row's figure. A run is shown by a log line "run NAME",
# "runs ..., NAME" or "cpu_NAME_s = " of its bench, or by its own line below.
ROWS = {
    # row               runs                           source
    "bandwidth_min":    (("model_all",),                MODEL,
                         "Loop bandwidth after trim, lowest over bands"),
    "bandwidth_max":    (("model_all",),                MODEL,
                         "Loop bandwidth after trim, highest over bands"),
    "phase_margin":     (("model_all",),                MODEL,
                         "Phase margin after trim, lowest over bands"),
    "bank_low":         (("vco_bank",),                 TRANSISTORS,
                         "Bank's lowest frequency in the control window"),
    "bank_high":        (("vco_bank",),                 TRANSISTORS,
                         "Bank's highest frequency in the control window"),
    "band_overlap":     (("vco_bank",),                 TRANSISTORS,
                         "Least overlap of adjacent bands, share of a step"),
    "divider_floor":    (("sweep",),                    TRANSISTORS,
                         "Divider window, floor"),
    "divider_ceiling":  (("sweep",),                    TRANSISTORS,
                         "Divider window, ceiling"),
    "quadrature":       (("phases",),                   TRANSISTORS,
                         "Quadrature spacing error without trim, over mismatch"),
    "duty_cycle":       (("phases",),                   TRANSISTORS,
                         "Duty-cycle error from 50 % without trim, over mismatch"),
    "jitter":           (("noise_*", "model_all"),      MODEL,
                         "Integrated jitter, 10 kHz to 62.5 MHz (estimate)"),
    "ref_spur":         (("spur_tone0", "spur_tone1"),  TRANSISTORS,
                         "Reference spur"),
    "lock_time":        (("model_all",),                MODEL,
                         "Lock time from reset, band search and trim included"),
    "power":            (("step",),                     TRANSISTORS,
                         "Supply power in lock, phase generator and spine buffers included"),
    "lock_typ":         (("settle",),                   SETTLE,
                         "Settling from the preset and a phase error, tt"),
    "lock":             (("settle",),                   SETTLE,
                         "Settling from the preset and a phase error"),
    "lock_hold":        (("settle",),                   SETTLE,
                         "Edge spacing peak to peak, last 64 cycles of the settling"),
    "lock_count":       (("step",),                     TRANSISTORS,
                         "Feedback periods not 32 oscillator periods, ten cycles in lock"),
    "lock_sign":        (("step", "model_step"),        BOTH,
                         "VCTL correction in ten cycles with FB late, over the model's"),
    "model_agreement":  (("step", "model_step"),        BOTH,
                         "Model against transistors, phase step response"),
    "logic_bench":      (("logic_bench",),              RTL_MODEL,
                         "Logic bench failures, calibration failure case included"),
    "logic_reset":      (("reset",),                    RTL,
                         "Outputs unknown after reset"),
    "flow_route":       (("flow",),                     FLOW,
                         "Routing and antenna violations of the logic"),
    "flow_setup_slow":  (("flow",),                     FLOW,
                         "Setup slack of the logic, slow corner, 5 % derate"),
    "flow_hold_slow":   (("flow",),                     FLOW,
                         "Hold slack of the logic, slow corner, 5 % derate"),
    "flow_setup_fast":  (("flow",),                     FLOW,
                         "Setup slack of the logic, fast corner, 5 % derate"),
    "flow_hold_fast":   (("flow",),                     FLOW,
                         "Hold slack of the logic, fast corner, 5 % derate"),
    "jitter_typ":       (("model_all",),                MODEL,
                         "Integrated jitter at tt (estimate)"),
    "static_phase":     (("spur_tone0", "spur_tone1"),  TRANSISTORS,
                         "Static phase error after trim"),
    "divider_window":   (("window",),                   LAYOUT,
                         "Drawn divider alone, miscounts from 3.4 to 4.6 GHz"),
    "spine_skew":       (("spine_tran",),               TRANSISTORS,
                         "Skew of the four phases at the far end, nominal"),
    "quadrature_nominal": (("spine_tran",),             TRANSISTORS,
                         "Quadrature spacing error at the far end, nominal"),
    "quadrature_3sigma": (("phases",),                  TRANSISTORS,
                         "Quadrature spacing error without trim, mean plus 3 sigma over mismatch"),
    "bandwidth_budget_min": (("model_all",),            MODEL,
                         "Loop bandwidth after trim, lowest, against the budget at tt"),
    "bandwidth_budget_max": (("model_all",),            MODEL,
                         "Loop bandwidth after trim, highest, against the budget at tt"),
    # ss at 1.71 V and -40 C
    "bandwidth_min_cold": (("model_all",),              MODEL,
                         "Loop bandwidth after trim, lowest over bands, ss, -40 °C"),
    "bandwidth_max_cold": (("model_all",),              MODEL,
                         "Loop bandwidth after trim, highest over bands, ss, -40 °C"),
    "phase_margin_cold": (("model_all",),               MODEL,
                         "Phase margin after trim, lowest over bands, ss, -40 °C"),
    "jitter_cold":      (("noise_*", "model_all"),      MODEL,
                         "Integrated jitter, 10 kHz to 62.5 MHz, ss, -40 °C (estimate)"),
    "lock_time_cold":   (("model_all",),                MODEL,
                         "Lock time from reset, ss, -40 °C"),
    "divider_floor_cold": (("sweep",),                  TRANSISTORS,
                         "Divider window, floor, ss, -40 °C"),
    "divider_ceiling_cold": (("sweep",),                TRANSISTORS,
                         "Divider window, ceiling, ss, -40 °C"),
    "divider_window_cold": (("window",),                LAYOUT,
                         "Drawn divider alone, miscounts from 3.4 to 4.6 GHz, ss, -40 °C"),
    # 100 MHz reference, N = 40
    "ref100_bandwidth_min": (("model_ref100",),         MODEL,
                         "100 MHz reference: loop bandwidth after trim, lowest over bands"),
    "ref100_bandwidth_max": (("model_ref100",),         MODEL,
                         "100 MHz reference: loop bandwidth after trim, highest over bands"),
    "ref100_phase_margin": (("model_ref100",),          MODEL,
                         "100 MHz reference: phase margin after trim, lowest over bands"),
    "ref100_jitter":    (("noise_*", "model_ref100"),   MODEL,
                         "100 MHz reference: integrated jitter, 10 kHz to 50 MHz (estimate)"),
    "ref100_lock_time": (("model_ref100",),             MODEL,
                         "100 MHz reference: lock time from reset"),
    "ref100_spur":      (("spur_tone0_ref100", "spur_tone1_ref100"), TRANSISTORS,
                         "100 MHz reference: reference spur"),
    "ref100_lock":      (("ref100_settle",),            SETTLE,
                         "100 MHz reference: settling from the preset"),
    "ref100_lock_hold": (("ref100_settle",),            SETTLE,
                         "100 MHz reference: edge spacing peak to peak, last 64 cycles"),
    "ref100_lock_count": (("ref100_lock",),             TRANSISTORS,
                         "100 MHz reference: feedback periods not 40 oscillator periods"),
    # duty-cycle corrector
    "dcc_duty":         (("phases",),                   TRANSISTORS,
                         "Duty-cycle error with the corrector settled, over mismatch"),
    "dcc_quadrature":   (("phases",),                   TRANSISTORS,
                         "Quadrature spacing error with the corrector settled, over mismatch"),
    "dcc_range":        (("phases",),                   TRANSISTORS,
                         "Input duty distortion that the corrector brings within 1 %"),
    "dcc_power":        (("phases",),                   TRANSISTORS,
                         "Supply power of the four correctors and detectors"),
}

# Runs that print no run line of their own
EVIDENCE = {"reset": r"^reset_unknowns = "}
SHOWN = {"reset": "Icarus reset test"}

# Logs in which each bench names its runs
LOGS = {"window": "post.log"}


class CharacteristicsError(RuntimeError):
    pass


# ==============================================================================
# Inputs
# ==============================================================================

def read_text(path):
    if not os.path.isfile(path):
        raise CharacteristicsError(f"{path} is missing")
    with open(path) as handle:
        return handle.read()


def read_specs(path, required):
    try:
        with open(path, "rb") as handle:
            document = tomllib.load(handle)
    except FileNotFoundError:
        raise CharacteristicsError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacteristicsError(f"{path}: {error}") from None
    specs = document.get("spec", [])
    if not isinstance(specs, list) or (required and not specs):
        raise CharacteristicsError(f"{path} holds no [[spec]] rows")
    for spec in specs:
        if "name" not in spec or "about" not in spec or not ("min" in spec or "max" in spec):
            raise CharacteristicsError(f"{path}: row {spec.get('name')} needs a name, "
                                       "an about and a min or max")
    return specs


def read_limits(config):
    return read_specs(LIMITS[config], True) + read_specs(OWN[config], False)


def read_values(spec):
    """Figures of a run, as {row: [(where, text, unit)]} in the file's order."""
    path = os.path.join(spec, "values.csv")
    text = read_text(path)
    reader = csv.reader(text.splitlines())
    if next(reader, None) != VALUES_HEADER:
        raise CharacteristicsError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(reader, start=2):
        if len(line) != len(VALUES_HEADER):
            raise CharacteristicsError(f"{path}, line {number}: {len(line)} fields")
        row, where, value, unit, _ = line
        try:
            float(value)
        except ValueError:
            raise CharacteristicsError(f"{path}, line {number}: value '{value}'") from None
        values.setdefault(row, []).append((where, value, unit))
    return values


def read_verdicts(spec):
    """Sign-off's own table of a run, as {about: {column: text}}."""
    path = os.path.join(spec, "table.md")
    lines = [line for line in read_text(path).splitlines() if line.startswith("|")]
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines]
    if len(cells) < 3 or cells[0] != TABLE_HEADER:
        raise CharacteristicsError(f"{path}: header is not {' | '.join(TABLE_HEADER)}")
    verdicts = {}
    for row in cells[2:]:
        if len(row) != len(TABLE_HEADER):
            raise CharacteristicsError(f"{path}: row '{row[0]}' has {len(row)} cells")
        verdicts[row[0]] = dict(zip(TABLE_HEADER, row))
    return verdicts


def bench_logs(spec, bench):
    """Text of every run folder's log of a bench, by folder name."""
    folder = os.path.join(spec, bench)
    if not os.path.isdir(folder):
        raise CharacteristicsError(f"{folder} is missing")
    name = LOGS.get(bench, "command.log")
    logs = {entry: read_text(os.path.join(folder, entry, name))
            for entry in sorted(os.listdir(folder))
            if os.path.isdir(os.path.join(folder, entry))}
    if not logs:
        raise CharacteristicsError(f"{folder} holds no run folder")
    return logs


# ==============================================================================
# Cells
# ==============================================================================

def unit_text(unit):
    return UNITS.get(unit, unit)


def with_unit(number, unit):
    shown = unit_text(unit)
    if not shown:
        return number
    return f"{number}{shown}" if shown == "°" else f"{number} {shown}"


def limit_text(spec):
    low, high, unit = spec.get("min"), spec.get("max"), spec.get("unit", "")
    if low is not None and high is not None:
        return f"{low:g} to {with_unit(f'{high:g}', unit)}"
    if low is not None:
        return f"at least {with_unit(f'{low:g}', unit)}"
    return f"at most {with_unit(f'{high:g}', unit)}"


def place(where):
    """Corner or crossing as sign-off names it, with a whole temperature's ".0" dropped."""
    return re.sub(r"(=-?\d+)\.0\b", r"\1", where)


def spread(figures):
    """Least, typical (tt) and greatest figure as printed, over corners or samples."""
    figures = [(place(where), text, unit) for where, text, unit in figures]
    ordered = sorted(figures, key=lambda item: float(item[1]))
    corners = {where: text for where, text, _ in figures}
    sampled = all(" sample " in where for where, _, _ in figures)
    if not sampled and any(where not in CORNERS + CROSSINGS for where in corners):
        raise CharacteristicsError(f"figures at {sorted(corners)}, neither corners nor samples")
    typical = "–" if sampled else corners.get("tt", "–")
    if len(figures) == 1:
        # a row held at one crossing shows its figure as least and greatest
        if figures[0][0] in CROSSINGS:
            return figures[0][1], typical, figures[0][1], sampled
        return "–", typical, "–", sampled
    return ordered[0][1], typical, ordered[-1][1], sampled


def swept_ends(logs):
    """Lowest and highest input that the divider bench swept, the same in every run folder."""
    ends = set()
    for folder, text in logs.items():
        points = [float(value) for value in re.findall(SWEPT_POINT, text, re.MULTILINE)]
        if not points:
            raise CharacteristicsError(f"divider run folder {folder} lists no swept point")
        ends.add((min(points), max(points)))
    if len(ends) != 1:
        raise CharacteristicsError(f"the divider's run folders swept different ranges {sorted(ends)}")
    return ends.pop()


def bounded(text, side, ends):
    """A window figure at the sweep's end, as the bound that it is."""
    if text == "–":
        return text
    if side == "floor" and float(text) <= ends[0]:
        return f"at most {text}"
    if side == "ceiling" and float(text) >= ends[1]:
        return f"at least {text}"
    return text


def statistic_cells(row, verdict):
    """Least, typical and greatest cells of a row judged on a statistic of its samples.

    Sign-off's table gives the statistic as the row's worst figure, which is
    shown on the side of the row's limit.
    """
    statistic = row["statistic"]
    if statistic != "3sigma":
        raise CharacteristicsError(f"row {row['name']}: statistic '{statistic}' has no wording")
    found = re.search(r"\b3sigma of (\d+) samples\b", verdict["Where"])
    if not found:
        raise CharacteristicsError(f"row {row['name']}: '{verdict['Where']}' names no sample count")
    figure = verdict["Worst"]
    try:
        float(figure)
    except ValueError:
        raise CharacteristicsError(f"row {row['name']}: worst figure '{figure}'") from None
    side = "mean plus" if "max" in row else "mean minus"
    shown = f"{side} 3 sigma of {found.group(1)} mismatch samples at tt"
    if "max" in row:
        return "–", "–", figure, shown
    return figure, "–", "–", shown


def evidence(run):
    """Log line of a bench that shows one of its runs."""
    if run in EVIDENCE:
        return EVIDENCE[run]
    name = re.escape(run).replace(r"\*", r"\w*")
    return rf"^(run {name}\b|runs .*\b{name}\b|cpu_{name}_s = )"


def runs_text(runs):
    return " and ".join(SHOWN.get(run, f"`{run}`") for run in runs)


def source_text(kind, logs, run):
    """The kind of source, with the netlist that a transistor run names beside it."""
    if kind not in (TRANSISTORS, BOTH):
        return kind
    for text in logs.values():
        for line in text.splitlines():
            found = re.search(r"\(schematic(?:, ([a-z0-9_ ]+) extracted)?", line)
            if found and re.match(evidence(run), line):
                words = (f"transistors, {found.group(1)} extracted, other blocks schematic"
                         if found.group(1) else "transistors, schematic")
                return words + (", and model" if kind == BOTH else "")
    raise CharacteristicsError(f"no log line of run {run} names its netlist")


def status_text(verdict, unit):
    status, worst = verdict["Status"], verdict["Worst"]
    stretch = status.endswith("(stretch)")
    if status.startswith("met"):
        return "stretch, met" if stretch else "met"
    if status.startswith("missed"):
        figure = with_unit(worst, unit)
        return f"stretch, unmet at {figure}" if stretch else f"unmet, best figure {figure}"
    if status == "not measured":
        return "not measured"
    if status == "not measured (stretch)":
        return "stretch, not measured"
    raise CharacteristicsError(f"status '{status}' of '{verdict['Row']}' is not met, missed "
                               "or not measured")


# ==============================================================================
# Table
# ==============================================================================

def table_rows(config, spec_folder, present):
    limits = read_limits(config)
    names = [row["name"] for row in limits]
    unknown = sorted(set(names) - set(ROWS))
    if unknown:
        raise CharacteristicsError(f"{LIMITS[config]}: rows {unknown} have no entry in ROWS")
    if not present:
        return [[ROWS[name][2], limit_text(row), "–", "–", "–", unit_text(row.get("unit", "")),
                 "", ROWS[name][1], f"not run, no {config} sign-off folder"]
                for name, row in zip(names, limits)]

    values = read_values(spec_folder)
    verdicts = read_verdicts(spec_folder)
    stray = sorted(set(values) - set(names))
    if stray:
        raise CharacteristicsError(f"{spec_folder}/values.csv: rows {stray} are not in "
                                   f"{LIMITS[config]}")
    logs = {}
    result = []
    for row in limits:
        name = row["name"]
        runs, kind, short = ROWS[name]
        bench = row["figure"].split(".")[0]
        verdict = verdicts.get(row["about"])
        if verdict is None:
            raise CharacteristicsError(f"row {name} is missing from {spec_folder}/table.md")
        unit = row.get("unit", "")
        status = status_text(verdict, unit)
        figures = values.get(name, [])
        if not figures:
            if not status.endswith("not measured"):
                raise CharacteristicsError(f"row {name} has no figure in "
                                           f"{spec_folder}/values.csv but is '{status}'")
            result.append([short, limit_text(row), "–", "–", "–", unit_text(unit),
                           f"`{bench}`",
                           kind, status])
            continue
        if bench not in logs:
            logs[bench] = bench_logs(spec_folder, bench)
        for run in runs:
            if not any(re.search(evidence(run), text, re.MULTILINE)
                       for text in logs[bench].values()):
                raise CharacteristicsError(f"row {name}: no log of bench {bench} shows run {run}")
        if "statistic" in row:
            least, typical, greatest, shown = statistic_cells(row, verdict)
            result.append([short, limit_text(row), least, typical, greatest, unit_text(unit),
                           f"`{bench}`, {shown}", source_text(kind, logs[bench], runs[0]),
                           status])
            continue
        least, typical, greatest, sampled = spread(figures)
        if name in SWEEP_SIDES:
            ends = swept_ends(logs[bench])
            least, typical, greatest = (bounded(text, SWEEP_SIDES[name], ends)
                                        for text in (least, typical, greatest))
        shown = (f"a run for each of {len(figures)} mismatch samples at tt" if sampled
                 else runs_text(runs))
        result.append([short, limit_text(row), least, typical, greatest, unit_text(unit),
                       f"`{bench}`, {shown}", source_text(kind, logs[bench], runs[0]), status])
    return result


def section(label, configs, rows):
    header = ["Characteristic", "Limit", "Min", "Typ (tt)", "Max", "Unit", "Bench, run",
              "Source", "Status"]
    lines = [f"This table is generated by `doc/characteristics.py` from the {label} "
             f"(configurations {' and '.join(f'`{config}`' for config in configs)}), "
             "with each row's status as sign-off judged it.", "",
             "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cells) + " |" for cells in rows]
    return "\n".join(lines) + "\n"


# ==============================================================================
# Figure tables
# ==============================================================================

# Figures of a bench's logs that the datasheet tabulates by corner, each with
# the log it comes from, its characteristic and its unit.
FIGURES = {
    "spine": ("spine", "command.log", [
        ("tank_swing_v",         "Drive, smallest tank swing a side (run `swing`)",        "V"),
        ("quad_err_deg",         "Quadrature spacing error",                               "°"),
        ("duty_err_pct",         "Duty-cycle error from 50 %, worst phase",                "%"),
        ("skew_ps",              "Skew, worst edge from its quarter-period slot",          "ps"),
        ("rise_ps",              "Rise time, 20 to 80 %, slowest phase",                   "ps"),
        ("fall_ps",              "Fall time, 80 to 20 %, slowest phase",                   "ps"),
        ("jitter_added_band_fs", "Added jitter, 10 kHz to 62.5 MHz (estimate)",            "fs"),
        ("jitter_added_fs",      "Added jitter, 10 kHz to 1 GHz (estimate)",               "fs"),
        ("power_divider_mw",     "Supply power, divider",                                  "mW"),
        ("power_bias_mw",        "Supply power, divider's bias current",                   "mW"),
        ("power_converters_mw",  "Supply power, four converters",                          "mW"),
        ("power_spine_mw",       "Supply power, four spine buffers",                       "mW"),
        ("power_mw",             "Supply power, phase generator",                          "mW"),
    ]),
    "flow": ("flow", "command.log", [
        ("route_drc_markers",    "Detailed-route DRC markers",                             ""),
        ("antenna_violations",   "Antenna violations",                                     ""),
        ("setup_slack_slow_ns",  "Worst setup slack, slow library corner, 5 % derate",     "ns"),
        ("hold_slack_slow_ns",   "Worst hold slack, slow library corner, 5 % derate",      "ns"),
        ("setup_slack_fast_ns",  "Worst setup slack, fast library corner, 5 % derate",     "ns"),
        ("hold_slack_fast_ns",   "Worst hold slack, fast library corner, 5 % derate",      "ns"),
        ("cell_count",           "Standard cells, fill and taps excluded",                 ""),
        ("cell_area_um2",        "Standard-cell area",                                     "µm²"),
        ("core_area_um2",        "Core area",                                              "µm²"),
        ("power_typical_mw",     "Power at tt_025C_1v80, inputs toggling 0.1 a cycle",     "mW"),
    ]),
    "jitter": ("model", "model_all.log", [
        ("jitter_oscillator_ps", "Oscillator, its tail and bias",                          "ps"),
        ("jitter_pump_ps",       "Pump and bias",                                          "ps"),
        ("jitter_resistor_ps",   "Filter resistor",                                        "ps"),
        ("jitter_reference_ps",  "Reference input and PFD",                                "ps"),
        ("jitter_feedback_ps",   "Divider, converter, TSPC ÷8 and PFD",                    "ps"),
        ("jitter_output_ps",     "First ÷2, converters and spine buffers",                 "ps"),
        ("jitter_ps",            "Total, root sum of squares",                             "ps"),
    ]),
}
SENTENCES = {
    "spine": ("bench `spine`, runs `swing`, `spine_tran` and `noise_*`, on transistors with "
              "the divider extracted and every other block schematic, nominal devices"),
    "jitter": "bench `model`, runs `noise_*` and `model_all`, model, an estimate",
    "flow": ("bench `flow`, the stock OpenROAD flow of the control logic on sky130hd, "
             "figures read by OpenROAD on the routed database"),
}
# Benches that no corner bears on, with their one run folder
SINGLE = {"flow": "tt"}


def logged_figure(text, name, path):
    found = re.findall(rf"^{re.escape(name)} = (\S+)", text, re.MULTILINE)
    if len(found) != 1:
        raise CharacteristicsError(f"{path}: {len(found)} lines of {name}")
    try:
        float(found[0])
    except ValueError:
        raise CharacteristicsError(f"{path}: {name} = {found[0]}") from None
    return found[0]


def figure_table(spec, label, key):
    bench, log, figures = FIGURES[key]
    corners = [SINGLE[key]] if key in SINGLE else CORNERS
    columns = {}
    for corner in corners:
        path = os.path.join(spec, bench, corner, log)
        text = read_text(path)
        columns[corner] = [logged_figure(text, name, path) for name, _, _ in figures]
    header = ["Characteristic", *(["Value"] if key in SINGLE else corners), "Unit"]
    lines = [f"This table is generated by `doc/characteristics.py` from the {label}, "
             f"{SENTENCES[key]}.", "",
             "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for index, (_, words, unit) in enumerate(figures):
        cells = [words, *(columns[corner][index] for corner in corners), unit]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def rewrite(path, text, key="characteristics"):
    begin, end = f"<!-- {key}: begin -->", f"<!-- {key}: end -->"
    document = read_text(path)
    if document.count(begin) != 1 or document.count(end) != 1:
        raise CharacteristicsError(f"{path} needs exactly one '{begin}' and one '{end}'")
    start = document.index(begin) + len(begin)
    stop = document.index(end)
    if stop < start:
        raise CharacteristicsError(f"{path}: '{end}' comes before '{begin}'")
    with open(path, "w") as handle:
        handle.write(document[:start] + "\n\n" + text + "\n" + document[stop:])


# ==============================================================================
# Main
# ==============================================================================

def main():
    parser = argparse.ArgumentParser(description="characteristics table from a sign-off run")
    parser.add_argument("spec", nargs="?", default=SPEC)
    parser.add_argument("--quaddiv", help="spec folder of the quaddiv configuration "
                        "(default: beside SPEC)")
    parser.add_argument("--datasheet", default=DATASHEET)
    parser.add_argument("--run", help="words that name the run (default: its commit)")
    arguments = parser.parse_args()
    quaddiv = arguments.quaddiv or os.path.join(arguments.spec, os.pardir, os.pardir,
                                                "quaddiv", "spec")
    try:
        if not os.path.isdir(arguments.spec):
            raise CharacteristicsError(f"{arguments.spec} is not a folder")
        if arguments.quaddiv and not os.path.isdir(quaddiv):
            raise CharacteristicsError(f"{quaddiv} is not a folder")
        label = run_label(arguments.spec, arguments.run)
        rows = table_rows("yerquadpll", arguments.spec, True)
        rows += table_rows("quaddiv", quaddiv, os.path.isdir(quaddiv))
        rewrite(arguments.datasheet, section(label, ["yerquadpll", "quaddiv"], rows))
        for key in FIGURES:
            rewrite(arguments.datasheet, figure_table(arguments.spec, label, key), key)
    except (CharacteristicsError, RunLabelError, OSError) as error:
        print(f"characteristics.py: {error}", file=sys.stderr)
        return 1
    print(f"characteristics.py: {len(rows)} rows into {arguments.datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
