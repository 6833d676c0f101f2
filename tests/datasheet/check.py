#!/usr/bin/env python3
# Known-answer cases of the datasheet script

import importlib.util
import json
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "datasheet_tests"

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

CORNERS = ["typ", "slow_cold", "fast_hot"]
results = []


def check(name, passed, detail=""):
    results.append(passed)
    print(f"datasheet_tests: {'pass' if passed else 'FAIL'} {name}{': ' + detail if detail and not passed else ''}",
          flush=True)


def fails(name, action):
    try:
        action()
    except datasheet.DatasheetError as error:
        check(name, True)
        return str(error)
    check(name, False, "no error")
    return ""


def row(**limits):
    entry = {"name": "case", "figure": "bench.value", "at": {"temp": [-40, 27, 85]}}
    entry.update(limits)
    return datasheet.Row("dibor", entry, CORNERS)


def points(pairs):
    return [(datasheet.parse_where(where, CORNERS), value) for where, value in pairs]


# Worst, best and typical, in both orders
figures = [("typ temp=-40", 1.07), ("typ temp=27", 1.08), ("slow_cold temp=85", 1.06),
           ("fast_hot temp=85", 1.09)]
for order, pairs in (("as given", figures), ("reversed", figures[::-1])):
    found = points(pairs)
    both = row(min=1.05, max=1.11)
    worst = max(found, key=lambda item: both.badness(item[1]))
    best = min(found, key=lambda item: both.badness(item[1]))
    check(f"two-sided worst, {order}", worst[1] == 1.06 and worst[0].corner == "slow_cold")
    check(f"two-sided best, {order}", best[1] == 1.08)
    check(f"typical at 27 C, {order}", datasheet.typical_of(both, found) == ("typ temp=27", 1.08))
    upper = row(max=1.11)
    check(f"upper limit worst, {order}", max(found, key=lambda item: upper.badness(item[1]))[1] == 1.09)
    lower = row(min=1.05)
    check(f"lower limit worst, {order}", max(found, key=lambda item: lower.badness(item[1]))[1] == 1.06)
    free = row()
    signed = points([("typ temp=27", -3.0), ("fast_hot temp=85", -70.0), ("slow_cold temp=-40", 50.0)])
    check(f"no limit worst is the largest magnitude, {order}",
          max(signed, key=lambda item: free.badness(item[1]))[1] == -70.0)

# Typical without a 27 C point takes the nearer end, and its worse figure
ramps = points([("typ temp=-40 tramp=1e-05", 4.0), ("typ temp=85 tramp=1e-05", 4.6),
                ("typ temp=85 tramp=0.001", -86.0), ("slow_cold temp=85 tramp=1e-05", 5.6)])
check("typical at the nearer temperature", datasheet.typical_of(row(max=20), ramps)[1] == 4.6)

# Mismatch rows take the median of the samples at 27 C
samples = points([(f"typ temp=27 sample {index}", value) for index, value in enumerate([3.0, 1.0, 2.0], 1)]
                 + [("typ temp=85 sample 1", 9.0)])
typical = datasheet.typical_of(row(max=20, samples=3), samples)
check("median of samples", typical[1] == 2.0 and "median of 3 samples" in typical[0])

# Points and folders agree whatever the number format
folder = datasheet.parse_folder("typ_temp_27.0_tramp_0.001", CORNERS)
where = datasheet.parse_where("typ temp=27 tramp=0.001", CORNERS)
check("folder and point match", datasheet.same_point(folder, where))
check("slow_cold folder", datasheet.parse_folder("slow_cold_vdd_3.0", CORNERS).corner == "slow_cold")
check("other temperature differs",
      not datasheet.same_point(datasheet.parse_folder("typ_temp_85", CORNERS), where))


# Missing and garbled runs
def make_run(name, values, items):
    folder = OUT / name
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "spec").mkdir(parents=True)
    if values is not None:
        (folder / "spec" / "values.csv").write_text(values)
    report = {"name": "dibor", "verdict": "OPEN", "checks": {"spec": {"items": items, "notes": []}}}
    (folder / "report.json").write_text(json.dumps(report))
    return folder


header = "row,where,value,unit,netlist\n"
fails("missing values.csv", lambda: datasheet.Run(make_run("novalues", None, []), CORNERS))
fails("garbled value", lambda: datasheet.Run(
    make_run("garbled", header + "case,typ,1.2.3,V,schematic\n", []), CORNERS))
fails("short line", lambda: datasheet.Run(make_run("short", header + "case,typ,1.0\n", []), CORNERS))
fails("unknown corner", lambda: datasheet.Run(
    make_run("corner", header + "case,hot,1.0,V,schematic\n", []), CORNERS))
fails("wrong header", lambda: datasheet.Run(make_run("header", "a,b,c\n", []), CORNERS))

empty = datasheet.Run(make_run("empty", header, []), CORNERS)
fails("row missing from the run", lambda: datasheet.summarise(row(max=1), empty))
model_row = datasheet.Row("dibor", {"name": "model_trip", "figure": "model.trip_error_mv", "max": 5}, CORNERS)
summary = datasheet.summarise(model_row, empty)
check("model row absent from an older run is not measured", summary["measured"] is False)

listed = datasheet.Run(make_run("listed", header + "case,typ temp=27,1.0,V,schematic\n",
                                [{"name": "case", "status": "pass", "text": ""}]), CORNERS)
fails("run folder of a figure missing", lambda: datasheet.summarise(row(max=2), listed))

# Waveforms and model parameters
wave = OUT / "wave.txt"
wave.write_text(" time v(vddc) \n" + "".join(f" {index}e-9 1.2 \n" for index in range(20)))
fails("waveform without rst_n", lambda: datasheet.read_wave(wave, ["time", "vddc", "rst_n"]))
check("waveform columns read", len(datasheet.read_wave(wave, ["time", "vddc"])["vddc"]) == 20)
fails("waveform missing", lambda: datasheet.read_wave(OUT / "none.txt", ["time"]))

parameters = OUT / "model_params.txt"
text = "# parameters\nvref 0.75\noffset 0.001\n" + "".join(f"tap_ratio {code} {0.6 + code / 100:.2f}\n"
                                                          for code in range(32))
parameters.write_text(text)
scalars, ratios = datasheet.read_model_parameters(parameters)
check("model parameters read", scalars["vref"] == 0.75 and ratios[31] == 0.91)
parameters.write_text(text.replace("tap_ratio 7 0.67\n", ""))
fails("model parameters without code 7", lambda: datasheet.read_model_parameters(parameters))
parameters.write_text(text + "tap_ratio x\n")
fails("model parameters with an unreadable line", lambda: datasheet.read_model_parameters(parameters))
fails("model parameters missing", lambda: datasheet.read_model_parameters(OUT / "absent.txt"))

passed = sum(results)
print(f"{passed} passed, {len(results) - passed} failed")
sys.exit(0 if passed == len(results) else 1)
