#!/usr/bin/env python3
# Datasheet plots

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.ac import reflection_db
from measure.common import CENTER_HZ, MeasureError, point_index
from measure.files import read_values, read_wrdata
from measure.loop import loop_gain, margins
from measure.noise import noise_figure_db
from measure.twotone import differential, intercept_dbm, tone_levels

SIGNOFF = ROOT / "build" / "signoff" / "cisna" / "spec"
PIN_SWEEP = ROOT / "build" / "pin_sweep" / "sim" / "spec" / "pin_sweep" / "tt"
BIAS_SWEEP = ROOT / "build" / "bias_sweep" / "iip3_bias.csv"
MODEL_BIAS = ROOT / "build" / "model_bias" / "sim" / "spec" / "model_bias"
DOC = ROOT / "doc"

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "ss_cold_low_rc")
SIZE_INCHES = (7.0, 4.5)
DPI = 100

# Level of the sign-off two-tone run whose intercept the extrapolation lines meet
ANCHOR_DBM = -30.0


class PlotError(Exception):
    """A plot whose run folders cannot give it."""


def run_folder(path):
    if not path.is_dir():
        raise PlotError(f"{path.relative_to(ROOT)} is missing")
    return path


def corner_folders(bench):
    return {corner: run_folder(SIGNOFF / bench / corner) for corner in CORNERS}


def source(folder):
    """How the run built its cells, from the headers of its cells.spice."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{path.relative_to(ROOT)} is missing")
    extracted = [line.split()[1].rstrip(",") for line in path.read_text().splitlines() if "extracted by" in line]
    if not extracted:
        return "all blocks schematic"
    return f"{' and '.join(extracted)} extracted, other blocks schematic"


def caption(run, folder, corners):
    return f"{run}, {corners}, {source(folder)}"


def figure(title, text):
    plot, axes = plt.subplots(figsize=SIZE_INCHES, dpi=DPI)
    axes.set_title(f"{title}\n{text}", fontsize=9)
    return plot, axes


def save(plot, name):
    path = DOC / name
    plot.tight_layout()
    plot.savefig(path, dpi=DPI)
    plt.close(plot)
    print(f"plots: wrote {path.relative_to(ROOT)}")


def corner_style(corner):
    if corner == "tt":
        return {"linewidth": 2.0, "zorder": 3}
    return {"linewidth": 0.7, "alpha": 0.6}


def read_ac(folder):
    table = read_wrdata(folder / "ac.txt", complex_names=("vout", "vemf", "vin", "iin"), scale="frequency")
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = 20.0 * np.log10(np.abs(table["vout"] / (table["vemf"] / 2.0)))
        s11 = reflection_db(table["vin"] / table["iin"])
    return table.scale, gain, s11


def plot_gain_s11():
    modes = {"gain mode": (corner_folders("ac_gain"), "C0"), "linearity mode": (corner_folders("ac_linear"), "C1")}
    text = caption("signoff run", modes["gain mode"][0]["tt"], "tt bold, corners thin")
    plot, (gain_axes, s11_axes) = plt.subplots(2, 1, sharex=True, figsize=SIZE_INCHES, dpi=DPI)
    gain_axes.set_title(f"Gain and S11 against frequency\n{text}", fontsize=9)

    # Draw each mode at every corner
    for mode, (folders, color) in modes.items():
        for corner, folder in folders.items():
            frequency, gain, s11 = read_ac(folder)
            label = mode if corner == "tt" else None
            gain_axes.plot(frequency / 1e6, gain, color=color, label=label, **corner_style(corner))
            s11_axes.plot(frequency / 1e6, s11, color=color, label=label, **corner_style(corner))
            if corner == "tt":
                center = point_index(frequency, CENTER_HZ)
                print(f"plots: {mode} at tt, {gain[center]:.2f} dB gain at 900 MHz, S11 at most {np.max(s11):.2f} dB")

    gain_axes.set_ylabel("gain (dB)")
    s11_axes.set_ylabel("S11 (dB)")
    s11_axes.set_xlabel("frequency (MHz)")
    s11_axes.axhline(-10.0, color="grey", linestyle=":", linewidth=0.8)
    for axes in (gain_axes, s11_axes):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8)
    save(plot, "plot_gain_s11.png")


def plot_nf():
    folders = corner_folders("noise")
    plot, axes = figure(
        "Noise figure against frequency, gain mode, 100 ohm source at 290 K",
        caption("signoff run", folders["tt"], "tt bold, corners thin"),
    )
    for corner, folder in folders.items():
        table = read_wrdata(folder / "noise.txt", real_names=("inoise_spectrum",), scale="frequency")
        nf = noise_figure_db(table["inoise_spectrum"])
        axes.plot(table.scale / 1e6, nf, marker="o", markersize=3, label=corner, **corner_style(corner))
        if corner == "tt":
            center = point_index(table.scale, CENTER_HZ)
            print(f"plots: NF at tt, {nf[center]:.2f} dB at 900 MHz")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("noise figure (dB)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, ncol=2)
    save(plot, "plot_nf.png")


def finished(folder):
    # A sweep still running has written some levels only, and its log lacks ngspice's last note
    path = folder / "run.log"
    if not path.is_file() or "Simulation executed from .control section" not in path.read_text():
        raise PlotError(f"{folder.relative_to(ROOT)} holds no finished run")
    return folder


def sweep_levels(folder):
    """Input level and output tone and IM3 in dB of peak volts, one row per level."""
    values = read_values(folder / "levels.txt", required=("t0",), extra=True)
    start = values.pop("t0")
    if not values:
        raise PlotError(f"{folder.relative_to(ROOT)}/levels.txt lists no tone file")
    rows = []
    for name, level in values.items():
        time, signal = differential(folder / f"{name}.txt")
        tone, product = tone_levels(time, signal, start)
        rows.append((level, tone, product))
        print(f"plots: {name}.txt, {level:g} dBm, tone {tone:.2f} dBV, IM3 {product:.2f} dBV")
    return np.array(sorted(rows))


def plot_two_tone():
    folder = finished(run_folder(PIN_SWEEP))
    rows = sweep_levels(folder)
    level, tone, product = rows.T
    if ANCHOR_DBM not in level:
        raise PlotError(f"the sweep has no level at {ANCHOR_DBM:g} dBm")

    # Report the IM3 slope between neighbouring levels
    for index in range(1, len(level)):
        slope = (product[index] - product[index - 1]) / (level[index] - level[index - 1])
        print(f"plots: IM3 slope {slope:.2f} dB/dB from {level[index - 1]:g} to {level[index]:g} dBm")

    # Extrapolate slopes 1 and 3 from the anchor level
    anchor = int(np.flatnonzero(level == ANCHOR_DBM)[0])
    iip3 = intercept_dbm(ANCHOR_DBM, tone[anchor], product[anchor])
    print(f"plots: IIP3 {iip3:.2f} dBm from the {ANCHOR_DBM:g} dBm level")
    reach = np.array([level[0], iip3 + 3.0])
    tone_line = tone[anchor] + (reach - ANCHOR_DBM)
    product_line = product[anchor] + 3.0 * (reach - ANCHOR_DBM)

    plot, axes = figure(
        "Two tones at 895 and 905 MHz, linearity mode, output tone and IM3",
        caption("pin-sweep run", folder, "tt"),
    )
    axes.plot(level, tone, "o-", color="C0", label="tone")
    axes.plot(level, product, "s-", color="C3", label="IM3")
    axes.plot(reach, tone_line, "--", color="C0", linewidth=0.8, label="slope 1")
    axes.plot(reach, product_line, "--", color="C3", linewidth=0.8, label="slope 3")
    intercept = tone[anchor] + (iip3 - ANCHOR_DBM)
    axes.plot([iip3], [intercept], "kx")
    axes.annotate(f"IIP3 {iip3:.1f} dBm", (iip3, intercept), textcoords="offset points", xytext=(-75, 6), fontsize=8)
    axes.set_xlabel("input power per tone (dBm, 100 ohm differential)")
    axes.set_ylabel("differential output (dBV peak)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    save(plot, "plot_two_tone.png")


def plot_start():
    folder = run_folder(SIGNOFF / "function" / "tt")
    levels = read_values(folder / "function_levels.txt", required=("vdd_final", "t_tone", "p_tone", "t_end"))
    table = read_wrdata(folder / "function.txt", real_names=("vdd", "vg", "sa", "sb"), scale="time", min_rows=4)
    before = table.scale <= levels["t_tone"]

    plot, axes = figure(
        "Start from a dead supply, linearity mode, before the test tone",
        caption("signoff run", folder, "tt"),
    )
    for name in ("vdd", "vg", "sa", "sb"):
        axes.plot(1e6 * table.scale[before], table[name][before], label=name, linewidth=1.0)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="center right")
    save(plot, "plot_start.png")


def read_loop(folder):
    voltage = read_wrdata(folder / "loop_voltage.txt", complex_names=("va", "vb"), scale="frequency", min_rows=20)
    current = read_wrdata(folder / "loop_current.txt", complex_names=("io", "il"), scale="frequency", min_rows=20)
    if len(voltage) != len(current) or np.any(voltage.scale != current.scale):
        raise PlotError(f"{folder.relative_to(ROOT)}: the two injections do not share one sweep")
    return voltage.scale, loop_gain(voltage["va"], voltage["vb"], current["io"] / current["il"])


def plot_loop():
    folders = corner_folders("servo_loop")
    text = caption("signoff run", folders["tt"], "tt bold, corners thin")
    plot, (magnitude_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=SIZE_INCHES, dpi=DPI)
    magnitude_axes.set_title(f"Servo loop gain, broken at the OTA output\n{text}", fontsize=9)

    for corner, folder in folders.items():
        frequency, gain = read_loop(folder)
        magnitude_axes.semilogx(frequency, 20.0 * np.log10(np.abs(gain)), label=corner, **corner_style(corner))
        phase_axes.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), label=corner, **corner_style(corner))
        if corner == "tt":
            dc_db, crossing, margin = margins(frequency, gain)
            print(f"plots: servo loop at tt, {dc_db:.1f} dB at DC, unity at {crossing / 1e3:.0f} kHz, margin {margin:.1f} deg")
            magnitude_axes.axvline(crossing, color="grey", linestyle=":", linewidth=0.8)
            phase_axes.axvline(crossing, color="grey", linestyle=":", linewidth=0.8)
            phase_axes.annotate(
                f"tt: unity at {crossing / 1e3:.0f} kHz, margin {margin:.0f} deg",
                (crossing, -180.0 + margin),
                textcoords="offset points",
                xytext=(8, 8),
                fontsize=8,
            )

    magnitude_axes.axhline(0.0, color="grey", linewidth=0.8)
    magnitude_axes.set_ylabel("|T| (dB)")
    phase_axes.axhline(-180.0, color="grey", linewidth=0.8)
    phase_axes.set_ylabel("phase of T (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    for axes in (magnitude_axes, phase_axes):
        axes.grid(True, which="both", alpha=0.3)
    magnitude_axes.legend(fontsize=7, ncol=3)
    save(plot, "plot_loop.png")


def read_csv(path, columns):
    """Rows of a generated CSV file as a dict of arrays, comment lines skipped."""
    if not path.is_file():
        raise PlotError(f"{path.relative_to(ROOT)} is missing")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    header = lines[0].split(",")
    missing = [name for name in columns if name not in header]
    if missing:
        raise PlotError(f"{path.relative_to(ROOT)} has no {', '.join(missing)}")
    rows = [line.split(",") for line in lines[1:]]
    table = {}
    for name in columns:
        index = header.index(name)
        try:
            table[name] = np.array([row[index] for row in rows])
        except IndexError:
            raise PlotError(f"{path.relative_to(ROOT)} has a short row") from None
    return table


def plot_gate_bias():
    transistors = read_csv(BIAS_SWEEP, ("corner", "vg_offset_v", "iip3_dbm", "fault"))
    if any(transistors["fault"]):
        raise PlotError(f"{BIAS_SWEEP.relative_to(ROOT)} lists failed runs")
    plot, axes = figure(
        "Linearity-mode IIP3 against gate bias, vg forced open loop",
        caption("bias-sweep and model-bias runs", run_folder(MODEL_BIAS / "tt"), "tt and ss_hot"),
    )
    for corner, color in (("tt", "C0"), ("ss_hot", "C3")):
        chosen = transistors["corner"] == corner
        offset = 1e3 * transistors["vg_offset_v"][chosen].astype(float)
        axes.plot(offset, transistors["iip3_dbm"][chosen].astype(float), "o-", color=color,
                  label=f"two-tone on transistors, {corner}")
        model = read_csv(run_folder(MODEL_BIAS / corner) / "gate_bias.csv",
                         ("vg_offset_mv", "iip3_dbm", "input_only_iip3_dbm"))
        offset = model["vg_offset_mv"].astype(float)
        axes.plot(offset, model["iip3_dbm"].astype(float), "s--", color=color, label=f"model, {corner}")
        axes.plot(offset, model["input_only_iip3_dbm"].astype(float), ":", color=color, linewidth=0.9,
                  label=f"model, input device alone, {corner}")
    axes.axvline(0, color="k", linewidth=0.6)
    axes.set_xlabel("vg above the servo's point (mV)")
    axes.set_ylabel("IIP3 (dBm, 100 ohm differential)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    save(plot, "plot_gate_bias.png")


PLOTS = (
    ("plot_gain_s11.png", plot_gain_s11),
    ("plot_nf.png", plot_nf),
    ("plot_two_tone.png", plot_two_tone),
    ("plot_start.png", plot_start),
    ("plot_loop.png", plot_loop),
    ("plot_gate_bias.png", plot_gate_bias),
)


def main():
    failed = []
    for name, make in PLOTS:
        print(f"plots: {name}")
        try:
            make()
        except (PlotError, MeasureError) as error:
            print(f"plots: ERROR {name} not made: {error}", file=sys.stderr)
            failed.append(name)
            plt.close("all")
    if failed:
        print(f"plots: {len(failed)} of {len(PLOTS)} not made: {' '.join(failed)}", file=sys.stderr)
        return 1
    print(f"plots: all {len(PLOTS)} made")
    return 0


if __name__ == "__main__":
    sys.exit(main())
