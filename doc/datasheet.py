#!/usr/bin/env python3
"""Datasheet of the E-band PA from one signoff run: doc/datasheet.md and its plots."""
import argparse
import csv
import math
import pathlib
import re
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import compression, tails, wrdata  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

LIMITS = ROOT / "signoff" / "eband_pa.limits.toml"
OWN = ROOT / "signoff" / "eband_pa.toml"
CELL_OWN = ROOT / "signoff" / "pa_core.toml"
CORNERS = ("tt", "ss_0c", "ss_85c", "ff_0c", "ff_85c")
CORNER_TEXT = {
    "tt": "tt, 2.5 V, 27 C",
    "ss_0c": "ss, 2.375 V, 0 C, wcs passives",
    "ss_85c": "ss, 2.375 V, 85 C, wcs passives",
    "ff_0c": "ff, 2.625 V, 0 C, bcs passives",
    "ff_85c": "ff, 2.625 V, 85 C, bcs passives",
}
SOURCE = {
    "system": "schematic, extracted PA cell",
    "sparam": "schematic, extracted PA cell",
    "branch": "schematic, extracted PA cell",
    "kick": "schematic, extracted PA cell",
    "combiner": "schematic",
    "startup": "schematic",
    "hold": "schematic, extracted PA cell",
    "model": "model, from schematic runs with the extracted PA cell",
    "logic": "RTL",
    "flow": "routed netlist",
    "pa_core": "extracted layout",
}
# Rows whose bench compares the high range alone, though the row names no range
HIGH_RANGE_ONLY = ("model_agreement",)
TRIM_CLOCK_MHZ = 10.0
STATED_PEAKS_V = (1.6, 2.0, 2.5)
FIGURE_SIZE = (6.0, 3.4)
FIGURE_DPI = 90


class DatasheetError(Exception):
    pass


# Inputs

def read_values(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing {path}")
    measured = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise DatasheetError(f"garbled record in {path}: {record}") from None
            measured.setdefault(record["row"], []).append((record["where"], value))
    if not measured:
        raise DatasheetError(f"no values in {path}")
    return measured


def read_rows():
    rows = [dict(row, own=False) for row in tomllib.loads(LIMITS.read_text())["spec"]]
    rows += [dict(row, own=True) for row in tomllib.loads(OWN.read_text()).get("spec", [])]
    return rows


def run_log_figures(folder, name="run.log"):
    """Every 'name = number' line of a run's log, ngspice's meas lines included."""
    path = pathlib.Path(folder) / name
    if not path.is_file():
        raise DatasheetError(f"missing {path}")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def read_hold(folder):
    """Code, temperatures, DC power and each cell's signed tail error of one run of the hold bench."""
    path = pathlib.Path(folder) / "run.log"
    if not path.is_file():
        raise DatasheetError(f"missing {path}")
    figures = run_log_figures(folder)
    errors = {"high": {}, "low": {}}
    for line in path.read_text(errors="replace").splitlines():
        if not line.startswith("cell "):
            continue
        match = re.match(r"^cell ([1-4]) (high|low) ([-+0-9.eE]+) A, ([-+0-9.eE]+) %$", line)
        if not match:
            raise DatasheetError(f"{path}: unparsed line: {line}")
        errors[match.group(2)][int(match.group(1))] = float(match.group(4))
    for state in errors:
        if sorted(errors[state]) != list(range(1, tails.CELLS + 1)):
            raise DatasheetError(f"{path}: {state} range lacks a cell")
    return {
        "code": need(figures, "trim_code", path),
        "trim_temp": need(figures, "trim_temp_c", path),
        "hold_temp": need(figures, "hold_temp_c", path),
        "pdc": need(figures, "pdc_mw", path),
        "high": max(errors["high"].values(), key=abs),
        "low": max(errors["low"].values(), key=abs),
    }


def low_range_offsets(model_logs):
    """Transistor branch's low-range 1-dB point less the model's, in dB, at each corner."""
    return {corner: need(figures, "branch_op1db_low_dbm", corner) - need(figures, "branch_op1db_model_low_dbm", corner)
            for corner, figures in model_logs.items()}


def low_range_sentence(offsets):
    low, high = min(offsets.values()), max(offsets.values())
    if low > 0:
        return (f"In the low range the model's branch 1-dB point lies {low:.1f} to {high:.1f} dB below the "
                f"transistor branch's (branch_error_low_db, printed only), so op1db_low is pessimistic by about that much.")
    if high < 0:
        return (f"In the low range the model's branch 1-dB point lies {-high:.1f} to {-low:.1f} dB above the "
                f"transistor branch's (branch_error_low_db, printed only), so op1db_low is optimistic by about that much.")
    return (f"In the low range the model's branch 1-dB point lies between {-high:.1f} dB and {-low:.1f} dB from the "
            f"transistor branch's (branch_error_low_db, printed only, positive where the model is above).")


def trimmed_worst(currents, state):
    errors = [tails.error_pct(currents[(state, cell)], tails.TARGET_A[state]) for cell in range(1, tails.CELLS + 1)]
    return max(errors, key=abs)


def need(figures, name, where):
    if name not in figures or not math.isfinite(figures[name]):
        raise DatasheetError(f"{where} has no {name}")
    return figures[name]


def read_sparam(path):
    frequency, vectors = wrdata.read_wrdata(path)
    if "s_1_1" not in vectors or "s_2_1" not in vectors:
        raise DatasheetError(f"{path} lacks s_1_1 or s_2_1")
    return frequency, vectors["s_1_1"], vectors["s_2_1"]


# Table of rows

def worst(row, values):
    if "min" in row and "max" in row:
        return min(values, key=lambda item: min(item[1] - row["min"], row["max"] - item[1]))
    if "min" in row:
        return min(values, key=lambda item: item[1])
    if "max" in row:
        return max(values, key=lambda item: item[1])
    return max(values, key=lambda item: abs(item[1]))


def margin(row, value):
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins) if margins else None


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) or "reported"


def number(value):
    return f"{value:.4g}"


def figure_rows(rows, measured):
    lines = ["| row | limit | unit | tt | worst | where | margin | status | from |",
             "|---|---|---|---|---|---|---|---|---|"]
    missing = []
    for row in rows:
        name = row["name"] + (" (own)" if row["own"] else "")
        if row["name"] in HIGH_RANGE_ONLY:
            name += " (high range)"
        bench = row["figure"].split(".")[0]
        values = measured.get(row["name"])
        unit = row.get("unit", "")
        if not values:
            missing.append(row["name"])
            lines.append(f"| {name} | {limit_text(row)} | {unit} | | | | | not measured | |")
            continue
        typical = [item for item in values if item[0].split()[0] == "tt"]
        typical_text = number(worst(row, typical)[1]) if typical else ""
        where, value = worst(row, values)
        room = margin(row, value)
        status = "reported" if room is None else ("met" if room >= 0 else "missed")
        if row.get("stretch"):
            status += " (stretch)"
        room_text = "" if room is None else number(room)
        lines.append(f"| {name} | {limit_text(row)} | {unit} | {typical_text} | {number(value)} | {where} "
                     f"| {room_text} | {status} | {SOURCE.get(bench, 'schematic')} |")
    return lines, missing


# Plots

def save(figure, folder, name):
    path = folder / name
    figure.tight_layout()
    figure.savefig(path, dpi=FIGURE_DPI)
    pyplot.close(figure)
    return path


def branch_curves(runs):
    curves = {}
    for corner in CORNERS:
        folder = runs / "branch" / f"{corner}_hirange_1"
        meta = compression.read_meta(folder / compression.META_FILE)
        wave = compression.read_wave(folder / compression.WAVE_FILE)
        pin, pout = compression.step_powers(wave, meta)
        step_time = meta["ncyc"] / meta["f0"]
        vce = [compression.peak_in_step(wave["time"], wave["vcemax"], step, step_time)
               for step in range(len(pin))]
        curves[corner] = (pin, pout, np.array(vce))
    return curves


def model_curves(runs):
    curves = {}
    for corner in CORNERS:
        path = runs / "model" / corner / "amplifier_curve.txt"
        if not path.is_file():
            raise DatasheetError(f"missing {path}")
        try:
            table = np.loadtxt(path, skiprows=1)
        except ValueError:
            raise DatasheetError(f"garbled {path}") from None
        if table.ndim != 2 or table.shape[1] != 3 or table.shape[0] < 10 or not np.all(np.isfinite(table)):
            raise DatasheetError(f"garbled {path}")
        curves[corner] = table
    return curves


def plot_power(branch, model, folder):
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(FIGURE_SIZE[0] * 1.6, FIGURE_SIZE[1]))
    for corner, (pin, pout, _) in branch.items():
        left.plot(pin, pout, label=f"branch {corner}")
        right.plot(pin, pout - pin, label=f"branch {corner}")
    for corner, table in model.items():
        left.plot(table[:, 0], table[:, 1], "--", label=f"amplifier {corner}")
        right.plot(table[:, 0], table[:, 1] - table[:, 0], "--", label=f"amplifier {corner}")
    low = model["tt"]
    left.plot(low[:, 0], low[:, 2], ":", color="k", label="amplifier tt, low range")
    right.plot(low[:, 0], low[:, 2] - low[:, 0], ":", color="k", label="amplifier tt, low range")
    left.set_xlabel("available input power (dBm)")
    left.set_ylabel("output power (dBm)")
    right.set_xlabel("available input power (dBm)")
    right.set_ylabel("gain (dB)")
    for axes in (left, right):
        axes.set_xlim(-33, 5)
        axes.grid(True, alpha=0.3)
    right.set_ylim(0, 40)
    right.legend(fontsize=6, ncol=2)
    return save(figure, folder, "power_gain.png")


def plot_sparam(runs, folder):
    figure, axes = pyplot.subplots(figsize=FIGURE_SIZE)
    for corner in CORNERS:
        frequency, s11, s21 = read_sparam(runs / "sparam" / f"{corner}_hirange_1" / "sparam.dat")
        axes.plot(frequency / 1e9, 20 * np.log10(np.abs(s21)), label=f"S21 {corner}")
        axes.plot(frequency / 1e9, 20 * np.log10(np.abs(s11)), ":", label=f"S11 {corner}")
    axes.axvspan(81, 86, color="0.85")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB")
    axes.set_xlim(1, 200)
    axes.set_ylim(-40, 40)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    return save(figure, folder, "sparam.png")


def read_corner_tails(runs):
    currents = {}
    for corner in CORNERS:
        currents[corner] = tails.read_tails(runs / "system" / corner / "tails.dat")
    return currents


def plot_tails(currents, folder):
    figure, axes = pyplot.subplots(figsize=FIGURE_SIZE)
    width = 0.1
    for index, (state, marker) in enumerate((("high", "o"), ("low", "s"))):
        for cell in range(1, tails.CELLS + 1):
            errors = [tails.error_pct(currents[corner][(state, cell)], tails.TARGET_A[state])
                      for corner in CORNERS]
            offset = (index * tails.CELLS + cell - 4.5) * width
            axes.plot(np.arange(len(CORNERS)) + offset, errors, marker, markersize=4,
                      color=f"C{index}", label=f"{state} range" if cell == 1 else None)
    axes.axhline(6, color="0.5", linestyle="--")
    axes.axhline(-6, color="0.5", linestyle="--")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("tail error after trim (%)")
    axes.set_ylim(-7, 7)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    return save(figure, folder, "tails.png")


def plot_vce(curves, folder):
    pin, _, vce = curves["ff_0c"]
    figure, axes = pyplot.subplots(figsize=FIGURE_SIZE)
    axes.plot(pin, vce, "o-", markersize=3)
    for peak in STATED_PEAKS_V:
        axes.axhline(peak, color="0.5", linestyle="--")
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("peak VCE, PA cascode (V)")
    axes.grid(True, alpha=0.3)
    return save(figure, folder, "vce_ff_0c.png")


def largest_input(pin, vce, peak):
    """Highest step's input power below which every step keeps its peak at or under peak."""
    over = np.nonzero(vce > peak)[0]
    if len(over) == 0:
        return None
    if over[0] == 0:
        return -math.inf
    return float(pin[over[0] - 1])


# Document

def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default=str(ROOT / "build" / "signoff"),
                        help="folder that holds eband_pa/ and pa_core/ of a signoff run")
    parser.add_argument("--run", required=True, help="the run that made the figures, as printed")
    parser.add_argument("--record", default=str(ROOT / "doc" / "records" / "trim_mismatch.txt"),
                        help="summary of make trim-mismatch")
    parser.add_argument("--supply-record", default=str(ROOT / "doc" / "records" / "trim_supply.txt"),
                        help="summary of make trim-supply")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for datasheet.md and its plots")
    args = parser.parse_args(argv[1:])

    try:
        return build(args)
    except (DatasheetError, compression.MeasurementError, wrdata.MeasurementError, OSError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1


def build(args):
    signoff = pathlib.Path(args.signoff)
    runs = signoff / "eband_pa" / "spec"
    out = pathlib.Path(args.out)
    plots = out / "datasheet"
    plots.mkdir(parents=True, exist_ok=True)

    measured = read_values(runs / "values.csv")
    cell_values = read_values(signoff / "pa_core" / "spec" / "values.csv")
    rows = read_rows()
    cell_rows = [dict(row, own=True) for row in tomllib.loads(CELL_OWN.read_text()).get("spec", [])]
    table, missing = figure_rows(rows, measured)
    cell_table, cell_missing = figure_rows(cell_rows, cell_values)
    cell_table = [line.replace("| schematic |", "| extracted layout |") for line in cell_table]

    branch = branch_curves(runs)
    model = model_curves(runs)
    currents = read_corner_tails(runs)
    system_tt = run_log_figures(runs / "system" / "tt")
    model_logs = {corner: run_log_figures(runs / "model" / corner, "command.log") for corner in CORNERS}
    corner_logs = {corner: run_log_figures(runs / "system" / corner) for corner in CORNERS}
    record = pathlib.Path(args.record)
    if not record.is_file():
        raise DatasheetError(f"missing {record}")
    hold_lines = ["| corner | searched at (C) | code | held at (C) | high range, held (%) | low range, held (%) "
                  "| high range, trimmed (%) | low range, trimmed (%) | DC power, held (mW) |",
                  "|---|---|---|---|---|---|---|---|---|"]
    hold_folders = sorted(path for path in (runs / "hold").glob("*") if path.is_dir())
    if not hold_folders:
        raise DatasheetError(f"no runs under {runs / 'hold'}")
    held_runs = sorted(((folder, read_hold(folder)) for folder in hold_folders),
                       key=lambda item: (CORNERS.index(item[0].name.split("_temp_")[0]), item[1]["trim_temp"]))
    for folder, held in held_runs:
        trimmed = tails.read_tails(runs / "system" / folder.name / "tails.dat")
        hold_lines.append(
            f"| {folder.name.split('_temp_')[0]} | {held['trim_temp']:.0f} | {held['code']:.0f} | {held['hold_temp']:.0f} "
            f"| {held['high']:+.2f} | {held['low']:+.2f} | {trimmed_worst(trimmed, 'high'):+.2f} "
            f"| {trimmed_worst(trimmed, 'low'):+.2f} | {held['pdc']:.1f} |")
    supply_record = pathlib.Path(args.supply_record)
    if not supply_record.is_file():
        raise DatasheetError(f"missing {supply_record}")

    plot_power(branch, model, plots)
    plot_sparam(runs, plots)
    plot_tails(currents, plots)
    plot_vce(branch, plots)

    search_us = 1e6 * (need(system_tt, "search_end", "system tt") - need(system_tt, "search_start", "system tt"))
    pin_ff, _, vce_ff = branch["ff_0c"]
    peak_lines = []
    for peak in STATED_PEAKS_V:
        largest = largest_input(pin_ff, vce_ff, peak)
        if largest is None:
            text = f"every step of the run (up to {pin_ff[-1]:.0f} dBm) stays at or under {peak:g} V"
        elif largest == -math.inf:
            text = f"the first step ({pin_ff[0]:.0f} dBm) already exceeds {peak:g} V"
        else:
            text = f"{largest:.0f} dBm"
        peak_lines.append(f"| {peak:g} V | {text} |")

    corner_lines = ["| corner | conditions | untrimmed error (%) | final code | DC power after trim (mW) "
                    "| during the search (mW) | trim_start low (mW) |",
                    "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        figures = corner_logs[corner]
        untrimmed = [tails.error_pct(currents[corner][("untrimmed", cell)], tails.TARGET_A["high"])
                     for cell in range(1, tails.CELLS + 1)]
        corner_lines.append(
            f"| {corner} | {CORNER_TEXT[corner]} | {np.mean(untrimmed):+.1f} | {need(figures, 'trim_code', corner):.0f} "
            f"| {need(figures, 'pdc_mw', corner):.1f} | {need(figures, 'pdc_search_mw', corner):.1f} "
            f"| {need(figures, 'pdc_idle_mw', corner):.1f} |")

    settle = [need(corner_logs[corner], "range_settle_ns", corner) for corner in CORNERS]
    mismatch = measured.get("tail_trim_mismatch", [])
    mismatch_text = (f"at most {max(value for _, value in mismatch):.2f}% over the {len(mismatch)} values of "
                     f"{len({where for where, _ in mismatch})} samples"
                     if mismatch else "not measured in this run")
    trips = []
    for name in ("ready_rise", "ready_fall"):
        values = [value for _, value in measured.get(name, [])]
        if not values:
            raise DatasheetError(f"{name}: not in values.csv")
        trips.append((min(values), max(values)))
    pending = (ROOT / "signoff" / "pending").read_text()

    text = TEMPLATE.format(
        run=args.run,
        table="\n".join(table),
        cell_table="\n".join(cell_table),
        missing=", ".join(missing + cell_missing) or "none",
        corners="\n".join(corner_lines),
        hold="\n".join(hold_lines),
        low_range_model=low_range_sentence(low_range_offsets(model_logs)),
        clock=TRIM_CLOCK_MHZ,
        search_us=search_us,
        settle_tt=settle[0],
        settle_worst=max(settle),
        settle_where=CORNERS[int(np.argmax(settle))],
        mismatch=mismatch_text,
        record=record.read_text().strip(),
        supply_record=supply_record.read_text().strip(),
        rise_low=trips[0][0],
        rise_high=trips[0][1],
        fall_low=trips[1][0],
        fall_high=trips[1][1],
        vce_1db=need(dict(measured.get("vce_peak", [])), "ff_0c hirange=1", "vce_peak"),
        peaks="\n".join(peak_lines),
        pending=pending.strip(),
    )
    (out / "datasheet.md").write_text(text)
    return 0


TEMPLATE = """# E-band power amplifier, SG13G2: datasheet

<!-- Written by doc/datasheet.py from the signoff run named below; edit the script, not this file. -->

A differential, transformer-combined power amplifier for 81 to 86 GHz on IHP SG13G2. A single-ended 50 ohm input is split four ways, amplified by four branches of a cascode driver and a cascode PA cell on npn13G2, and combined into a single-ended 50 ohm output. The PA tails are trimmed at power-up by a 4-bit successive-approximation search against a reference current, and a range pin halves them for a low output range. The replica that the search compares is itself a PA cell.

Every figure below comes from the {run}. "schematic, extracted PA cell" means the netlist of every block is its hand-written schematic except pa_core, whose drawn layout is extracted (Magic, capacitance only). "model" means the real-number SystemVerilog model, whose parameters the model bench takes from short transistor runs at the same corner.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| rfin | in | 50 ohm single-ended | RF input, 81 to 86 GHz, DC grounded through the input balun |
| rfout | out | 50 ohm single-ended | RF output, DC grounded through the output balun |
| vcc | supply | 2.5 V (2.375 to 2.625 V) | every analog block |
| vdig | supply | 1.2 V | trim logic, its buffers, the logic side of the bias and comparator |
| gnd | supply | 0 V | common ground |
| iref | in | 50 uA into the pin | trim target |
| clk | in | vdig logic | trim clock |
| trim_start | in | vdig logic | low holds code 6, high runs one search once ready has been high for 4 clocks, may be tied to vdig |
| range | in | vdig logic | 1 selects the high range, 0 halves the PA tails; held while a search runs |
| trim_done | out | vdig logic | high once the search has finished |

## Operating conditions

| parameter | value |
|---|---|
| frequency | 81 to 86 GHz, figures at 83.5 GHz |
| vcc | 2.375 to 2.625 V |
| vdig | 1.2 V |
| temperature | 0 to 85 C |
| iref | 50 uA |
| trim clock | up to {clock:g} MHz, no lower limit |

The trim logic is static, so the clock has no lower limit. Its upper limit is set by the bias loop and not by the logic. The comparator must answer a new code within three clocks (the controller samples cmp three clocks after each trial bit), and the bias core settles to 10% of a disturbance within 150 ns (row kick_bias), which 10 MHz allows. The routed controller meets timing at 50 MHz (rows flow_setup and flow_hold).

The corners of every figure are tt (2.5 V, 27 C), ss_0c and ss_85c (2.375 V, wcs passives), and ff_0c and ff_85c (2.625 V, bcs passives).

## Figures

"tt" is the worst value at the typical corner, including its mismatch samples and its 0 and 85 C runs where a row asks for them, "worst" is over all five corners, and the margin is the distance of the worst value from its limit, in the row's unit. Rows marked "own" are rows of the project beside the specification's. Rows not measured in this run: {missing}.

{table}

{low_range_model}

The DRC count of flow_route leaves out the kit's density rules, which are judged on the whole chip after its fill. A block of logic alone fails every one of them, and the routed controller's GDS gives exactly one error for each density rule and no other (see the trim logic's description).

The drawn PA cell alone (its own configuration, the extracted layout):

{cell_table}

## Curves

Output power and gain against available input power at 83.5 GHz, high range: each branch (driver and extracted PA cell into the combiner's port impedance) from the branch bench, and the whole amplifier from the model (also the low range at tt). The branch's input is its own 100 ohm differential port, the amplifier's is rfin.

![power and gain](datasheet/power_gain.png)

S-parameters of the whole amplifier at its trimmed code, high range, 1 to 200 GHz (the band is shaded).

![S-parameters](datasheet/sparam.png)

Error of each PA tail after trim against its target (26 mA high, 13 mA low) at every corner, from the system bench.

![tails after trim](datasheet/tails.png)

The drawn PA cell (layout/pa_core.py):

![PA cell layout](pa_core_layout.png)

## Bias trim and DC power

The search runs once trim_start and ready have been high for the controller's hold. It takes four clocks a bit after a hold of four clocks, {search_us:.2f} us at {clock:g} MHz in the system bench at tt, from enable to trim_done. The clock may stop once trim_done is high. The replica and the comparator draw current only while enable is high, which is from trim_start (synchronised) until trim_done.

{corners}

The untrimmed error is the mean of the four tails at code 6 against 26 mA. DC power is taken at the supply pins. The specification holds DC power after trim at the typical corner only, where it is also run at 0 and 85 C (see the pdc row).

A return from the low to the high range leaves the tails more than 2% off their trimmed value for {settle_tt:.0f} ns at tt and at most {settle_worst:.0f} ns (at {settle_where}), read from the system bench's time points, which are up to 20 ns apart there. A change of the range pin during a search reaches the bias only at trim_done, because the controller holds it.

The trim runs once, and the die may then sit anywhere in 0 to 85 C. The hold bench searches in DC at one end of that range and holds the code at the other, with the whole amplifier (rows tail_hold, tail_hold_typical and pdc_hold). Each line gives the worst of the four cells, signed, held and, beside it, after the system bench's own search at the searched temperature. The typical corner's lines are its runs at 0 and 85 C.

{hold}

Mismatch: with fixed-seed mismatch samples at tt, the system bench's tail error after trim is {mismatch} (row tail_trim_mismatch). The DC trim deck with 20 samples at each of the five corners (make trim-mismatch, outside CI) recorded:

```
{record}
```

## Supply during the search

ready rises once vcc passes {rise_low:.3f} to {rise_high:.3f} V over the corners and falls again below {fall_low:.3f} to {fall_high:.3f} V (rows ready_rise and ready_fall, startup bench, vcc at the die), so a search starts only inside the specified supply, even on a slow ramp with trim_start tied high. The DC trim search without mismatch across vcc (make trim-supply, outside CI) keeps each corner's code down to the vcc given below, under the trip, and the tails at the trimmed code move over the specified supply as its column gives:

```
{supply_record}
```

A dip of vdig below the power-on reset's level (about 0.9 V) resets the controller. The code returns to 6 and trim_done falls, and the controller searches again only while the clock runs, so a host that stops the clock after trim_done must watch trim_done and run the clock again when it falls (make power-up, the second dip, in the recorded runs).

## Peak voltages

At the 1-dB step at ff_0c the PA cascode devices see {vce_1db:.2f} V peak collector to emitter (row vce_peak), above the 1.6 V BVCEO of npn13G2. The cascode bases are held by a low impedance (about 180 ohm of feed from a divider of about 220 ohm, with 1 mA standing in it), so the breakdown that matters is the one with the base held, above BVCEO, and the divider sinks the reversed base current. Peak collector-emitter voltage against input power at ff_0c:

![peak VCE at ff_0c](datasheet/vce_ff_0c.png)

| stated peak | largest available input power, ff_0c |
|---|---|
{peaks}

## Open items

The pending list of the project when this datasheet was written:

```
{pending}
```
"""


if __name__ == "__main__":
    sys.exit(main(sys.argv))
