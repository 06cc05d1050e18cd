# ---------------------------------------------------------------------------
# plots.py                datasheet plots from the Dickson model
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from cherect.model import CSTORE, Dickson

ROOT = Path(__file__).resolve().parent.parent
PGTH_RECORD = ROOT / "runs" / "pgth_temperature.txt"

# Model bench at tt, attempt 3, as printed (runs/model_fit.txt). The fit
# exists at tt only, so every curve is the tt model.
FIT_TT = Dickson(vth=0.09415, rs=139.625e3, c=2560.09e-15, cp=315.169e-15)

# pg rising threshold at ss_cold, the highest of the corners
RISING_THRESHOLD = 1.558
EXTERNAL_CAP     = 1e-9
CLAMP_RAIL       = 3.0
HELD_RAIL        = 0.4
ROW_CURRENT      = 0.4e-6

# drawn core and schematic chain at tt, 200 mV into 0.4 V (README section 4.3)
EXTRACTED_TT = 0.236e-6
SCHEMATIC_TT = 0.366e-6

SIZE = (6.0, 4.0)
DPI  = 100


class PlotError(Exception):
    pass


# ---------------------------------------------------------------------------
# Figure helpers
# ---------------------------------------------------------------------------

def _figure(title):
    figure = Figure(figsize=SIZE, dpi=DPI)
    FigureCanvasAgg(figure)
    axes = figure.subplots()
    axes.set_title(title, fontsize=10)
    axes.grid(True, color="0.85", linewidth=0.6)
    axes.tick_params(labelsize=8)
    return figure, axes


def _save(figure, path):
    figure.tight_layout()
    # no Software tag, so that a rerun writes the same bytes
    figure.savefig(path, dpi=DPI, metadata={"Software": None}, pil_kwargs={"optimize": True})
    return path


# ---------------------------------------------------------------------------
# Rail against amplitude
# ---------------------------------------------------------------------------

def rail_amplitude(path, model=FIT_TT):
    amplitudes = np.linspace(0.0, 0.6, 241)
    figure, axes = _figure("Rail against amplitude, model (tt fit)")

    curves = [("open", lambda v: model.open_circuit(v))]
    for current in (0.1e-6, 0.4e-6, 1e-6):
        curves.append((f"{current * 1e6:g} uA", lambda v, i=current: model.rail(v, i)))
    curves.append(("1 MOhm (tag)", lambda v: model.loaded_rail(v, 1e6)))

    for label, rail in curves:
        values = np.array([rail(v) for v in amplitudes])
        axes.plot(amplitudes * 1e3, np.where(values > 0, values, np.nan), label=label, linewidth=1.2)

    axes.axhline(CLAMP_RAIL, color="0.4", linestyle=":", linewidth=1)
    axes.text(250, CLAMP_RAIL + 0.05, "3.0 V (clamp, not in the model)", fontsize=7, color="0.3")
    axes.set_xlim(0, 600)
    axes.set_ylim(0, 3.6)
    axes.set_xlabel("Carrier amplitude at rfin (mV)", fontsize=9)
    axes.set_ylabel("vstore (V)", fontsize=9)
    axes.legend(title="Load", fontsize=7, title_fontsize=7, loc="upper left")
    return _save(figure, path)


# ---------------------------------------------------------------------------
# Current into a held rail
# ---------------------------------------------------------------------------

def rail_current(path, model=FIT_TT):
    rails = np.linspace(0.0, 3.0, 301)
    figure, axes = _figure("Current into a held rail, model (tt fit)")

    for amplitude in (0.2, 0.4, 0.6):
        currents = np.array([model.current(amplitude, v) for v in rails])
        axes.plot(rails, np.where(currents > 0, currents * 1e6, np.nan),
                  label=f"{amplitude * 1e3:.0f} mV", linewidth=1.2)

    axes.axhline(ROW_CURRENT * 1e6, color="0.4", linestyle=":", linewidth=1)
    axes.text(1.6, ROW_CURRENT * 1e6 * 1.08, "0.4 uA row minimum", fontsize=7, color="0.3")
    axes.plot([HELD_RAIL], [EXTRACTED_TT * 1e6], "kx", markersize=7,
              label="extracted core, 200 mV")
    axes.plot([HELD_RAIL], [SCHEMATIC_TT * 1e6], "k+", markersize=8,
              label="schematic chain, 200 mV")
    axes.set_yscale("log")
    axes.set_xlim(0, 3.0)
    axes.set_ylim(0.05, 20)
    axes.set_xlabel("Held rail vstore (V)", fontsize=9)
    axes.set_ylabel("Current into the rail (uA)", fontsize=9)
    axes.legend(fontsize=7, loc="upper right")
    return _save(figure, path)


# ---------------------------------------------------------------------------
# Charging time to the rising threshold
# ---------------------------------------------------------------------------

def charging_time(path, model=FIT_TT, threshold=RISING_THRESHOLD):
    reach = (threshold / (2 * model.stages) + model.vth) / model.a
    amplitudes = np.linspace(0.0, 0.6, 241)
    amplitudes = amplitudes[amplitudes > reach * 1.005]
    if amplitudes.size == 0:
        raise PlotError(f"the model never charges to {threshold:g} V below 600 mV")
    figure, axes = _figure(f"Charging time from 0 V to {threshold:g} V, model (tt fit)")

    for label, capacitance in (("Cstore 30 pF", CSTORE), ("Cstore + 1 nF", CSTORE + EXTERNAL_CAP)):
        times = [model.charging_time(v, 0.0, threshold, capacitance=capacitance) for v in amplitudes]
        axes.plot(amplitudes * 1e3, np.array(times) * 1e6, label=label, linewidth=1.2)

    axes.axvline(reach * 1e3, color="0.4", linestyle=":", linewidth=1)
    axes.text(reach * 1e3 + 4, 60, f"open rail {threshold:g} V\nat {reach * 1e3:.0f} mV", fontsize=7, color="0.3")
    axes.set_yscale("log")
    axes.set_ylim(2, 2e3)
    axes.set_xlim(300, 600)
    axes.set_xlabel("Carrier amplitude at rfin (mV)", fontsize=9)
    axes.set_ylabel("Time (us)", fontsize=9)
    axes.legend(title="No load on vstore", fontsize=7, title_fontsize=7, loc="upper right")
    return _save(figure, path)


# ---------------------------------------------------------------------------
# Power-good threshold over temperature (recorded runs)
# ---------------------------------------------------------------------------

ROW = re.compile(r"^\s*(tt|ss|ff)\s+(typ|wcs|bcs)\s+(-?\d+)\s+(\d+\.\d+)\s+(\d+\.\d+)\s*$")


def read_pgth(path=PGTH_RECORD):
    """Rising and falling thresholds per process and temperature from the recorded table."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no recorded pgth runs in {path}")
    table = {}
    for line in path.read_text().splitlines():
        match = ROW.match(line)
        if match:
            process, _, temp, rise, fall = match.groups()
            table.setdefault(process, []).append((float(temp), float(rise), float(fall)))
    if set(table) != {"tt", "ss", "ff"} or any(len(rows) < 2 for rows in table.values()):
        raise PlotError(f"{path} does not hold pgth at two or more temperatures for tt, ss and ff")
    return {process: sorted(rows) for process, rows in table.items()}


def pg_threshold(path, record=PGTH_RECORD):
    table = read_pgth(record)
    figure, axes = _figure("Power-good thresholds over temperature, schematic")

    for process, colour in (("ss", "tab:blue"), ("tt", "tab:green"), ("ff", "tab:red")):
        temps, rises, falls = zip(*table[process])
        axes.plot(temps, rises, "o-", color=colour, label=f"{process} rising", linewidth=1.2, markersize=4)
        axes.plot(temps, falls, "s--", color=colour, label=f"{process} falling", linewidth=1.0, markersize=3)

    for level, text in ((1.0, "1.0 V rising minimum"), (1.6, "1.6 V rising maximum"), (0.9, "0.9 V falling minimum")):
        axes.axhline(level, color="0.4", linestyle=":", linewidth=1)
        axes.text(1, level + 0.01, text, fontsize=7, color="0.3")
    axes.set_xlim(-2, 72)
    axes.set_ylim(0.85, 1.8)
    axes.set_xlabel("Temperature (C)", fontsize=9)
    axes.set_ylabel("vstore at the pg edge (V)", fontsize=9)
    axes.legend(fontsize=7, ncol=3, loc="upper right")
    return _save(figure, path)


# ---------------------------------------------------------------------------
# Model figures quoted beside the plots
# ---------------------------------------------------------------------------

def model_figures(model=FIT_TT, threshold=RISING_THRESHOLD):
    reach = (threshold / (2 * model.stages) + model.vth) / model.a
    return [
        ("a = C / (C + Cp)",                           model.a,                                  ""),
        ("output resistance",                          model.resistance / 1e3,                   "kOhm"),
        ("open rail, 200 mV",                          model.open_circuit(0.2),                  "V"),
        ("current into 0.4 V, 199.98 mV",              model.current(0.19998, HELD_RAIL) * 1e6,  "uA"),
        ("rail at 0.4 uA, 200 mV",                     model.rail(0.2, ROW_CURRENT),             "V"),
        ("rail on 1 MOhm, 200 mV",                     model.loaded_rail(0.2, 1e6),              "V"),
        ("rail on 1 MOhm, 600 mV",                     model.loaded_rail(0.6, 1e6),              "V"),
        (f"amplitude for an open rail of {threshold:g} V", reach * 1e3,                          "mV"),
        (f"0 to {threshold:g} V on 30 pF, 600 mV",     model.charging_time(0.6, 0.0, threshold) * 1e6, "us"),
        (f"0 to {threshold:g} V on 30 pF + 1 nF, 600 mV",
         model.charging_time(0.6, 0.0, threshold, capacitance=CSTORE + EXTERNAL_CAP) * 1e6,      "us"),
        ("ripple at 1 uA on 30 pF",                    model.ripple(1e-6) * 1e6,                 "uV"),
    ]


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

PLOTS = [
    ("rail_amplitude.png", rail_amplitude),
    ("rail_current.png", rail_current),
    ("charging_time.png", charging_time),
    ("pg_threshold.png", pg_threshold),
]


def write_all(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"{folder} is not a folder")
    return [draw(folder / name) for name, draw in PLOTS]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cherect.plots", description="Datasheet plots")
    parser.add_argument("folder", type=Path)
    args = parser.parse_args(argv)
    try:
        paths = write_all(args.folder)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"{path}  {path.stat().st_size} bytes")
    print("model, tt fit:")
    for name, value, unit in model_figures():
        print(f"  {name:46s} {value:10.4g} {unit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
