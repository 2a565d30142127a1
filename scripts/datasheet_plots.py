#==============================================================================
# datasheet_plots.py  Datasheet curves from a whole signoff run
#==============================================================================

import csv
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

PERIOD = 2e-9
START = 41e-9
PERIODS = 128
BOXES = 32
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "#1f5fa8", "ss_cold": "#2a9a4a", "ff_hot": "#c0392b"}


def fail(message):
    sys.exit(f"datasheet_plots: {message}")


def read_columns(path):
    if not path.is_file():
        fail(f"missing {path}")
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            continue
    if not rows:
        fail(f"no data in {path}")
    return np.array(rows)


def figures(log_path):
    if not log_path.is_file():
        fail(f"missing {log_path}")
    values = {}
    for line in log_path.read_text().splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}")


#------------------------------------------------------------------------------
# Spectra
#------------------------------------------------------------------------------

# Box averages of the piecewise-linear waveform, as the SFDR script takes them
def box_spectrum(wave):
    times, values = wave[:, 0], wave[:, 1]
    edges = START + np.arange(PERIODS * BOXES + 1) * PERIOD / BOXES
    if times[0] > edges[0] or times[-1] < edges[-1]:
        fail("waveform does not span the record")
    grid = np.union1d(times[(times > edges[0]) & (times < edges[-1])], edges)
    levels = np.interp(grid, times, values)
    area = np.concatenate(
        ([0.0], np.cumsum(np.diff(grid) * (levels[1:] + levels[:-1]) / 2)))
    at_edges = np.interp(edges, grid, area)
    samples = np.diff(at_edges) / (PERIOD / BOXES)
    spectrum = np.abs(np.fft.rfft(samples))[1:PERIODS // 2 + 1]
    return np.arange(1, PERIODS // 2 + 1), spectrum


def plot_spectra(run, out):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3))
    for axis, (bench, tone) in zip(axes, [("sfdr_lf", 5), ("sfdr_nyq", 61)]):
        folder = run / "spec" / bench / "tt"
        bins, spectrum = box_spectrum(read_columns(folder / f"{bench}.txt"))
        level = 20 * np.log10(spectrum / spectrum[tone - 1])
        axis.vlines(bins, -100, level, colors="#1f5fa8", linewidth=1.2)
        sfdr = figures(folder / "post.log").get("sfdr_dbc")
        axis.set_title(f"{tone}/128 fs at tt, SFDR {sfdr:.2f} dBc", fontsize=9)
        axis.set_xlabel("bin (fs / 128)")
        axis.set_ylim(-90, 5)
        axis.set_xlim(0, 65)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("level (dBc)")
    save(figure, out / "spectra.png")


#------------------------------------------------------------------------------
# INL and DNL
#------------------------------------------------------------------------------

def read_levels(path):
    table = read_columns(path)
    if table.shape[0] != 64:
        fail(f"{path} holds {table.shape[0]} codes, not 64")
    return table[:, 1]


def plot_linearity(run, out):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3))
    count = 0
    for corner in CORNERS:
        for folder in sorted((run / "spec" / "linearity").glob(f"{corner}_sample_*")):
            levels = read_levels(folder / "linearity.txt")
            lsb = (levels[63] - levels[0]) / 63
            inl = (levels - levels[0]) / lsb - np.arange(64)
            dnl = np.diff(levels) / lsb - 1
            style = dict(color=COLOURS[corner], linewidth=0.6, alpha=0.6)
            axes[0].plot(np.arange(64), inl, **style)
            axes[1].plot(np.arange(1, 64), dnl, **style)
            count += 1
    if count == 0:
        fail("no linearity samples found")
    for axis, name, limit in [(axes[0], "INL", 0.25), (axes[1], "DNL", 0.2)]:
        axis.axhline(limit, color="black", linewidth=0.8, linestyle="--")
        axis.axhline(-limit, color="black", linewidth=0.8, linestyle="--")
        axis.set_xlabel("code")
        axis.set_ylabel(f"{name} (LSB)")
        axis.set_title(f"{name}, {count} samples, extracted array", fontsize=9)
        axis.grid(alpha=0.3)
    handles = [plt.Line2D([], [], color=COLOURS[c], label=c) for c in CORNERS]
    axes[1].legend(handles=handles, fontsize=7)
    save(figure, out / "linearity.png")


#------------------------------------------------------------------------------
# Full-scale step
#------------------------------------------------------------------------------

def plot_step(run, out):
    folder = run / "spec" / "settle" / "ss_cold"
    wave = read_columns(folder / "settle.txt")
    edge = 41e-9
    window = (wave[:, 0] > edge - 0.5e-9) & (wave[:, 0] < edge + 2e-9)
    final = np.mean(wave[(wave[:, 0] > edge + 1.8e-9) & (wave[:, 0] < edge + 2e-9), 1])
    values = figures(folder / "run.log")
    lsb = 2 * final / 63
    figure, axis = plt.subplots(figsize=(5, 3))
    axis.plot((wave[window, 0] - edge) * 1e9, wave[window, 1] * 1e3, color="#1f5fa8")
    for sign in (-1, 1):
        axis.axhline((final + sign * lsb / 2) * 1e3, color="black",
                     linewidth=0.6, linestyle="--")
    axis.set_xlabel("time after the CLK edge (ns)")
    axis.set_ylabel("v(IOUTP) - v(IOUTN) (mV)")
    axis.set_title(f"Step from code 0 to 63 at ss_cold, within 0.5 LSB after "
                   f"{values['settling_up_ns']:.3f} ns", fontsize=9)
    axis.grid(alpha=0.3)
    save(figure, out / "step.png")


#------------------------------------------------------------------------------
# Segment crossing times
#------------------------------------------------------------------------------

def plot_crossing(run, out):
    figure, axis = plt.subplots(figsize=(6, 3))
    segments = np.arange(1, 11)
    for offset, corner in zip([-0.2, 0.0, 0.2], CORNERS):
        values = figures(run / "spec" / "crossing" / corner / "run.log")
        earliest = min(values[f"segment{k}_{kind}_ps"]
                       for k in segments for kind in ("on", "off"))
        for kind, marker in [("on", "^"), ("off", "v")]:
            times = [values[f"segment{k}_{kind}_ps"] - earliest for k in segments]
            axis.plot(segments + offset, times, marker, color=COLOURS[corner],
                      label=f"{corner} {kind}")
    axis.set_xticks(segments, ["T1", "T2", "T3", "T4", "T5", "T6", "T7",
                               "B2", "B1", "B0"])
    axis.set_ylabel("after the corner's earliest (ps)")
    axis.set_title("Output crossing of each segment toggled alone", fontsize=9)
    axis.legend(fontsize=6, ncol=3)
    axis.grid(alpha=0.3)
    save(figure, out / "crossing.png")


#------------------------------------------------------------------------------
# Model SFDR against frequency
#------------------------------------------------------------------------------

def plot_model(records, out):
    if not records.is_file():
        fail(f"missing {records}")
    with records.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        fail(f"no rows in {records}")
    failed = [row for row in rows if row["sfdr_dbc"] == "failed"]
    for row in failed:
        print(f"model tone {row['k']} of {row['set']} failed and is not drawn")
    rows = [row for row in rows if row["sfdr_dbc"] != "failed"]
    figure, axis = plt.subplots(figsize=(6, 3))
    for corner in CORNERS:
        points = sorted((int(row["k"]), float(row["sfdr_dbc"]))
                        for row in rows if row["set"] == corner)
        if points:
            tones, sfdr = zip(*points)
            axis.plot(tones, sfdr, color=COLOURS[corner], label=corner, linewidth=1)
    samples = {}
    for row in rows:
        if row["set"].startswith("tt_sample_"):
            tone = int(row["k"])
            samples[tone] = min(samples.get(tone, 999.0), float(row["sfdr_dbc"]))
    if samples:
        tones = sorted(samples)
        axis.plot(tones, [samples[tone] for tone in tones], color="grey",
                  linewidth=0.8, linestyle=":", label="worst of 20 samples, tt")
    axis.axhline(38, color="black", linewidth=0.8, linestyle="--", label="limit at k = 61")
    axis.set_xlabel("tone k (fin = k/128 fs)")
    axis.set_ylabel("SFDR (dBc)")
    axis.set_title("Model SFDR over the first Nyquist zone, 1024 periods", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    save(figure, out / "model_sfdr.png")


def main(argv):
    if len(argv) != 4:
        fail("usage: datasheet_plots.py RUN_FOLDER MODEL_RECORDS_CSV OUT_FOLDER")
    run, records, out = (pathlib.Path(arg) for arg in argv[1:])
    out.mkdir(parents=True, exist_ok=True)
    plot_spectra(run, out)
    plot_linearity(run, out)
    plot_step(run, out)
    plot_crossing(run, out)
    plot_model(records, out)


if __name__ == "__main__":
    main(sys.argv)
