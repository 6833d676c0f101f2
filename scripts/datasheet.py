#!/usr/bin/env python3
# DIBOR datasheet table and curves

import argparse
import csv
import json
import math
import re
import statistics
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CONFIGS = {
    "dibor": ["signoff/dibor.limits.toml", "signoff/dibor.toml"],
    "dibor_core": ["signoff/dibor_core.limits.toml", "signoff/dibor_core.toml"],
}
CORE_CELLS = ("vref", "amp", "iout", "bias")
GEOMETRY_BENCHES = ("rules",)
CORNER_COLOURS = {"typ": "tab:green", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
TEMP_COLOURS = {-40.0: "tab:blue", 27.0: "tab:green", 85.0: "tab:red"}
WIDTH_IN = 8.0
DPI = 100
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class DatasheetError(Exception):
    pass


def say(text):
    print(f"datasheet: {text}", flush=True)


# Rows and points

class Row:
    def __init__(self, config, entry, corners):
        self.config = config
        self.name = entry["name"]
        self.figure = entry["figure"]
        self.bench = self.figure.split(".", 1)[0]
        self.low = entry.get("min")
        self.high = entry.get("max")
        self.unit = entry.get("unit", "")
        self.about = entry.get("about", self.name)
        self.samples = entry.get("samples")
        self.at = entry.get("at", {})
        self.corners = entry.get("corners", corners)

    def limit_text(self):
        parts = []
        if self.low is not None:
            parts.append(f"at least {fmt(self.low)}")
        if self.high is not None:
            parts.append(f"at most {fmt(self.high)}")
        return ", ".join(parts) if parts else "no limit"

    def expected_points(self):
        count = 1
        for values in self.at.values():
            count *= len(values) if isinstance(values, list) else 1
        return count * (self.samples if self.samples else len(self.corners))

    # Larger is worse
    def badness(self, value):
        if self.low is not None and self.high is not None:
            return -min(value - self.low, self.high - value)
        if self.high is not None:
            return value
        if self.low is not None:
            return -value
        return abs(value)


class Point:
    def __init__(self, corner, params, sample, where=None):
        self.corner = corner
        self.params = params
        self.sample = sample
        self.where = where

    def key(self):
        return (self.corner, tuple(sorted(self.params.items())), self.sample)

    def text(self):
        if self.where:
            return self.where
        words = [self.corner] + [f"{name}={fmt(value)}" for name, value in sorted(self.params.items())]
        if self.sample is not None:
            words.append(f"sample {self.sample}")
        return " ".join(words)


def fmt(value):
    return "0" if value == 0 else f"{value:.5g}"


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise DatasheetError(f"{where}: not a number: {text!r}") from None


def parse_where(where, corners):
    words = where.split()
    if not words or words[0] not in corners:
        raise DatasheetError(f"values.csv: point {where!r} names no corner of {', '.join(corners)}")
    params = {}
    sample = None
    index = 1
    while index < len(words):
        word = words[index]
        if word == "sample" and index + 1 < len(words):
            sample = int(words[index + 1])
            index += 2
            continue
        if "=" not in word:
            raise DatasheetError(f"values.csv: unreadable point {where!r}")
        name, value = word.split("=", 1)
        params[name] = number(value, f"point {where!r}")
        index += 1
    return Point(words[0], params, sample, " ".join(words))


def parse_folder(name, corners):
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner or name.startswith(corner + "_"):
            words = name[len(corner) + 1:].split("_") if name != corner else []
            break
    else:
        return None
    if len(words) % 2:
        return None
    params = {}
    sample = None
    for name_word, value in zip(words[::2], words[1::2]):
        if name_word == "sample":
            sample = int(value)
        else:
            try:
                params[name_word] = float(value)
            except ValueError:
                return None
    return Point(corner, params, sample)


# A whole run names its folders temp_27 and signoff sim temp_27.0, so points compare as numbers
def same_point(first, second):
    if first.corner != second.corner or first.sample != second.sample:
        return False
    if set(first.params) != set(second.params):
        return False
    return all(math.isclose(first.params[name], second.params[name], rel_tol=1e-9)
               for name in first.params)


# Runs

class Run:
    def __init__(self, folder, corners):
        self.folder = Path(folder)
        self.corners = corners
        report = self.folder / "report.json"
        values = self.folder / "spec" / "values.csv"
        for path in (report, values):
            if not path.is_file():
                raise DatasheetError(f"{path} is missing")
        try:
            self.report = json.loads(report.read_text())
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{report}: unreadable: {error}") from None
        if "checks" not in self.report or "spec" not in self.report["checks"]:
            raise DatasheetError(f"{report} has no spec check")
        self.values = {}
        with values.open(newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            if header != VALUES_HEADER:
                raise DatasheetError(f"{values}: header {header} is not {VALUES_HEADER}")
            for line, fields in enumerate(reader, start=2):
                if len(fields) != len(VALUES_HEADER):
                    raise DatasheetError(f"{values} line {line}: {len(fields)} fields")
                row, where, value, unit, netlist = fields
                point = parse_where(where, corners)
                self.values.setdefault(row, []).append(
                    (point, number(value, f"{values} line {line}"), unit))
        self.folders = {}
        say(f"read {values} ({sum(len(v) for v in self.values.values())} figures)")

    def label(self):
        return f"the run in {self.folder} (verdict {self.report.get('verdict')})"

    def point_folders(self, bench):
        if bench not in self.folders:
            root = self.folder / "spec" / bench
            found = []
            if root.is_dir():
                for path in sorted(root.iterdir()):
                    point = parse_folder(path.name, self.corners) if path.is_dir() else None
                    if point is not None:
                        found.append((point, path))
            self.folders[bench] = found
        return self.folders[bench]

    def folder_of(self, bench, point):
        for candidate, path in self.point_folders(bench):
            if same_point(candidate, point):
                return path
        raise DatasheetError(f"{self.folder}: no run folder of bench {bench} at {point.text()}")

    def status(self, name):
        for item in self.report["checks"]["spec"].get("items", []):
            if item.get("name") == name:
                return item.get("status"), item.get("text", "")
        for note in self.report["checks"]["spec"].get("notes", []):
            found = re.match(rf"stretch row {re.escape(name)}, (\w+)", note)
            if found:
                return f"stretch {found.group(1)}", note
        return None, ""


# signoff calls a row "on the schematic" whenever a block of its bench is not drawn, so the
# extracted core is told apart by the netlist that the run simulated.
def source_of(bench, folder):
    if bench == "model":
        return "model"
    if bench in GEOMETRY_BENCHES:
        return "layout"
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise DatasheetError(f"{cells} is missing, so the netlist of bench {bench} is unknown")
    pattern = rf"^\* ({'|'.join(CORE_CELLS)}), extracted"
    return "extracted core" if re.search(pattern, cells.read_text(errors="replace"), re.M) else "schematic"


def load_rows():
    rows = []
    corners_of = {}
    conditions = {}
    for config, files in CONFIGS.items():
        corners = []
        for path in files:
            if not Path(path).is_file():
                raise DatasheetError(f"{path} is missing")
            data = tomllib.loads(Path(path).read_text())
            for corner in data.get("corner", []):
                corners.append(corner["name"])
                conditions[corner["name"]] = {"temp": float(corner["temp"]), "vdd": float(corner["vdd"])}
        corners_of[config] = corners
        for path in files:
            data = tomllib.loads(Path(path).read_text())
            rows += [Row(config, entry, corners) for entry in data.get("spec", [])]
    return rows, corners_of, conditions


# Table

STATUS_WORDS = {
    "pass": "met",
    "fail": "missed",
    "stretch met": "met (stretch)",
    "stretch missed": "missed (stretch)",
    "stretch measured": "reported (stretch)",
}


def summarise(row, run):
    found = run.values.get(row.name, [])
    status, text = run.status(row.name)
    if status is None and not (found or row.bench == "model"):
        raise DatasheetError(f"row {row.name} is not in {run.folder / 'report.json'}")
    if not found:
        reason = text or f"no {row.bench} bench in this run"
        return {"row": row, "measured": False, "reason": reason}

    points = [(point, value) for point, value, _ in found]
    source = None
    for point, _ in points:
        point_source = source_of(row.bench, run.folder_of(row.bench, point))
        if source not in (None, point_source):
            raise DatasheetError(f"row {row.name} mixes {source} and {point_source} figures")
        source = point_source

    worst = max(points, key=lambda item: row.badness(item[1]))
    best = min(points, key=lambda item: row.badness(item[1]))
    typical = typical_of(row, points)
    unique = len({point.key() for point, _ in points})
    expected = row.expected_points()
    status_text = STATUS_WORDS.get(status, status or "not judged")
    if unique < expected:
        status_text += f", {unique} of {expected} points"
    return {"row": row, "measured": True, "worst": worst, "best": best, "typical": typical,
            "source": source, "status": status_text}


def nearest(points, name, nominal):
    have = sorted({point.params[name] for point, _ in points if name in point.params})
    if not have:
        return points
    chosen = min(have, key=lambda value: (abs(value - nominal), -value))
    return [(point, value) for point, value in points if point.params.get(name, chosen) == chosen]


# Typical: the typical corner at the temperature nearest 27 C and the supply nearest 3.3 V; the
# worst of what remains (ramps, events), or the median for mismatch samples
def typical_of(row, points):
    candidates = [(point, value) for point, value in points if point.corner == "typ"]
    if not candidates:
        return None
    if row.samples:
        candidates = [item for item in candidates if item[0].sample is not None] or candidates
    else:
        candidates = [item for item in candidates if item[0].sample is None]
    candidates = nearest(candidates, "temp", 27.0)
    candidates = nearest(candidates, "vdd", 3.3)
    if row.samples and len(candidates) > 1:
        value = statistics.median(value for _, value in candidates)
        first = candidates[0][0]
        params = " ".join(f"{name}={fmt(v)}" for name, v in sorted(first.params.items()))
        where = f"median of {len(candidates)} samples, typ {params}".rstrip()
        return (where, value)
    point, value = max(candidates, key=lambda item: row.badness(item[1]))
    return (point.text(), value)


def figure_cell(row, entry):
    where, value = entry if isinstance(entry[0], str) else (entry[0].text(), entry[1])
    return f"{fmt(value)} ({row.bench}, {where})"


def write_table(path, summaries, labels):
    lines = [
        f".. Generated by scripts/datasheet.py, do not edit. Macro: {labels[0]}. Drawn core: {labels[1]}.",
        "",
        f"This table is generated by ``scripts/datasheet.py``. The macro's rows come from {labels[0]}, and",
        f"the drawn core's rows from {labels[1]}. Each figure names its bench and point (corner, then the",
        "row's parameters and mismatch sample).",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 30 12 16 16 16 6 10 10",
        "",
        "   * - Row",
        "     - Limit",
        "     - Worst",
        "     - Typical",
        "     - Best",
        "     - Unit",
        "     - From",
        "     - Status",
    ]
    missing = []
    for summary in summaries:
        row = summary["row"]
        lines += [f"   * - {row.about} (``{row.name}``)", f"     - {row.limit_text()}"]
        if summary["measured"]:
            typical = summary["typical"]
            lines += [
                f"     - {figure_cell(row, summary['worst'])}",
                f"     - {figure_cell(row, typical) if typical else 'no typical point'}",
                f"     - {figure_cell(row, summary['best'])}",
                f"     - {row.unit}",
                f"     - {summary['source']}",
                f"     - {summary['status']}",
            ]
        else:
            source = "model" if row.bench == "model" else ""
            lines += ["     - ", "     - ", "     - ", f"     - {row.unit}", f"     - {source}",
                      "     - not measured"]
            missing.append(f"``{row.name}`` ({summary['reason'].rstrip('.')})")
    if missing:
        lines += ["", "Not measured in these runs: " + ", ".join(missing) + "."]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(line.rstrip() for line in lines) + "\n")
    say(f"wrote {path} ({len(summaries)} rows, {len(missing)} not measured)")


# Plots

def new_figure(height, columns=1):
    figure, axes = plt.subplots(1, columns, figsize=(WIDTH_IN, height), dpi=DPI)
    return figure, axes


def source_words(sources):
    words = {
        "extracted core": "drawn core from its extraction, other blocks on the schematic",
        "schematic": "schematic",
        "model": "model",
        "layout": "layout",
    }
    return "; ".join(words[source] for source in sorted(sources))


def save_figure(figure, path, footer):
    lines = textwrap.wrap(footer, 150)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.015 + 0.035 * len(lines), 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = Path(path).stat().st_size
    if size >= 100_000:
        raise DatasheetError(f"{path} is {size} bytes, not under 100 kB")
    say(f"wrote {path} ({size} bytes)")


def wave_run_folders(bench, run, waves):
    for folder in waves:
        if (Path(folder) / "spec" / bench).is_dir():
            return Path(folder)
    return run.folder


def typ_folders(bench, folder, corners, name_filter=None):
    found = []
    root = folder / "spec" / bench
    if not root.is_dir():
        raise DatasheetError(f"{root} is missing")
    for path in sorted(root.iterdir()):
        point = parse_folder(path.name, corners) if path.is_dir() else None
        if point is None or point.corner != "typ" or point.sample is not None:
            continue
        if name_filter is None or name_filter(point):
            found.append((point, path))
    if not found:
        raise DatasheetError(f"{root} has no run at the typical corner")
    return sorted(found, key=lambda item: item[0].params.get("temp", 27.0))


def read_wave(path, columns):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; the bench must write it with wrdata")
    lines = path.read_text().split("\n")
    header = [re.sub(r"^v\((.*)\)$", r"\1", name) for name in lines[0].split()]
    for name in columns:
        if name not in header:
            raise DatasheetError(f"{path}: no column {name} in {header}")
    data = {name: [] for name in header}
    for number_line, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise DatasheetError(f"{path} line {number_line}: {len(fields)} fields, {len(header)} expected")
        for name, field in zip(header, fields):
            data[name].append(number(field, f"{path} line {number_line}"))
    if len(data[header[0]]) < 10:
        raise DatasheetError(f"{path} holds only {len(data[header[0]])} points")
    return data


def log_figure(path, name):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", path.read_text(errors="replace"), re.M)
    if not found:
        raise DatasheetError(f"{path} prints no {name}")
    return number(found[-1], f"{path}: {name}")


def temp_text(point):
    return f"{fmt(point.params.get('temp', 27.0))} C"


def plot_trip_temp(path, run, rows, run_label):
    row = next(row for row in rows if row.name == "trip_trimmed")
    found = run.values.get(row.name)
    if not found:
        raise DatasheetError(f"{run.folder}: no figures of row trip_trimmed")
    figure, axes = new_figure(3.4)
    sources = set()
    for corner in ("typ", "slow_cold", "fast_hot"):
        points = sorted((p.params["temp"], value) for p, value, _ in found
                        if p.corner == corner and p.sample is None and "temp" in p.params)
        temps = [temp for temp, _ in points]
        if temps != [-40.0, 27.0, 85.0]:
            raise DatasheetError(f"trip_trimmed at {corner}: temperatures {temps}, not -40, 27 and 85")
        for p, _, _ in found:
            if p.corner == corner and p.sample is None:
                sources.add(source_of("trip", run.folder_of("trip", p)))
        axes.plot(temps, [value * 1e3 for _, value in points], "o-", color=CORNER_COLOURS[corner],
                  label=corner)
    for index, level in enumerate((row.low, row.high)):
        axes.axhline(level * 1e3, color="0.5", linestyle="--", linewidth=0.8,
                     label="specification's limits" if index == 0 else None)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Falling trip (mV)")
    axes.set_title("Trimmed falling trip of the core rail")
    axes.legend(loc="lower left", fontsize=8)
    axes.grid(alpha=0.3)
    save_figure(figure, path, f"From {run_label}, bench trip, row trip_trimmed at typ, slow_cold and fast_hot, "
                              f"-40, 27 and 85 C; {source_words(sources)}")


def read_model_parameters(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; the model bench writes it")
    scalars = {}
    ratios = {}
    for number_line, line in enumerate(path.read_text().split("\n"), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] in ("tap_ratio", "hysteresis_ratio"):
            if len(fields) != 3 or not fields[1].isdigit():
                raise DatasheetError(f"{path} line {number_line} unreadable: {line!r}")
            value = number(fields[2], f"{path} line {number_line}")
            if fields[0] == "tap_ratio":
                ratios[int(fields[1])] = value
        elif len(fields) == 2:
            scalars[fields[0]] = number(fields[1], f"{path} line {number_line}")
        else:
            raise DatasheetError(f"{path} line {number_line} unreadable: {line!r}")
    for name in ("vref", "offset"):
        if name not in scalars:
            raise DatasheetError(f"{path} gives no {name}")
    if sorted(ratios) != list(range(32)):
        raise DatasheetError(f"{path} gives tap ratios of {len(ratios)} codes, not of 0 to 31")
    return scalars, ratios


def plot_trip_code(path, run, conditions, run_label):
    root = run.folder / "spec" / "model"
    if not root.is_dir():
        raise DatasheetError(f"{root} is missing, so the run has no model bench and no model_params.txt")
    folders = [(parse_folder(p.name, run.corners), p) for p in sorted(root.iterdir()) if p.is_dir()]
    folders = [(point, p) for point, p in folders if point is not None and point.sample is None]
    folders.sort(key=lambda item: (run.corners.index(item[0].corner), item[1].name))
    corners = {point.corner for point, _ in folders}
    if not {"typ", "slow_cold", "fast_hot"} <= corners:
        raise DatasheetError(f"{root} holds runs at {sorted(corners)}, not at typ, slow_cold and fast_hot")
    figure, axes = new_figure(3.4)
    codes = list(range(32))
    for point, folder in folders:
        scalars, ratios = read_model_parameters(folder / "model_params.txt")
        trips = [(scalars["vref"] + scalars["offset"]) / ratios[code] for code in codes]
        condition = dict(conditions[point.corner], **point.params)
        label = f"{point.corner}, {fmt(condition['temp'])} C, {condition['vdd']:.1f} V"
        axes.plot(codes, trips, ".-", color=CORNER_COLOURS.get(point.corner, "0.3"), label=label)
    axes.axhline(1.08, color="0.5", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Falling trip (V)")
    axes.set_title("Falling trip against trim code, (vref + offset) / tap ratio")
    axes.legend(loc="upper left", fontsize=8)
    axes.grid(alpha=0.3)
    save_figure(figure, path, f"From {run_label}, bench model, model_params.txt of each run "
                              f"(parameters from the model bench's block runs); model")


def plot_step(path, run, waves, run_label):
    folder = wave_run_folders("step", run, waves)
    runs = typ_folders("step", folder, run.corners)
    figure, axes = new_figure(3.4)
    sources = set()
    for point, run_folder in runs:
        data = read_wave(run_folder / "step_wave.txt", ["time", "vddc", "rst_n"])
        delay = log_figure(run_folder / "command.log", "delay_ns")
        sources.add(source_of("step", run_folder))
        colour = TEMP_COLOURS.get(point.params.get("temp", 27.0), "0.3")
        times = [(time - 55e-6) * 1e9 for time in data["time"]]
        axes.plot(times, data["rst_n"], color=colour, label=f"rst_n, {temp_text(point)}, {fmt(delay)} ns")
        axes.plot(times, data["vddc"], color=colour, linestyle="--", linewidth=0.8)
    axes.set_xlim(-50, 180)
    axes.set_xlabel("Time from the start of the step (ns)")
    axes.set_ylabel("Voltage (V)")
    axes.set_title("Reset on a 1.20 to 1.00 V core-rail step with a 10 ns edge (vddc dashed)")
    axes.legend(loc="center right", fontsize=8)
    axes.grid(alpha=0.3)
    points = ", ".join(point.text() for point, _ in runs)
    name = run_label if folder == run.folder else f"the run in {folder}"
    save_figure(figure, path, f"From {name}, bench step, {points}; {source_words(sources)}")


def plot_powerup(path, run, waves, run_label):
    folder = wave_run_folders("powerup", run, waves)
    figure, panels = new_figure(3.6, columns=2)
    sources = set()
    names = []
    for axes, ramp, scale, unit in ((panels[0], 1e-5, 1e6, "us"), (panels[1], 1e-3, 1e3, "ms")):
        runs = typ_folders("powerup", folder, run.corners,
                           lambda point, ramp=ramp: math.isclose(point.params.get("tramp", 0.0), ramp))
        for index, (point, run_folder) in enumerate(runs):
            data = read_wave(run_folder / "powerup_wave.txt", ["time", "vdda", "vddc", "rst_n"])
            sources.add(source_of("powerup", run_folder))
            names.append(point.text())
            times = [time * scale for time in data["time"]]
            colour = TEMP_COLOURS.get(point.params.get("temp", 27.0), "0.3")
            if index == 0:
                axes.plot(times, data["vdda"], color="0.6", label="vdda")
                axes.plot(times, data["vddc"], color="0.3", linestyle="--", label="vddc")
            axes.plot(times, data["rst_n"], color=colour, label=f"rst_n, {temp_text(point)}")
        axes.set_xlabel(f"Time ({unit})")
        axes.set_ylabel("Voltage (V)")
        axes.set_title(f"Always-on ramp of {fmt(ramp * scale)} {unit}", fontsize=10)
        axes.legend(loc="center right", fontsize=7)
        axes.grid(alpha=0.3)
    name = run_label if folder == run.folder else f"the run in {folder}"
    save_figure(figure, path, f"From {name}, bench powerup, {', '.join(names)}; {source_words(sources)}")


def plot_ibias(path, run, conditions, run_label):
    figure, axes = new_figure(3.4)
    sources = set()
    deviations = {p.key(): value for p, value, _ in run.values.get("bias_tc", [])}
    for corner in ("typ", "slow_cold", "fast_hot"):
        vdd = conditions[corner]["vdd"]
        point = Point(corner, {"vdd": vdd}, None)
        folder = run.folder_of("ibias", point)
        log = folder / "run.log"
        if not log.is_file():
            raise DatasheetError(f"{log} is missing")
        lines = re.findall(r"^temp (\S+) itail_ua (\S+) vref (\S+)", log.read_text(errors="replace"), re.M)
        if len(lines) < 3:
            raise DatasheetError(f"{log} holds {len(lines)} temperature lines")
        temps = [number(temp, str(log)) for temp, _, _ in lines]
        currents = [number(current, str(log)) for _, current, _ in lines]
        sources.add(source_of("ibias", folder))
        if point.key() not in deviations:
            raise DatasheetError(f"{run.folder}: no bias_tc figure at {point.text()}")
        axes.plot(temps, currents, "o-", color=CORNER_COLOURS[corner],
                  label=f"{corner}, {vdd:.1f} V, largest deviation {deviations[point.key()]:.2f} %")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Comparator tail current (uA)")
    axes.set_title("Comparator bias current against temperature")
    axes.legend(loc="best", fontsize=8)
    axes.grid(alpha=0.3)
    save_figure(figure, path, f"From {run_label}, bench ibias at each corner's own supply; "
                              f"{source_words(sources)}")


# Main

def main():
    parser = argparse.ArgumentParser(description="DIBOR datasheet table and curves from a signoff run")
    parser.add_argument("run", help="run folder of signoff/dibor.toml, e.g. build/signoff/dibor")
    parser.add_argument("--core-run", help="run folder of signoff/dibor_core.toml (default: RUN_core)")
    parser.add_argument("--waves", action="append", default=[],
                        help="another run folder that holds the step or power-up waveforms")
    parser.add_argument("--label", help="words that name the run in the table and plots")
    parser.add_argument("--core-label", help="words that name the drawn core's run in the table")
    parser.add_argument("--table", default="doc/datasheet_table.rst")
    parser.add_argument("--plots", default="doc/datasheet")
    arguments = parser.parse_args()

    failures = []
    try:
        rows, corners_of, conditions = load_rows()
        run = Run(arguments.run, corners_of["dibor"])
        core_run = Run(arguments.core_run or arguments.run.rstrip("/") + "_core", corners_of["dibor_core"])
    except DatasheetError as error:
        say(f"FAILED: {error}")
        return 1
    runs = {"dibor": run, "dibor_core": core_run}
    run_label = arguments.label or run.label()

    # Table
    try:
        summaries = [summarise(row, runs[row.config]) for row in rows]
        labels = [arguments.label or run.label(), arguments.core_label or core_run.label()]
        write_table(arguments.table, summaries, labels)
    except DatasheetError as error:
        Path(arguments.table).unlink(missing_ok=True)
        failures.append(f"table: {error}")

    # Plots
    plots = Path(arguments.plots)
    plots.mkdir(parents=True, exist_ok=True)
    layout = Path("doc/layout.png")
    if not layout.is_file():
        failures.append("layout: doc/layout.png is missing; run make layout-png")
    jobs = [
        ("trip_temp.png", lambda path: plot_trip_temp(path, run, rows, run_label)),
        ("trip_code.png", lambda path: plot_trip_code(path, run, conditions, run_label)),
        ("step.png", lambda path: plot_step(path, run, arguments.waves, run_label)),
        ("powerup.png", lambda path: plot_powerup(path, run, arguments.waves, run_label)),
        ("ibias_temp.png", lambda path: plot_ibias(path, run, conditions, run_label)),
    ]
    for name, job in jobs:
        path = plots / name
        try:
            job(path)
        except DatasheetError as error:
            plt.close("all")
            path.unlink(missing_ok=True)
            failures.append(f"{name}: {error}")

    for failure in failures:
        say(f"FAILED: {failure}")
    say(f"done, {len(failures)} failed" if failures else "done")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
