#!/usr/bin/env python3
"""Draws the datasheet's figures from the runs of make datasheet and writes them into doc/ as PNG files:
pa_power_sweep.png, pa_sparameters.png, pa_iq_calibration.png, pa_calibration_waveform.png, pa_model.png,
pa_modes_pae.png, pa_predistortion.png, pa_output_layout.png, bias_dac_layout.png and drawn_cells.png. Every input is read and checked
before the first figure is drawn."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/pa.toml"

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
LEVEL_COLUMNS = ["pin_dbm", "pout_dbm", "gain_db", "pae_pct", "thin_vgs_max_v", "thin_vgd_max_v", "out_vds_max_v",
                 "cas_vds_max_v", "cas_vgd_max_v", "drv_amp_v", "drv_vds_peak_v"]
SPARAMETER_HEADER = ["frequency", "S_1_1", "S_1_1", "S_2_1", "S_2_1", "S_1_2", "S_1_2", "S_2_2", "S_2_2", "kfactor",
                     "delta_mag"]
WAVEFORM_HEADER = ["time", "code_wave", "done_wave", "vbias_wave", "iq_wave"]
POWER_FIGURES = ["code", "p1db_dbm", "pae_pct", "h2_dbc", "h3_dbc", "drv_amp_v", "drv_vds_peak_v", "thin_vgs_max_v",
                 "thin_vgd_max_v", "out_vds_max_v", "cas_vds_max_v", "cas_vgd_max_v"]
CAL_FIGURES = ["iq_error_pct", "iq_uncal_error_pct", "code", "cycles"]
MODEL_COLUMNS = {"sweep.csv": 4, "fine.csv": 6, "two_tone.csv": 2}
SPECTRA_HEADER = ["offset_mhz", "plain_dbm", "predistorted_dbm"]
PREDISTORTION_CORNERS = ("tt", "ss_cold")
# name, gds layer, colour, filled; the upper metals and the mim are outlined so the devices stay visible
LAYOUT_LAYERS = [
    ("nwell", (64, 20), "#d9d9d9", True),
    ("diff", (65, 20), "#4daf4a", True),
    ("tap", (65, 44), "#a6d96a", True),
    ("poly", (66, 20), "#e41a1c", True),
    ("li1", (67, 20), "#984ea3", True),
    ("met1", (68, 20), "#377eb8", True),
    ("met2", (69, 20), "#ff7f00", False),
    ("met3", (70, 20), "#a65628", False),
    ("met4", (71, 20), "#f781bf", False),
    ("capm", (89, 44), "#000000", False),
]
SIZE = (6.4, 4.2)
DRAWN_CELLS = ("pa_driver", "pa_output", "pa_match", "bias_dac", "sense_pair", "comparator", "bias_ref")
MODES = {"full bias": "power", "low power": "power_lp"}
DPI = 100


class DataError(ValueError):
    pass


# reading

def read_text(path):
    if not path.is_file():
        raise DataError(f"missing run file {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise DataError(f"empty run file {path}")
    return text


def as_number(text, where):
    if not NUMBER.fullmatch(text):
        raise DataError(f"{where}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise DataError(f"{where}: {text!r} is not a finite number")
    return value


def read_figures(text):
    """{name: [printed value, ...]} of the lines 'name = value'."""
    figures = {}
    for line in text.splitlines():
        if match := FIGURE_LINE.match(line):
            figures.setdefault(match[1].lower(), []).append(match[2])
    return figures


def need(figures, name, path):
    """The one value printed under a name, as a number."""
    if name not in figures:
        raise DataError(f"{path} prints no {name}")
    if len(set(figures[name])) > 1:
        raise DataError(f"{path} prints {name} as {' and '.join(figures[name])}")
    return as_number(figures[name][0], f"{path}: {name}")


def read_levels(text, path):
    """Drive levels of the power sweep, as a list of {column: value} in the order they ran."""
    columns, levels = None, []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "level_columns":
            columns = words[1:]
            if columns != LEVEL_COLUMNS:
                raise DataError(f"{path} line {number}: level columns {' '.join(columns)}, "
                                f"expected {' '.join(LEVEL_COLUMNS)}")
        elif words[0] == "level":
            if columns is None:
                raise DataError(f"{path} line {number}: a level before the level_columns line")
            if len(words) != len(columns) + 1:
                raise DataError(f"{path} line {number}: {len(words) - 1} values for {len(columns)} level columns")
            where = f"{path} line {number}"
            levels.append(dict(zip(columns, (as_number(word, where) for word in words[1:]))))
    if len(levels) < 2:
        raise DataError(f"{path} has {len(levels)} drive levels, at least 2 are needed")
    return levels


def read_table(path, header=None, columns=None, least_rows=2):
    """Rows of a whitespace or comma separated table whose first line, after any '#' lines, is its header."""
    lines = [line for line in read_text(path).splitlines() if line.strip() and not line.startswith("#")]
    words = [re.split(r"[,\s]+", line.strip()) for line in lines]
    if header is not None and words[0] != header:
        raise DataError(f"{path}: header {' '.join(words[0])}, expected {' '.join(header)}")
    width = len(header) if header is not None else columns
    if len(words[0]) != width or all(NUMBER.fullmatch(word) for word in words[0]):
        raise DataError(f"{path}: the first line must be a header of {width} names")
    rows = []
    for number, row in enumerate(words[1:], 2):
        if len(row) != width:
            raise DataError(f"{path} line {number}: {len(row)} values, expected {width}")
        rows.append([as_number(word, f"{path} line {number}") for word in row])
    if len(rows) < least_rows:
        raise DataError(f"{path} has {len(rows)} data rows, at least {least_rows} are needed")
    return words[0], numpy.array(rows)


def load_config(root):
    def read(path):
        try:
            with open(path, "rb") as handle:
                return tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DataError(f"cannot read {path}: {error}") from error
    config = read(root / CONFIG)
    base = read(root / config["include"]) if "include" in config else {}
    return {
        "corners": [corner["name"] for corner in base.get("corner", [])],
        "rows": base.get("spec", []) + config.get("spec", []),
    }


def run_folders(runs, bench, corners):
    """{(corner, sample): folder} of one bench, sample 0 being the nominal run."""
    found = sorted(runs.glob(f"*/spec/{bench}")) + sorted(runs.glob(f"spec/{bench}"))
    if not found:
        raise DataError(f"no run of bench {bench} under {runs}")
    if len(found) > 1:
        raise DataError(f"bench {bench} ran more than once under {runs}: {', '.join(map(str, found))}")
    folders = {}
    for folder in sorted(path for path in found[0].iterdir() if path.is_dir()):
        corner = next((name for name in sorted(corners, key=len, reverse=True)
                       if folder.name == name or folder.name.startswith(name + "_")), None)
        if corner is None:
            continue
        sample = re.search(r"_sample_(\d+)$", folder.name)
        folders[corner, int(sample[1]) if sample else 0] = folder
    missing = [corner for corner in corners if (corner, 0) not in folders]
    if missing:
        raise DataError(f"bench {bench} has no run at {', '.join(missing)} under {found[0]}")
    return folders


# computed figures

def worst_corner(values, lowest=True):
    """The corner of the least (or greatest) value; a tie goes to the first corner given."""
    pick = min if lowest else max
    return pick(values, key=lambda corner: values[corner])


def exceeded(level, rows):
    """{row name: value} of the stress rows that the level breaks."""
    broken = {}
    for row in rows:
        value = level[row["figure"].split(".", 1)[1]]
        if ("max" in row and value > row["max"]) or ("min" in row and value < row["min"]):
            broken[row["name"]] = value
    return dict(sorted(broken.items()))


def stress_limit(sweeps, rows):
    """Highest input power at which every stress row held at every corner, and the first input that broke one.

    sweeps is {corner: levels}. Each corner's sweep is read in input order up to its first broken level, and the
    limit is the least over the corners of the last input that held. Where nothing broke, the limit is the least
    of the highest inputs swept, and 'first' is None."""
    held, first = {}, None
    for corner, levels in sweeps.items():
        ordered = sorted(levels, key=lambda level: level["pin_dbm"])
        held[corner] = None
        for level in ordered:
            broken = exceeded(level, rows)
            if broken:
                if first is None or level["pin_dbm"] < first["pin_dbm"]:
                    first = {"pin_dbm": level["pin_dbm"], "corner": corner, "rows": broken}
                break
            held[corner] = level["pin_dbm"]
    if any(value is None for value in held.values()):
        corner = next(corner for corner, value in held.items() if value is None)
        raise DataError(f"a stress row is broken at the lowest input swept at {corner}")
    corner = min(held, key=lambda name: held[name])
    return {"pin_dbm": held[corner], "corner": corner, "first": first}


def input_p1db(power):
    """The input at P1dB, where the gain is 1 dB under that of the lowest level."""
    first = min(power["levels"], key=lambda level: level["pin_dbm"])
    return power["p1db_dbm"] - first["gain_db"] + 1


def stress_rows(rows):
    chosen = [row for row in rows if row["name"].startswith("stress_") and row["figure"].startswith("power.")]
    unknown = [row["figure"] for row in chosen if row["figure"].split(".", 1)[1] not in LEVEL_COLUMNS]
    if unknown:
        raise DataError(f"stress rows with no level column: {', '.join(unknown)}")
    if not chosen:
        raise DataError("no stress rows in the configuration")
    return chosen


# loading each figure's data

def read_sweeps(runs, bench, corners, names):
    """{corner: drive levels and the named figures} of a power sweep bench's nominal runs."""
    folders = run_folders(runs, bench, corners)
    data = {}
    for corner in corners:
        path = folders[corner, 0] / "run.log"
        text = read_text(path)
        figures = read_figures(text)
        data[corner] = {"levels": read_levels(text, path)}
        data[corner] |= {name: need(figures, name, path) for name in names}
    return data


def load_power(runs, config):
    data = read_sweeps(runs, "power", config["corners"], POWER_FIGURES)
    rows = stress_rows(config["rows"])
    limit = stress_limit({corner: data[corner]["levels"] for corner in data}, rows)
    worst = worst_corner({corner: data[corner]["p1db_dbm"] for corner in data})
    return {"corners": data, "worst": worst, "stress": limit, "rows": rows}


def load_modes(runs, config):
    """Both modes' power sweeps at every corner, with P1dB and the PAE at 10 dBm output."""
    modes = {}
    for mode, bench in MODES.items():
        corners = read_sweeps(runs, bench, config["corners"], ("p1db_dbm", "pae_10dbm_pct"))
        worst = worst_corner({corner: corners[corner]["p1db_dbm"] for corner in corners})
        modes[mode] = {"corners": corners, "worst": worst}
    return modes


def load_sparameters(runs, config):
    folders = run_folders(runs, "ac", config["corners"])
    data = {}
    for corner in config["corners"]:
        folder = folders[corner, 0]
        path = folder / "sparameters.txt"
        _, table = read_table(path, header=SPARAMETER_HEADER)
        frequency = table[:, 0]
        if numpy.any(numpy.diff(frequency) <= 0):
            raise DataError(f"{path}: frequencies do not rise")
        s11, s21, s22 = (table[:, column] + 1j * table[:, column + 1] for column in (1, 3, 7))
        k, delta = table[:, 9], table[:, 10]
        log = folder / "run.log"
        k_min = need(read_figures(read_text(log)), "k_min", log)
        if abs(k.min() - k_min) > 1e-3 * abs(k_min):
            raise DataError(f"{path} gives a least K of {k.min():.5g}, and {log} prints k_min = {k_min:g}")
        data[corner] = {"frequency": frequency, "s11": s11, "s21": s21, "s22": s22, "k": k, "delta": delta}
    worst = worst_corner({corner: data[corner]["k"].min() for corner in data})
    return {"corners": data, "worst": worst}


def load_iq(runs, config):
    folders = run_folders(runs, "cal", config["corners"])
    data = {corner: {name: [] for name in CAL_FIGURES} for corner in config["corners"]}
    for (corner, _), folder in sorted(folders.items()):
        path = folder / "run.log"
        figures = read_figures(read_text(path))
        for name in CAL_FIGURES:
            data[corner][name].append(need(figures, name, path))
    row = next((row for row in config["rows"] if row["name"] == "iq_cal"), None)
    if row is None:
        raise DataError("no row iq_cal in the configuration")
    return {"corners": data, "limits": (row["min"], row["max"])}


def load_waveform(runs, config):
    folder = run_folders(runs, "cal", config["corners"])["tt", 0]
    path = folder / "calibration.txt"
    _, table = read_table(path, header=WAVEFORM_HEADER)
    time, code, done, vbias, iq = table.T
    rising = numpy.nonzero(done > done.max() / 2)[0]
    if not len(rising) or done.max() <= 0:
        raise DataError(f"{path}: done never rises")
    log = folder / "run.log"
    figures = read_figures(read_text(log))
    code_final = need(figures, "code", log)
    t_en = need(figures, "t_en", log)
    after = numpy.searchsorted(time, time[rising[0]] + 100e-9)
    if after >= len(time) or code[after] != code_final:
        raise DataError(f"{path}: the code 100 ns after done is not the code = {code_final:g} of {log}")
    # the static search forces the code bits from 16.5 us, so the plot stops 1 us after done
    shown = time <= time[rising[0]] + 1e-6
    return {"time": time[shown], "code": code[shown], "done": done[shown], "vbias": vbias[shown], "iq": iq[shown],
            "t_done": time[rising[0]], "t_en": t_en, "code_final": code_final}


def load_model(runs, config):
    folders = run_folders(runs, "model", ["tt"])
    data = {}
    for name, width in MODEL_COLUMNS.items():
        header, table = read_table(folders["tt", 0] / name, columns=width)
        data[name] = {"header": header, "table": table}
    return data


def load_predistortion(runs, config):
    """Plain and predistorted two-tone spectra of the transistors at the corners of the predistortion row."""
    folders = run_folders(runs, "predistortion", PREDISTORTION_CORNERS)
    data = {}
    for corner in PREDISTORTION_CORNERS:
        folder = folders[corner, 0]
        header, table = read_table(folder / "two_tone_spectra.csv", header=SPECTRA_HEADER, least_rows=4)
        if not numpy.all(numpy.diff(table[:, 0]) > 0):
            raise DataError(f"{folder / 'two_tone_spectra.csv'}: the offsets do not rise")
        figures = read_figures(read_text(folder / "command.log"))
        data[corner] = {"table": table, **{name: need(figures, name, folder / "command.log")
                                           for name in ("plain_im3_dbc", "predistorted_im3_dbc",
                                                        "im3_improvement_db", "total_input_dbm")}}
    return data


def load_layout(gds, cell):
    import klayout.db as db

    path = gds / f"{cell}.gds"
    if not path.is_file():
        raise DataError(f"missing layout {path} (make layout draws it)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DataError(f"cannot read {path}: {error}") from error
    top = next((item for item in layout.top_cells() if item.name == cell), None)
    if top is None:
        raise DataError(f"{path} has no top cell {cell}")
    shapes = []
    for name, (layer, datatype), colour, filled in LAYOUT_LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        polygons = [[(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.each_point_hull()]
                    for polygon in region.each()]
        if polygons:
            shapes.append((name, colour, filled, polygons))
    if not shapes:
        raise DataError(f"{path} has none of the drawn layers")
    box = top.dbbox()
    return {"cell": cell, "shapes": shapes, "box": (box.left, box.bottom, box.right, box.top)}


# drawing

def figure(rows=1, columns=1, **options):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)


def save(fig, path):
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    import matplotlib.pyplot as pyplot
    pyplot.close(fig)


def draw_power(data, path):
    fig, (left, right) = figure(1, 2)
    shown = ["tt"] + ([data["worst"]] if data["worst"] != "tt" else [])
    for corner, style in zip(shown, ("-", "--")):
        levels = sorted(data["corners"][corner]["levels"], key=lambda level: level["pin_dbm"])
        pin = [level["pin_dbm"] for level in levels]
        left.plot(pin, [level["pout_dbm"] for level in levels], "C0" + style, label=f"Pout {corner}")
        left.plot(pin, [level["gain_db"] for level in levels], "C1" + style, label=f"gain {corner}")
        left.plot(input_p1db(data["corners"][corner]), data["corners"][corner]["p1db_dbm"], "o", color="C0",
                  markersize=4)
        right.plot(pin, [level["pae_pct"] for level in levels], "C2" + style, label=corner)
    limit = data["stress"]["pin_dbm"]
    for axes in (left, right):
        axes.axvline(limit, color="0.5", linewidth=0.8, linestyle=":")
        axes.set_xlabel("Pin (dBm)")
        axes.grid(True, linewidth=0.3)
    left.set_ylabel("Pout (dBm), gain (dB)")
    right.set_ylabel("PAE (%)")
    left.legend(fontsize=7)
    right.legend(fontsize=7)
    fig.suptitle("2.44 GHz into 50 ohm; dots: P1dB; dotted line: stress limit", fontsize=9)
    fig.tight_layout()
    save(fig, path)


def draw_modes(data, path):
    fig, axes = figure()
    for (mode, values), colour in zip(data.items(), ("C0", "C3")):
        shown = ["tt"] + ([values["worst"]] if values["worst"] != "tt" else [])
        for corner, style in zip(shown, ("-", "--")):
            levels = sorted(values["corners"][corner]["levels"], key=lambda level: level["pout_dbm"])
            axes.plot([level["pout_dbm"] for level in levels], [level["pae_pct"] for level in levels],
                      colour + style, label=f"{mode}, {corner}")
    axes.axvline(10, color="0.5", linewidth=0.8, linestyle=":")
    axes.set_xlabel("Pout (dBm)")
    axes.set_ylabel("PAE (%)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    fig.suptitle("2.44 GHz into 50 ohm, both rails counted; dotted line: 10 dBm", fontsize=9)
    fig.tight_layout()
    save(fig, path)


def draw_sparameters(data, path):
    fig, (left, right) = figure(1, 2)
    tt = data["corners"]["tt"]
    gigahertz = tt["frequency"] / 1e9
    for name, colour in (("s21", "C0"), ("s11", "C1"), ("s22", "C2")):
        left.plot(gigahertz, 20 * numpy.log10(numpy.abs(tt[name])), colour, label=f"{name.upper()} tt")
    for corner, values in data["corners"].items():
        right.semilogy(values["frequency"] / 1e9, values["k"], linewidth=1.5 if corner == data["worst"] else 0.8,
                       label=corner)
    right.axhline(1, color="0.3", linewidth=0.8, linestyle=":")
    for axes in (left, right):
        axes.axvline(2.44, color="0.5", linewidth=0.8, linestyle=":")
    # K runs to 1e12 at the lowest frequencies, where S12 S21 is tiny
    right.set_ylim(0.5, 1e3)
    left.set_ylim(-40, 30)
    left.set_ylabel("dB")
    right.set_ylabel("K")
    for axes in (left, right):
        axes.set_xlabel("frequency (GHz)")
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7)
    fig.tight_layout()
    save(fig, path)


def draw_iq(data, path):
    fig, axes = figure()
    corners = list(data["corners"])
    for position, corner in enumerate(corners):
        before, after = data["corners"][corner]["iq_uncal_error_pct"], data["corners"][corner]["iq_error_pct"]
        axes.plot([position - 0.12] * len(before), before, "o", color="C3", markersize=4, fillstyle="none",
                  label="reset code 32" if position == 0 else None)
        axes.plot([position + 0.12] * len(after), after, "o", color="C0", markersize=4,
                  label="after calibration" if position == 0 else None)
    for limit in data["limits"]:
        axes.axhline(limit, color="0.3", linewidth=0.8, linestyle=":")
    axes.axhline(0, color="0.6", linewidth=0.5)
    axes.set_xticks(range(len(corners)), corners)
    axes.set_ylabel("output-stage Iq error from 16 mA (%)")
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(fontsize=7)
    fig.tight_layout()
    save(fig, path)


def draw_waveform(data, path):
    fig, (top, middle, bottom) = figure(3, 1, sharex=True)
    microseconds = data["time"] * 1e6
    top.step(microseconds, data["code"], where="post", color="C0", label="code")
    top.set_ylabel("code")
    done = top.twinx()
    done.plot(microseconds, data["done"], color="C3", linewidth=0.8)
    done.set_ylabel("done (V)", fontsize=8)
    middle.plot(microseconds, data["vbias"], color="C2")
    middle.set_ylabel("vbias (V)")
    bottom.plot(microseconds, data["iq"] * 1e3, color="C1")
    bottom.set_ylabel("Iq (mA)")
    bottom.set_xlabel("time (us)")
    for axes in (top, middle, bottom):
        axes.grid(True, linewidth=0.3)
        axes.axvline(data["t_en"] * 1e6, color="0.4", linewidth=0.8, linestyle=":")
    top.annotate("en", (data["t_en"] * 1e6, 0.5), xycoords=("data", "axes fraction"), xytext=(3, 0),
                 textcoords="offset points", fontsize=8)
    fig.tight_layout()
    save(fig, path)


def draw_model(data, path):
    fig, (amam, ampm, spectrum) = figure(1, 3)
    sweep, fine, tone = (data[name]["table"] for name in MODEL_COLUMNS)
    amam.plot(sweep[:, 0], sweep[:, 2], "o", color="C0", markersize=3, label="table")
    amam.plot(fine[:, 0], fine[:, 2], "x", color="C1", markersize=4, label="transistors")
    amam.plot(fine[:, 0], fine[:, 4], "-", color="C2", label="model")
    ampm.plot(sweep[:, 0], sweep[:, 3], "o", color="C0", markersize=3)
    ampm.plot(fine[:, 0], fine[:, 3], "x", color="C1", markersize=4)
    ampm.plot(fine[:, 0], fine[:, 5], "-", color="C2")
    floor = tone[:, 1].max() - 80
    spectrum.vlines(tone[:, 0], floor, numpy.maximum(tone[:, 1], floor), color="C2")
    spectrum.set_ylim(bottom=floor)
    amam.set_title("AM-AM", fontsize=9)
    ampm.set_title("AM-PM", fontsize=9)
    spectrum.set_title("two tones, model", fontsize=9)
    amam.set_ylabel("gain (dB)")
    ampm.set_ylabel("phase (deg)")
    spectrum.set_ylabel("Pout (dBm)")
    for axes in (amam, ampm):
        axes.set_xlabel("Pin (dBm)")
    offset = data["two_tone.csv"]["header"][0]
    spectrum.set_xlabel("offset (MHz)" if offset == "offset_mhz" else offset)
    for axes in (amam, ampm, spectrum):
        axes.grid(True, linewidth=0.3)
    amam.legend(fontsize=7)
    fig.tight_layout()
    save(fig, path)


def draw_predistortion(data, path):
    fig, panels = figure(1, len(data), sharey=True)
    for axes, (corner, values) in zip(panels, data.items()):
        table = values["table"]
        floor = table[:, 1:].max() - 80
        apart = 0.15 * (table[1, 0] - table[0, 0])
        axes.vlines(table[:, 0] - apart, floor, numpy.maximum(table[:, 1], floor), color="C0", label="plain")
        axes.vlines(table[:, 0] + apart, floor, numpy.maximum(table[:, 2], floor), color="C3", label="predistorted")
        axes.set_ylim(bottom=floor)
        axes.set_title(f"{corner}, {values['total_input_dbm']:.1f} dBm in: IM3 {values['plain_im3_dbc']:.1f} and "
                       f"{values['predistorted_im3_dbc']:.1f} dBc", fontsize=8)
        axes.set_xlabel("offset from 2.44 GHz (MHz)")
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel("Pout (dBm)")
    panels[0].legend(fontsize=7)
    fig.tight_layout()
    save(fig, path)


def draw_cell(axes, data, size=9):
    from matplotlib.collections import PolyCollection
    from matplotlib.patches import Patch

    handles = []
    for name, colour, filled, polygons in data["shapes"]:
        if filled:
            axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=0.5))
            handles.append(Patch(facecolor=colour, alpha=0.5, label=name))
        else:
            axes.add_collection(PolyCollection(polygons, facecolors="none", edgecolors=colour, linewidths=0.5))
            handles.append(Patch(facecolor="none", edgecolor=colour, label=name))
    left, bottom, right, top = data["box"]
    axes.set_xlim(left, right)
    axes.set_ylim(bottom, top)
    axes.set_aspect("equal")
    axes.set_title(f"{data['cell']}, {right - left:.0f} x {top - bottom:.0f} um", fontsize=size)
    return handles


def draw_layout(data, path):
    fig, axes = figure()
    handles = draw_cell(axes, data)
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(handles=handles, fontsize=6, loc="center left", bbox_to_anchor=(1.01, 0.5), frameon=False)
    fig.tight_layout()
    save(fig, path)


def draw_cells(cells, path):
    """Every drawn cell in a grid, each at its own scale."""
    columns = math.ceil(len(cells) / 2)
    fig, grid = figure(2, columns, squeeze=False)
    for axes in grid.flat[len(cells):]:
        axes.set_axis_off()
    for axes, data in zip(grid.flat, cells):
        handles = draw_cell(axes, data, size=7)
        axes.tick_params(labelsize=5)
    fig.legend(handles=handles, fontsize=5, loc="lower center", ncol=len(handles), frameon=False)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    save(fig, path)


FIGURES = {
    "power": ("pa_power_sweep.png", lambda args, config: load_power(args.runs, config), draw_power),
    "sparameters": ("pa_sparameters.png", lambda args, config: load_sparameters(args.runs, config), draw_sparameters),
    "iq": ("pa_iq_calibration.png", lambda args, config: load_iq(args.runs, config), draw_iq),
    "waveform": ("pa_calibration_waveform.png", lambda args, config: load_waveform(args.runs, config), draw_waveform),
    "model": ("pa_model.png", lambda args, config: load_model(args.runs, config), draw_model),
    "modes": ("pa_modes_pae.png", lambda args, config: load_modes(args.runs, config), draw_modes),
    "predistortion": ("pa_predistortion.png", lambda args, config: load_predistortion(args.runs, config),
                      draw_predistortion),
    "pa_output": ("pa_output_layout.png", lambda args, config: load_layout(args.gds, "pa_output"), draw_layout),
    "bias_dac": ("bias_dac_layout.png", lambda args, config: load_layout(args.gds, "bias_dac"), draw_layout),
    "cells": ("drawn_cells.png", lambda args, config: [load_layout(args.gds, cell) for cell in DRAWN_CELLS], draw_cells),
}


def spread(name, values):
    """'name: least (corner) to greatest (corner), tt value' of {corner: value}."""
    low, high = worst_corner(values), worst_corner(values, lowest=False)
    return f"{name}: {values[low]:.4g} ({low}) to {values[high]:.4g} ({high}), tt {values['tt']:.4g}"


def summary(name, data):
    """The figures that the datasheet states, as text lines."""
    lines = []
    if name == "power":
        corners = data["corners"]
        lines += [spread(figure_name, {corner: corners[corner][figure_name] for corner in corners})
                  for figure_name in POWER_FIGURES]
        lines.append(spread("input P1dB (dBm)", {corner: input_p1db(values) for corner, values in corners.items()}))
        lines.append(f"lowest P1dB at {data['worst']}")
        stress = data["stress"]
        lines.append(f"every stress row holds at every corner up to Pin = {stress['pin_dbm']:.4g} dBm "
                     f"(last level held at {stress['corner']})")
        if first := stress["first"]:
            broken = ", ".join(f"{row} = {value:.4g}" for row, value in first["rows"].items())
            lines.append(f"first broken at Pin = {first['pin_dbm']:.4g} dBm ({first['corner']}): {broken}")
        else:
            lines.append("no stress row broken at any level swept")
        for corner, values in corners.items():
            own = stress_limit({corner: values["levels"]}, data["rows"])
            swept = max(level["pin_dbm"] for level in values["levels"])
            broken = ", ".join(f"{row} = {value:.4g}" for row, value in (own["first"] or {}).get("rows", {}).items())
            lines.append(f"  {corner}: input P1dB {input_p1db(values):.4g} dBm, held up to {own['pin_dbm']:.4g} dBm, "
                         + (f"first broken at {own['first']['pin_dbm']:.4g} dBm: {broken}" if own["first"]
                            else f"nothing broken up to {swept:.4g} dBm"))
    elif name == "sparameters":
        corners = data["corners"]
        at = {corner: int(numpy.argmin(abs(values["frequency"] - 2.44e9))) for corner, values in corners.items()}
        for parameter in ("s21", "s11", "s22"):
            lines.append(spread(f"{parameter} at 2.44 GHz (dB)", {
                corner: 20 * math.log10(abs(values[parameter][at[corner]])) for corner, values in corners.items()}))
        lines.append(spread("least K", {corner: values["k"].min() for corner, values in corners.items()}))
        lines.append(spread("greatest |delta|", {corner: values["delta"].max() for corner, values in corners.items()}))
    elif name == "iq":
        for figure_name in CAL_FIGURES:
            values = {corner: values[figure_name] for corner, values in data["corners"].items()}
            everything = [value for runs in values.values() for value in runs]
            lines.append(f"{figure_name}: {min(everything):.4g} to {max(everything):.4g} over {len(everything)} runs, "
                         f"nominal tt {values['tt'][0]:.4g}")
            lines += [f"  {corner}: {min(runs):.4g} to {max(runs):.4g}" for corner, runs in values.items()]
    elif name == "modes":
        for mode, values in data.items():
            corners = values["corners"]
            for figure_name in ("p1db_dbm", "pae_10dbm_pct"):
                lines.append(spread(f"{mode} {figure_name}", {corner: corners[corner][figure_name]
                                                               for corner in corners}))
    elif name == "predistortion":
        for corner, values in data.items():
            lines.append(f"{corner}: IM3 {values['plain_im3_dbc']:.4g} dBc plain, {values['predistorted_im3_dbc']:.4g} "
                         f"dBc predistorted, {values['im3_improvement_db']:.4g} dB better, "
                         f"{values['total_input_dbm']:.4g} dBm total input")
    elif name == "waveform":
        lines.append(f"done at {data['t_done'] * 1e6:.4g} us, code {data['code_final']:g}")
    return [f"{name}: {line}" for line in lines]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figures", nargs="*", default=list(FIGURES), help=f"of {', '.join(FIGURES)} (default: all)")
    parser.add_argument("--runs", type=Path, default=ROOT / "build/datasheet",
                        help="folder holding the --out folders of signoff sim")
    parser.add_argument("--gds", type=Path, default=ROOT / "build/gds", help="folder of the drawn cells")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc", help="folder to write the figures into")
    args = parser.parse_args(argv)
    if unknown := [name for name in args.figures if name not in FIGURES]:
        parser.error(f"unknown figure: {', '.join(unknown)}")

    # read every input first, so a bad one leaves every figure as it was
    try:
        config = load_config(ROOT)
        loaded = {name: FIGURES[name][1](args, config) for name in args.figures}
    except DataError as error:
        print(f"plots: {error}; no figure written", file=sys.stderr)
        return 1

    for name, data in loaded.items():
        for line in summary(name, data):
            print(line)

    args.doc.mkdir(parents=True, exist_ok=True)
    for name, data in loaded.items():
        path = args.doc / FIGURES[name][0]
        FIGURES[name][2](data, path)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
