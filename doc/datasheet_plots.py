import argparse
import datetime
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bear import measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CMRR_CORNERS = ("ss_cold", "ff_hot")
CMRR_LIMIT_DB = 50.0
THD_TONES = (("thd", "thd.txt", "ff_hot_vdd_1.4_vin_pp_0.01", 1e3, 10, "1 kHz, hp_sel high, ff_hot at 1.4 V"),
             ("thd_eeg", "thd_eeg.txt", "ff_cold_vin_pp_0.01", 10.0, 5, "10 Hz, hp_sel low, ff_cold"))

# The Makefile runs exactly these commands, and the captions quote them.
SIMULATIONS = {
    "response": "signoff sim signoff/bear.toml hpf --corner tt,ss_cold,ss_hot,ff_cold,ff_hot "
                "-j 2 --out build/datasheet_response",
    "thd": "signoff sim signoff/bear.toml thd --corner ff_hot --at vdd=1.4 --at vin_pp=0.01 "
           "-j 2 --out build/datasheet_thd",
    "thd_eeg": "signoff sim signoff/bear.toml thd_eeg --corner ff_cold --at vin_pp=0.01 "
               "-j 2 --out build/datasheet_thd_eeg",
    "cmrr": "signoff sim signoff/bear.toml cmrr --corner ss_cold,ff_hot --at vdd=1.4 --samples 50 "
            "-j 2 --out build/datasheet_cmrr",
    "model": "signoff sim signoff/bear.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot "
             "-j 2 --out build/datasheet",
}
FIGURES = ("response", "noise", "thd", "cmrr")


class PlotError(Exception):
    """A plot cannot be drawn from what the runs left."""


# INPUTS

def out_folder(simulation):
    return Path(SIMULATIONS[simulation].split("--out ")[1])


def run_folder(root, simulation, bench, label):
    folder = root / out_folder(simulation) / "spec" / bench / label
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing; run `{SIMULATIONS[simulation]}` (make datasheet)")
    return folder


def read_columns(path, header):
    """Columns of a CSV whose first line that is not a # comment is exactly header."""
    try:
        lines = [line.strip() for line in Path(path).read_text().splitlines()]
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    lines = [line for line in lines if line and not line.startswith("#")]
    if not lines or lines[0].split(",") != list(header):
        raise PlotError(f"{path}: header must be {','.join(header)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(header):
            raise PlotError(f"{path}: data line {number} has {len(fields)} fields, not {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise PlotError(f"{path}: unparsed data line {number}: {line!r}") from None
    if not rows:
        raise PlotError(f"{path}: no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise PlotError(f"{path}: nan or inf in the data")
    return {name: table[:, column] for column, name in enumerate(header)}


def read_printed(path, name):
    """A figure that ngspice printed as `name = number` in a run log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise PlotError(f"{path}: expected one line `{name} = value`, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise PlotError(f"{path}: unparsed value of {name}: {found[0]!r}") from None


def read_wrdata(path):
    try:
        return measure.read_wrdata(path)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None


def netlist_of(folders):
    """extracted leaves when a run simulated any cell from its layout, else schematic."""
    for folder in folders:
        try:
            text = (folder / "cells.spice").read_text()
        except OSError as error:
            raise PlotError(f"cannot read the cells of {folder}: {error}") from None
        if "extracted by Magic" in text:
            return "extracted leaves"
    return "schematic"


def run_date(folders):
    latest = max((path.stat().st_mtime for folder in folders for path in folder.iterdir()),
                 default=None)
    if latest is None:
        raise PlotError(f"{folders[0]} is empty")
    return datetime.datetime.fromtimestamp(latest, datetime.timezone.utc).strftime("%Y-%m-%d")


# SPECTRUM

def output_spectrum(time, value, frequency, periods, points_per_period=256):
    """Amplitude spectrum in dB against the fundamental, from the last whole periods of a
    record on any time grid, resampled uniformly with no window."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    try:
        amplitude = measure.harmonics(time, value, frequency, count=1, periods=periods,
                                      points_per_period=points_per_period)[0]
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    if amplitude <= 0:
        raise PlotError("no fundamental")
    samples = periods * points_per_period
    start = time[-1] - periods / frequency
    grid = start + np.arange(samples) / (samples * frequency / periods)
    spectrum = 2.0 * np.abs(np.fft.rfft(np.interp(grid, time, value))) / samples
    spectrum[0] /= 2.0
    bins = np.arange(len(spectrum)) * frequency / periods
    return bins[1:], 20.0 * np.log10(np.maximum(spectrum[1:], 1e-30) / amplitude)


# FIGURES

def response(root):
    curves, folders = {}, []
    for corner in CORNERS:
        folder = run_folder(root, "response", "hpf", corner)
        folders.append(folder)
        for setting in ("low", "high"):
            data = read_wrdata(folder / f"hpf_{setting}.txt")
            if data["frequency"][0] > 0.05 or data["frequency"][-1] < 1e5:
                raise PlotError(f"{folder}/hpf_{setting}.txt does not sweep 0.05 Hz to 100 kHz")
            curves[corner, setting] = (data["frequency"], np.real(data["gain"]))

    def draw(axes):
        for index, corner in enumerate(CORNERS):
            for setting, style in (("low", "-"), ("high", "--")):
                frequency, gain = curves[corner, setting]
                keep = frequency >= 0.05
                axes.semilogx(frequency[keep], gain[keep], style, color=f"C{index}", linewidth=1,
                              label=f"{corner}, hp_sel {setting}")
        axes.set_xlim(0.05, 1e5)
        axes.set_ylim(0, 40)
        axes.set_xlabel("frequency (Hz)")
        axes.set_ylabel("gain (dB)")
        axes.legend(fontsize=6, loc="center left", bbox_to_anchor=(1.01, 0.5))

    source = f"{netlist_of(folders)}, {run_date(folders)}"
    return draw, f"`{SIMULATIONS['response']}`", source, 1


def noise(root):
    curves = {}
    for corner in CORNERS:
        folder = run_folder(root, "model", "model", corner)
        curves[corner] = read_columns(folder / "noise_density.csv",
                                      ("f_hz", "transistor_nv", "model_nv"))
        if len(curves[corner]["f_hz"]) < 2 or np.any(curves[corner]["f_hz"] <= 0):
            raise PlotError(f"{folder}/noise_density.csv needs two or more positive frequencies")

    def draw(axes):
        for index, corner in enumerate(CORNERS):
            data = curves[corner]
            axes.loglog(data["f_hz"], data["transistor_nv"], "-", color=f"C{index}", linewidth=1,
                        label=f"{corner}, transistors")
            axes.loglog(data["f_hz"], data["model_nv"], ":", color=f"C{index}", linewidth=1.5,
                        label=f"{corner}, model")
        axes.set_xlabel("frequency (Hz)")
        axes.set_ylabel("input-referred noise (nV/rtHz)")
        axes.legend(fontsize=6, loc="center left", bbox_to_anchor=(1.01, 0.5))

    folders = [run_folder(root, "model", "model", corner) for corner in CORNERS]
    return draw, f"`{SIMULATIONS['model']}`", f"model bench, {run_date(folders)}", 1


def thd(root):
    spectra, folders = [], []
    for simulation, file, label, frequency, periods, title in THD_TONES:
        folder = run_folder(root, simulation, simulation, label)
        folders.append(folder)
        data = read_wrdata(folder / file)
        if "vout" not in data:
            raise PlotError(f"{folder}/{file} lacks vout")
        try:
            figure = measure.thd_percent(data["time"], data["vout"], frequency, count=5,
                                         periods=periods)
        except measure.MeasureError as error:
            raise PlotError(f"{folder}/{file}: {error}") from None
        bins, level = output_spectrum(data["time"], data["vout"], frequency, periods)
        spectra.append((title, frequency, bins, level, figure))

    def draw(axes_pair):
        for axes, (title, frequency, bins, level, figure) in zip(axes_pair, spectra):
            keep = bins <= 10.5 * frequency
            axes.plot(bins[keep] / frequency, level[keep], linewidth=0.8)
            axes.set_xlim(0, 10.5)
            axes.set_ylim(-120, 5)
            axes.set_xlabel(f"harmonic of {frequency:g} Hz")
            axes.set_title(f"{title}: THD {figure:.3f} %", fontsize=8)
        axes_pair[0].set_ylabel("output (dB to the tone)")

    commands = " and ".join(f"`{SIMULATIONS[tone[0]]}`" for tone in THD_TONES)
    return draw, commands, f"{netlist_of(folders)}, {run_date(folders)}", 2


def model_cmrr_folders(root):
    base = root / out_folder("model") / "spec" / "model"
    folders = [folder for corner in CMRR_CORNERS for folder in sorted(base.glob(f"{corner}*"))
               if (folder / "cmrr_samples.csv").is_file()]
    # model_cmrr_yield runs at 1.4 V, so its own folders are taken where signoff sim made them
    at_supply = [folder for folder in folders if "vdd_1.4" in folder.name]
    chosen = at_supply or folders
    if not all(any(folder.name.startswith(corner) for folder in chosen) for corner in CMRR_CORNERS):
        raise PlotError(f"no cmrr_samples.csv for both {' and '.join(CMRR_CORNERS)} under {base}; "
                        f"run `{SIMULATIONS['model']}` (make datasheet)")
    return chosen


def condition_label(name):
    name = re.sub(r"_temp_([-\d.]+)", r", \1 C", name)
    return re.sub(r"_vdd_([\d.]+)", r", \1 V", name)


def transistor_cmrr(root):
    """CMRR of each mismatch sample of the cmrr bench by condition, and the sample folders.
    Both are empty where the bench was not run."""
    base = root / out_folder("cmrr") / "spec" / "cmrr"
    samples, folders = {}, sorted(base.glob("*_sample_*"))
    for folder in folders:
        condition = condition_label(folder.name.split("_sample_")[0])
        samples.setdefault(condition, []).append(read_printed(folder / "run.log", "cmrr_db"))
    return samples, folders


def cmrr(root):
    model = {}
    for folder in model_cmrr_folders(root):
        data = read_columns(folder / "cmrr_samples.csv", ("cmrr_db",))
        model[condition_label(folder.name)] = data["cmrr_db"]
    transistors, transistor_folders = transistor_cmrr(root)

    def draw(axes):
        values = np.concatenate(list(model.values()) + list(map(np.array, transistors.values())))
        edges = np.linspace(min(values.min(), CMRR_LIMIT_DB) - 2, values.max() + 2, 50)
        for index, (label, data) in enumerate(model.items()):
            axes.hist(data, bins=edges, histtype="step", color=f"C{index}",
                      label=f"model, {label} ({len(data)})")
        for index, (label, data) in enumerate(transistors.items()):
            axes.hist(data, bins=edges, histtype="stepfilled", alpha=0.35,
                      color=f"C{index + len(model)}", label=f"transistors, {label} ({len(data)})")
        axes.axvline(CMRR_LIMIT_DB, color="k", linestyle="--", linewidth=1, label="50 dB limit")
        axes.set_xlabel("CMRR at 50 Hz (dB)")
        axes.set_ylabel("samples")
        axes.legend(fontsize=6)

    commands, source = f"`{SIMULATIONS['model']}`", "model bench"
    if transistors:
        commands += f" and `{SIMULATIONS['cmrr']}`"
        source += f", transistors on the {netlist_of(transistor_folders[:1])}"
    folders = model_cmrr_folders(root) + transistor_folders
    return draw, commands, f"{source}, {run_date(folders)}", 1


BUILDERS = {"response": response, "noise": noise, "thd": thd, "cmrr": cmrr}
CAPTIONS = {
    "response": "Closed-loop differential gain at both hp_sel settings, every corner of the "
                "specification (solid hp_sel low, dashed hp_sel high).",
    "noise": "Input-referred noise density of the channel from .noise (solid) and from the "
             "model (dotted), every corner of the specification.",
    "thd": "Output spectrum of the 10 mVpp full-scale tone at 1 kHz (hp_sel high, 1.4 V) and "
           "at 10 Hz (hp_sel low), each at the corner that gave the highest THD of its row "
           "(thd_fullscale and thd_eeg) in the signoff run of 2026-12-25.",
    "cmrr": "CMRR at 50 Hz of every mismatch sample, from the model and from the transistors, "
            "labelled by corner and condition, with the 50 dB limit.",
}


# OUTPUT

def figure_block(name, command, source):
    return [f"![{name}](datasheet_{name}.png)", "",
            f"{CAPTIONS[name]} From {command} ({source}).", ""]


def replace_figure(text, name, block):
    begin, end = f"<!-- BEGIN FIGURE {name} -->", f"<!-- END FIGURE {name} -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise PlotError(f"the datasheet must hold the markers of figure {name} once, in order")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n" + "\n".join(block) + end + tail


def draw_figure(draw, panels, png):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, panels, figsize=(6.4, 3.4), dpi=100, sharey=panels > 1)
    draw(axes)
    for each in np.atleast_1d(axes):
        each.grid(True, which="both", linewidth=0.3, alpha=0.5)
        each.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(png, dpi=100, bbox_inches="tight")
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plots of doc/datasheet.md from build/datasheet*")
    parser.add_argument("figures", nargs="*", help=f"some of {', '.join(FIGURES)} (default: all)")
    parser.add_argument("--root", type=Path, default=ROOT)
    parser.add_argument("--doc", type=Path, default=Path("doc/datasheet.md"))
    arguments = parser.parse_args(argv)
    root, doc = arguments.root, arguments.root / arguments.doc
    unknown = set(arguments.figures) - set(FIGURES)
    if unknown:
        parser.error(f"no figure named {', '.join(sorted(unknown))}")

    # Every input is read before anything is drawn, so a missing run leaves no new plot.
    built, failures = {}, []
    for name in arguments.figures or FIGURES:
        try:
            built[name] = BUILDERS[name](root)
        except PlotError as error:
            failures.append(f"{name}: {error}")
    if failures:
        sys.exit("datasheet_plots: not drawn\n  " + "\n  ".join(failures))

    text = doc.read_text()
    for name, (draw, command, source, panels) in built.items():
        draw_figure(draw, panels, root / "doc" / f"datasheet_{name}.png")
        text = replace_figure(text, name, figure_block(name, command, source))
    doc.write_text(text)


if __name__ == "__main__":
    main()
