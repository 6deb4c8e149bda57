import argparse
import math
import pathlib
import re
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from clinicfold import cli, sparams

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
BAND = (2.4e9, 2.4835e9)
CENTRE = 2.44e9
PLOT = {"dpi": 100, "metadata": {"Software": None}}

# Short labels, and the README Results row that holds each row's per-corner figures
ROWS = {
    "s21_typ": ("S21 at 2.44 GHz, typical, 0.57 to 0.63 V and 0 to 70 C (dB)",
                "S21 at tt, 0.57 to 0.63 V and 0 to 70 C, least (dB)"),
    "s21": ("S21 at 2.44 GHz (dB)", "S21 at 2.44 GHz (dB)"),
    "s21_mismatch": ("S21 at 2.44 GHz, 20 mismatch samples (dB)", None),
    "s11": ("worst S11 in band (dB)", "worst S11 in band (dB)"),
    "rollett_k": ("least Rollett K, 0.1 to 10 GHz", "least Rollett K, 0.1 to 10 GHz"),
    "rollett_delta": ("largest \\|Delta\\|, 0.1 to 10 GHz", None),
    "nf": ("NF at 2.44 GHz (dB)", "NF at 2.44 GHz (dB)"),
    "iip3": ("IIP3 at -45 dBm per tone (dBm)", "IIP3 at -45 dBm per tone (dBm)"),
    "iip3_typ_stretch": ("IIP3 at typical, stretch (dBm)", "IIP3 at -45 dBm per tone (dBm)"),
    "power": ("supply power (mW)", "supply power (mW)"),
    "body_current": ("body current (uA)", "body current (uA)"),
    "function_typ": ("gain after power-up, typical (dB)", "gain after power-up (dB)"),
    "function": ("gain after power-up (dB)", "gain after power-up (dB)"),
    "model_iip3": ("model IIP3 error (dB)", None),
    "sfdr_stretch": ("SFDR in 2 MHz, stretch (dB)", None),
    "iref_n_headroom": ("vdd less v(iref_n) (V)", "vdd less v(iref_n) (V)"),
    "iref_p_level": ("v(iref_p) (V)", "v(iref_p) (V)"),
    "blocker_gain_change": ("gain change beside a -25 dBm blocker (dB)", "gain change beside a -25 dBm blocker (dB)"),
    "gain_step": ("gain step at 2.44 GHz (dB)", "gain step at 2.44 GHz (dB)"),
    "s11_low_gain": ("worst S11 in band, low gain (dB)", "worst S11 in band, low gain (dB)"),
    "rollett_k_low_gain": ("least Rollett K, low gain", "least Rollett K, low gain"),
    "rollett_delta_low_gain": ("largest \\|Delta\\|, low gain", None),
    "nf_low_gain": ("NF at 2.44 GHz, low gain (dB)", "NF at 2.44 GHz, low gain (dB)"),
    "iip3_low_gain": ("IIP3 at -45 dBm per tone, low gain (dBm)", "IIP3 at -45 dBm per tone, low gain (dBm)"),
    "blocker_low_gain": ("gain change beside a -20 dBm blocker, low gain (dB)",
                         "gain change beside a -20 dBm blocker, low gain (dB)"),
    "blocker_low_gain_stretch": ("gain change beside a -10 dBm blocker, low gain, stretch (dB)", None),
    "mode_power_ratio": ("low-gain over high-gain supply power", "low-gain over high-gain supply power"),
    "power_low_gain": ("supply power, low gain (mW)", "supply power, low gain (mW)"),
    "body_current_low_gain": ("body current, low gain (uA)", None),
    "mode_change_to_low": ("gain settled after gain_low rises (ns)", "gain settled after gain_low rises (ns)"),
    "mode_change_to_high": ("gain settled after gain_low falls (ns)", "gain settled after gain_low falls (ns)"),
}

# Operating voltages over which the kit's MOS models are valid, from the SKY130
# PDK documentation, Device Details, "1.8V low-VT NMOS FET" and "1.8V PMOS FET".
# The kit installed under $PDK_ROOT holds no device documentation.
NMOS_VBS_MAX = 0.3
PMOS_VBS_MIN = -0.1


class RecordError(Exception):
    pass


# RECORDS

def read(path, target):
    if not path.exists():
        raise RecordError(f"{path}: missing record ({target})")
    return path.read_text()


def cells(line):
    return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]


def table(text, path, first, columns=()):
    """The first Markdown table whose header begins with first and holds columns, as a list of dicts."""
    lines = text.splitlines()
    for number, line in enumerate(lines):
        header = cells(line) if line.lstrip().startswith("|") else []
        if header and header[0] == first and all(column in header for column in columns):
            rows = []
            for row in lines[number + 2:]:
                if not row.lstrip().startswith("|"):
                    break
                values = cells(row)
                if len(values) != len(header):
                    raise RecordError(f"{path}: row {row.strip()!r} has {len(values)} cells, the header {len(header)}")
                rows.append(dict(zip(header, values)))
            if not rows:
                raise RecordError(f"{path}: the table under {first!r} is empty")
            return rows
    raise RecordError(f"{path}: no table with the columns {', '.join((first, *columns))}")


def number(text, path, what):
    try:
        return float(text.replace(",", ""))
    except ValueError:
        raise RecordError(f"{path}: {what} is {text!r}, not a number") from None


def provenance(text):
    """The record's own line on how it was made: its first line of prose before any table."""
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("|"):
            return None
        if stripped and not stripped.startswith(("#", "-", "*", "<!--")):
            return stripped
    return None


def netlist(line):
    for word in ("extracted", "schematic", "model"):
        if line and word in line.lower():
            return word
    return "netlist not stated"


class Records:
    def __init__(self, root, runs):
        self.root, self.runs = root, runs

    def text(self, name, target):
        return read(self.runs / name, target)

    def optional(self, name):
        path = self.runs / name
        return path.read_text() if path.exists() else None

    def network(self, name):
        path = self.runs / name
        if not path.exists():
            raise RecordError(f"{path}: missing record (make sparams)")
        try:
            return sparams.read_network(path)
        except ValueError as error:
            raise RecordError(str(error)) from None


def specification(root):
    """Every [[spec]] row of the configuration and its locked limits, by the text that the table prints."""
    rows, corners = {}, []
    for name in ("signoff/clinicfold.limits.toml", "signoff/clinicfold.toml"):
        path = root / name
        if not path.exists():
            raise RecordError(f"{path}: missing")
        data = tomllib.loads(path.read_text())
        corners += [corner["name"] for corner in data.get("corner", [])]
        for row in data.get("spec", []):
            rows[row["about"]] = row
    if corners != CORNERS:
        raise RecordError(f"signoff/clinicfold.limits.toml: corners {corners}, expected {CORNERS}")
    return rows


def readme_results(text, path):
    rows = table(text, path, "figure", CORNERS)
    return {row["figure"]: row for row in rows}


# CHECKS

def rounded_equal(shown, value):
    """A figure as README rounds it against the full figure of a record."""
    digits = len(shown.split(".")[1]) if "." in shown else 0
    return abs(float(shown) - value) <= 0.5 * 10 ** -digits + 1e-9


# PLOTS

def band(axis):
    axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.9", zorder=0)


def finish(figure, path):
    figure.tight_layout()
    figure.savefig(path, **PLOT)
    plt.close(figure)


def plot_sparams(networks, path):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    for corner, network in networks.items():
        style = "-" if corner == "tt" else "--"
        keep = network.f <= 10e9 * (1 + 1e-9)
        f = network.f[keep] / 1e9
        s = network.s[keep]
        top.semilogx(f, 20 * np.log10(np.abs(s[:, 1, 0])), style, color="C0", label=f"S21 {corner}")
        bottom.semilogx(f, 20 * np.log10(np.abs(s[:, 0, 0])), style, color="C1", label=f"S11 {corner}")
        bottom.semilogx(f, 20 * np.log10(np.abs(s[:, 1, 1])), style, color="C2", label=f"S22 {corner}")
    top.set_ylim(-40, 15)
    top.set_ylabel("S21 (dB)")
    bottom.set_ylim(-25, 1)
    bottom.set_ylabel("S11, S22 (dB)")
    bottom.set_xlabel("frequency (GHz)")
    for axis in (top, bottom):
        band(axis)
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(loc="lower left", fontsize=8)
    top.set_title("S-parameters, extracted (make sparams)", fontsize=10)
    finish(figure, path)


def plot_stability(networks, path):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    for corner, network in networks.items():
        style = "-" if corner == "tt" else "--"
        f = network.f / 1e9
        top.loglog(f, np.real(sparams.rollett_k(network)), style, color="C0", label=f"K {corner}")
        bottom.semilogx(f, np.abs(sparams.delta(network)), style, color="C3", label=f"|Delta| {corner}")
    top.axhline(1, color="k", linewidth=0.8)
    bottom.axhline(1, color="k", linewidth=0.8)
    top.set_ylabel("Rollett K")
    bottom.set_ylabel("|Delta|")
    bottom.set_ylim(0, 1.05)
    bottom.set_xlabel("frequency (GHz)")
    for axis in (top, bottom):
        band(axis)
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(loc="lower left", fontsize=8)
    top.set_title("Stability to 20 GHz, extracted (make sparams)", fontsize=10)
    finish(figure, path)


def plot_noise(frequency, curves, path):
    figure, axis = plt.subplots(figsize=(7, 3.8))
    for index, (corner, curve) in enumerate(curves.items()):
        axis.plot(frequency / 1e9, curve, "-", color=f"C{index}", label=corner)
    band(axis)
    axis.axhline(5.5, color="k", linewidth=0.8, linestyle=":", label="limit at 2.44 GHz")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("NF (dB)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Noise figure, extracted (make noise_sweep)", fontsize=10)
    finish(figure, path)


def plot_linearity(points, model, mark, path, large=None):
    figure, axis = plt.subplots(figsize=(7, 4.5))
    pin = np.array([point[0] for point in points])
    axis.plot(pin, [point[1] for point in points], "o", color="C0", label=f"fundamental, two-tone ({mark})")
    axis.plot(pin, [point[2] for point in points], "s", color="C3", label=f"larger IM3, two-tone ({mark})")
    if model:
        line = np.linspace(-60, -20, 81)
        axis.plot(line, line + model["s21_db"], "-", color="C0", label="fundamental, model")
        axis.plot(line, 3 * line - 2 * model["iip3_dbm"] + model["s21_db"], ":", color="C3", label="IM3, model's cubic")
        title = "Two-tone at tt, model lines from runs/model.md"
    else:
        title = "Two-tone at tt (model lines missing: no runs/model.md)"
    if large:
        solved = [(level, value) for level, value in large if value is not None]
        axis.plot([p[0] for p in solved], [p[1] for p in solved], "-", color="C3", label="IM3, large-signal model")
        title += " and runs/model_im3.md"
    axis.set_xlim(-61, -9)
    axis.set_xlabel("input power per tone (dBm)")
    axis.set_ylabel("output power (dBm)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, loc="lower right")
    axis.set_title(title, fontsize=10)
    finish(figure, path)


def plot_power(sweep, model, path):
    figure, axes = plt.subplots(3, 1, figsize=(7, 7.5), sharex=True)
    power = [point["power_mw"] for point in sweep]
    axes[0].plot(power, [point["s21_db"] for point in sweep], "o-", color="C0")
    axes[0].set_ylabel("S21 (dB)")
    axes[1].plot(power, [point["nf_db"] for point in sweep], "o-", color="C1")
    axes[1].set_ylabel("NF (dB)")
    if model:
        axes[2].plot([point["power_mw"] for point in model], [point["iip3_dbm"] for point in model], "o-", color="C3")
    else:
        axes[2].text(0.5, 0.5, "model missing: no runs/power_sweep_model.md", ha="center", va="center",
                     transform=axes[2].transAxes)
        axes[2].set_yticks([])
    axes[2].set_ylabel("IIP3, model (dBm)")
    axes[2].set_xlabel("supply power (mW)")
    for axis in axes:
        axis.axvline(0.6, color="k", linewidth=0.8, linestyle="--")
        axis.grid(True, alpha=0.3)
    axes[0].text(0.61, 0.05, "0.6 mW", transform=axes[0].get_xaxis_transform(), fontsize=8)
    axes[0].set_title("At tt over the reference scale: S21 and NF extracted"
                      + (", IIP3 model" if model else ""), fontsize=10)
    axes[2].set_xlim(min(0.45, min(power) - 0.05), max(1.25, max(power) + 0.05))
    finish(figure, path)


def plot_modes(networks, path):
    figure, axis = plt.subplots(figsize=(7, 4))
    for (corner, mode), network in networks.items():
        keep = network.f <= 10e9 * (1 + 1e-9)
        axis.semilogx(network.f[keep] / 1e9, 20 * np.log10(np.abs(network.s[keep, 1, 0])),
                      "-" if corner == "tt" else "--", color="C0" if mode == "high" else "C3",
                      label=f"{mode} gain, {corner}")
    band(axis)
    axis.set_ylim(-40, 15)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S21 (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="lower left", fontsize=8)
    axis.set_title("S21 in both gain modes, extracted (make sparams)", fontsize=10)
    finish(figure, path)


def plot_blocker(sweeps, path):
    figure, axis = plt.subplots(figsize=(7, 4))
    for (corner, mode), points in sweeps.items():
        axis.plot([point[0] for point in points], [point[1] for point in points],
                  "o-" if corner == "tt" else "s--", color="C0" if mode == "high" else "C3",
                  label=f"{mode} gain, {corner}")
    for limit in (-1, 1):
        axis.axhline(limit, color="k", linewidth=0.8, linestyle=":")
    axis.set_xlabel("blocker at 2.40 GHz (dBm)")
    axis.set_ylabel("gain change of the wanted tone (dB)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, loc="lower left")
    axis.set_title("A -60 dBm tone at 2.44 GHz beside a blocker, extracted (make blocker)", fontsize=10)
    finish(figure, path)


def plot_mode_change(ends, curves, path):
    figure, axis = plt.subplots(figsize=(7, 4))
    for (corner, direction), gains in curves.items():
        axis.plot(ends, gains, "-" if corner == "tt" else "--", color="C3" if "low" in direction else "C0",
                  label=f"{corner}, {direction}")
    axis.axvline(0, color="k", linewidth=0.8)
    axis.set_xlabel("end of the 25 ns window after the edge of gain_low (ns)")
    axis.set_ylabel("gain of a -45 dBm tone (dB)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, loc="center right")
    axis.set_title("Gain across a change of mode, extracted (make mode_transient)", fontsize=10)
    finish(figure, path)


def within_one_db(points):
    """The blocker level at which the gain change first reaches 1 dB either way, by linear
    interpolation, and True; or the highest level swept and False where it never does."""
    if abs(points[0][1]) >= 1:
        return points[0][0], True
    for (low, low_change), (high, high_change) in zip(points, points[1:]):
        if abs(high_change) >= 1:
            target = math.copysign(1, high_change)
            return low + (high - low) * (target - low_change) / (high_change - low_change), True
    return points[-1][0], False


# TOUCHSTONE

def write_touchstone(wide, band_network, path, comments):
    keep = wide.f <= 10e9 * (1 + 1e-9)
    frequency = np.concatenate([wide.f[keep], band_network.f])
    s = np.concatenate([wide.s[keep], band_network.s])
    order = np.argsort(frequency, kind="stable")
    frequency, s = frequency[order], s[order]
    unique = np.concatenate([[True], np.diff(frequency) > 0])
    lines = [f"! {line}" for line in comments] + ["# Hz S RI R 50"]
    for value, matrix in zip(frequency[unique], s[unique]):
        fields = [f"{value:.6e}"]
        for entry in (matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]):
            fields += [f"{entry.real:.6e}", f"{entry.imag:.6e}"]
        lines.append(" " + "  ".join(fields))
    path.write_text("\n".join(lines) + "\n")
    sparams.read_network(path)


# DATASHEET

def fmt(value, digits=2):
    return f"{value:.{digits}f}"


def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def build(root, runs, out):
    records = Records(root, runs)
    readme_path = root / "README.md"
    readme = read(readme_path, "README.md")
    results = readme_results(readme, readme_path)
    spec = specification(root)

    # SIGN-OFF TABLE
    signoff_path = runs / "signoff_table.md"
    signoff_text = records.text("signoff_table.md", "signoff run signoff/clinicfold.toml, then make record")
    signoff_rows = table(signoff_text, signoff_path, "Row", ["Limit", "Worst", "Where", "Status"])
    signoff_line = provenance(signoff_text)
    if netlist(signoff_line) != "extracted" and "signoff run" not in (signoff_line or ""):
        raise RecordError(f"{signoff_path}: states no sign-off run")

    # S-PARAMETERS
    operating_path = runs / "operating_point.md"
    operating_text = records.text("operating_point.md", "make sparams")
    operating = {row["corner"]: row for row in table(operating_text, operating_path, "corner",
                                                     ["p-well (V)", "n-well (V)", "src (mV)", "fold (V)", "vdd (V)"])}
    if sorted(operating) != sorted(CORNERS):
        raise RecordError(f"{operating_path}: corners {sorted(operating)}, expected {CORNERS}")
    s21 = {corner: number(operating[corner]["S21 at 2.44 GHz (dB)"], operating_path, f"S21 at {corner}")
           for corner in CORNERS}
    worst_gain = min(s21, key=s21.get)
    shown = ["tt", worst_gain]
    wide = {corner: records.network(f"sparams_{corner}_wide.s2p") for corner in shown}
    narrow = {corner: records.network(f"sparams_{corner}_band.s2p") for corner in shown}
    for corner in shown:
        if abs(sparams.s21_db(narrow[corner], CENTRE) - s21[corner]) > 0.005:
            raise RecordError(f"runs/sparams_{corner}_band.s2p and {operating_path} disagree on S21 at 2.44 GHz")
    for corner in CORNERS:
        if not rounded_equal(results["S21 at 2.44 GHz (dB)"][corner], s21[corner]):
            raise RecordError(f"README Results and {operating_path} disagree on S21 at {corner}")

    # NOISE
    noise_path = runs / "noise_sweep.md"
    noise_text = records.text("noise_sweep.md", "make noise_sweep")
    noise_rows = table(noise_text, noise_path, "frequency (GHz)")
    noise_corners = [re.fullmatch(r"NF at (\w+) \(dB\)", column)[1] for column in noise_rows[0] if column.startswith("NF at")]
    nf_frequency = np.array([number(row["frequency (GHz)"], noise_path, "frequency") for row in noise_rows]) * 1e9
    nf = {corner: np.array([number(row[f"NF at {corner} (dB)"], noise_path, "NF") for row in noise_rows])
          for corner in noise_corners}
    nf_rows = [row for row in signoff_rows if spec.get(row["Row"], {}).get("name") == "nf"]
    if not nf_rows:
        raise RecordError(f"{signoff_path}: no NF row")
    worst_noise = nf_rows[0]["Where"]
    if "tt" not in nf or worst_noise not in nf:
        raise RecordError(f"{noise_path}: needs tt and {worst_noise}, the corner of the highest NF, and holds {noise_corners}")
    in_band = (nf_frequency >= BAND[0] - 1e3) & (nf_frequency <= BAND[1] + 1e3)
    if not np.any(np.abs(nf_frequency - CENTRE) < 1e3):
        raise RecordError(f"{noise_path}: no point at 2.44 GHz")
    centre = int(np.argmin(np.abs(nf_frequency - CENTRE)))
    for corner in ("tt", worst_noise):
        if not rounded_equal(results["NF at 2.44 GHz (dB)"][corner], nf[corner][centre]):
            raise RecordError(f"README Results and {noise_path} disagree on NF at {corner}")

    # LINEARITY
    linearity_path = runs / "linearity_tt.md"
    linearity_text = records.text("linearity_tt.md", "make linearity")
    linearity_rows = table(linearity_text, linearity_path, "Pin per tone (dBm)",
                           ["fundamental out (dBm)", "larger IM3 out (dBm)", "IIP3 (dBm)"])
    points = [(number(row["Pin per tone (dBm)"], linearity_path, "Pin"),
               number(row["fundamental out (dBm)"], linearity_path, "fundamental"),
               number(row["larger IM3 out (dBm)"], linearity_path, "IM3"),
               number(row["IIP3 (dBm)"], linearity_path, "IIP3")) for row in linearity_rows]
    linearity_line = provenance(linearity_text)
    linearity_mark = netlist(linearity_line)
    large = None
    if "model IM3 out (dBm)" in linearity_rows[0]:
        large = [(number(row["Pin per tone (dBm)"], linearity_path, "Pin"),
                  None if row["model IM3 out (dBm)"] == "-" else number(row["model IM3 out (dBm)"], linearity_path, "model"))
                 for row in linearity_rows]

    # the large-signal model against the two-tone sweeps at -30 dBm per tone
    large_rows = []
    for corner in ("tt", "ss_cold"):
        for mode, suffix in (("high", ""), ("low", "_low_gain")):
            name = f"linearity_{corner}{suffix}.md"
            text = records.optional(name)
            if text is None:
                continue
            rows = table(text, runs / name, "Pin per tone (dBm)", ["larger IM3 out (dBm)"])
            at_30 = [row for row in rows if row["Pin per tone (dBm)"] == "-30"]
            if at_30 and "model IM3 out (dBm)" in at_30[0] and at_30[0]["model IM3 out (dBm)"] != "-":
                sweep_value = number(at_30[0]["larger IM3 out (dBm)"], runs / name, "IM3")
                model_value = number(at_30[0]["model IM3 out (dBm)"], runs / name, "model IM3")
                large_rows.append([corner, mode, fmt(sweep_value), fmt(model_value), f"{model_value - sweep_value:+.2f}"])
    model_path = runs / "model.md"
    model_text = records.optional("model.md")
    model = None
    if model_text is not None:
        rows = table(model_text, model_path, "corner", ["s21_db", "nf_db", "iip3_dbm"])
        tt_rows = [row for row in rows if row["corner"] == "tt"]
        if not tt_rows:
            raise RecordError(f"{model_path}: no tt row")
        model = {name: number(tt_rows[0][name], model_path, name) for name in ("s21_db", "nf_db", "iip3_dbm")}
        model_line = provenance(model_text)
        model_corners = {row["corner"]: {name: number(row[name], model_path, name)
                                         for name in ("s21_db", "nf_db", "iip3_dbm")} for row in rows}
        missing = [corner for corner in CORNERS if corner not in model_corners]
        if missing:
            raise RecordError(f"{model_path}: no row for {', '.join(missing)}")

    # LOW-GAIN MODE
    # S21 of both modes, the blocker sweeps and the mode changes at tt and
    # ss_cold, IIP3 of both modes at five corners, and the low-gain model
    modes = {"high": "", "low": "_low_gain"}
    pair = ["tt", "ss_cold"]
    mode_networks = {}
    for corner in pair:
        for mode, suffix in modes.items():
            mode_networks[(corner, mode)] = records.network(f"sparams_{corner}{suffix}_wide.s2p")
        low_band = records.network(f"sparams_{corner}_low_gain_band.s2p")
        if not rounded_equal(results["S21 at 2.44 GHz, low gain (dB)"][corner], sparams.s21_db(low_band, CENTRE)):
            raise RecordError(f"README Results and runs/sparams_{corner}_low_gain_band.s2p disagree on low-gain S21 at {corner}")

    blocker_sweeps = {}
    for corner in pair:
        for mode, suffix in modes.items():
            name = f"blocker_{corner}{suffix}.md"
            blocker_text = records.text(name, "make blocker")
            line = provenance(blocker_text)
            if netlist(line) != "extracted" or f"{mode}-gain mode" not in line:
                raise RecordError(f"{runs / name}: states no extracted run of the {mode}-gain mode")
            rows = table(blocker_text, runs / name, "blocker (dBm)", ["gain change (dB)"])
            levels = [(number(row["blocker (dBm)"], runs / name, "blocker"),
                       number(row["gain change (dB)"], runs / name, "gain change")) for row in rows]
            if levels[0][0] != -35 or levels[-1][0] != -5:
                raise RecordError(f"{runs / name}: runs from {levels[0][0]:g} to {levels[-1][0]:g} dBm, not -35 to -5")
            blocker_sweeps[(corner, mode)] = levels
    holds = {key: within_one_db(levels) for key, levels in blocker_sweeps.items()}

    transient_path = runs / "mode_transient.md"
    transient_text = records.text("mode_transient.md", "make mode_transient")
    if netlist(provenance(transient_text)) != "extracted":
        raise RecordError(f"{transient_path}: states no extracted run")
    first_column = "window end after the edge (ns)"
    track_rows = table(transient_text, transient_path, first_column)
    ends = np.array([number(row[first_column], transient_path, "time") for row in track_rows])
    curves = {}
    for column in track_rows[0]:
        if column == first_column:
            continue
        found = re.fullmatch(r"(\w+), (to (?:low|high) gain) \(dB\)", column)
        if not found:
            raise RecordError(f"{transient_path}: unreadable column {column!r}")
        curves[(found[1], found[2])] = np.array([number(row[column], transient_path, column) for row in track_rows])
    if sorted(curves) != sorted((corner, f"to {mode} gain") for corner in pair for mode in modes):
        raise RecordError(f"{transient_path}: columns {sorted(curves)}, expected both directions at {', '.join(pair)}")
    # the record's own runs must give the settling times of README Results
    settle_row = table(transient_text, transient_path, "settled within 0.5 dB (ns)")[0]
    for corner in pair:
        for direction, label in (("to low gain", "rises"), ("to high gain", "falls")):
            column = f"{corner}, {direction}"
            if column not in settle_row:
                raise RecordError(f"{transient_path}: no settling time for {column}")
            shown = results[f"gain settled after gain_low {label} (ns)"][corner]
            if not rounded_equal(shown, number(settle_row[column], transient_path, column)):
                raise RecordError(f"README Results and {transient_path} disagree on the settling time {direction} at {corner}")

    corners_path = runs / "corners.md"
    corners_text = records.text("corners.md", "make corners")
    iip3_columns = ["IIP3, high gain (dBm)", "IIP3, low gain (dBm)"]
    iip3_modes = {row["corner"]: {mode: number(row[f"IIP3, {mode} gain (dBm)"], corners_path, "IIP3") for mode in modes}
                  for row in table(corners_text, corners_path, "corner", iip3_columns)}
    if sorted(iip3_modes) != sorted(CORNERS):
        raise RecordError(f"{corners_path}: IIP3 of both modes at {sorted(iip3_modes)}, expected {CORNERS}")
    for corner in CORNERS:
        if not rounded_equal(results["IIP3 at -45 dBm per tone (dBm)"][corner], iip3_modes[corner]["high"]):
            raise RecordError(f"README Results and {corners_path} disagree on IIP3 at {corner}")

    low_model_path = runs / "model_low_gain.md"
    low_model_text = records.text("model_low_gain.md", "make model")
    low_model = {}
    for row in table(low_model_text, low_model_path, "corner", ["gain_low", "s21_db", "nf_db", "iip3_dbm"]):
        if number(row["gain_low"], low_model_path, "gain_low") != 1:
            raise RecordError(f"{low_model_path}: a fit of the high-gain mode at {row['corner']}")
        low_model[row["corner"]] = {name: number(row[name], low_model_path, name) for name in ("s21_db", "nf_db", "iip3_dbm")}
    if sorted(low_model) != sorted(CORNERS):
        raise RecordError(f"{low_model_path}: corners {sorted(low_model)}, expected {CORNERS}")
    check_path = runs / "model_low_gain_check.md"
    check_text = records.text("model_low_gain_check.md", "make model_low_gain_check")
    check_rows = table(check_text, check_path, "corner", ["IIP3, two-tone (dBm)", "IIP3, model (dBm)"])

    # POWER SWEEP
    power_path = runs / "power_sweep.md"
    power_text = records.text("power_sweep.md", "make power_sweep")
    power_columns = ["power_mw", "s21_db", "nf_db", "well_n", "well_p", "iref_n_headroom", "v_iref_p"]
    sweep = [{name: number(row[name], power_path, name) for name in ["scale", *power_columns]}
             for row in table(power_text, power_path, "scale", power_columns)]
    unit = [point for point in sweep if point["scale"] == 1]
    if not unit or not rounded_equal(results["supply power (mW)"]["tt"], unit[0]["power_mw"]):
        raise RecordError(f"{power_path}: no point at scale 1 that matches README's power at tt")
    power_model_path = runs / "power_sweep_model.md"
    power_model_text = records.optional("power_sweep_model.md")
    power_model = None
    if power_model_text is not None:
        power_model = [{name: number(row[name], power_model_path, name) for name in ("scale", "power_mw", "iip3_dbm")}
                       for row in table(power_model_text, power_model_path, "scale", ["power_mw", "iip3_dbm"])]

    # MISMATCH
    mismatch_path = runs / "mismatch.md"
    mismatch_text = records.text("mismatch.md", "make mismatch")
    junction_text = records.text("junction_check.md", "make junction_check")
    junction_table = [line for line in junction_text.splitlines() if line.startswith("|")]
    if len(junction_table) < 3:
        raise RecordError(f"{runs / 'junction_check.md'}: no table")
    match = re.search(r"^sp tt mismatch: s21_db=(\S+?)\.\.(\S+?)\(sigma (\S+?)\)", mismatch_text, re.M)
    if not match:
        raise RecordError(f"{mismatch_path}: no S21 spread line")
    spread = [float(value) for value in match.groups()]
    samples = re.search(r"over (\d+) fixed-seed mismatch samples", mismatch_text)
    if not samples:
        raise RecordError(f"{mismatch_path}: no sample count")

    # POWER OF BOTH MODES
    mode_power_path = runs / "mode_power.md"
    mode_power_rows = table(records.text("mode_power.md", "signoff sim signoff/clinicfold.toml mode_power"),
                            mode_power_path, "corner", ["high gain (mW)", "low gain (mW)", "low over high"])
    if sorted(row["corner"] for row in mode_power_rows) != sorted(CORNERS):
        raise RecordError(f"{mode_power_path}: corners {[row['corner'] for row in mode_power_rows]}, expected {CORNERS}")

    # REFERENCE PINS
    corners_path = runs / "corners.md"
    corners_text = records.text("corners.md", "make corners")
    by_row = {row["row"]: row for row in table(corners_text, corners_path, "row", CORNERS)}
    limits = tomllib.loads(read(root / "signoff" / "clinicfold.limits.toml", "the locked limits"))
    supplies = {corner["name"]: corner["vdd"] for corner in limits.get("corner", []) if "vdd" in corner}
    reference_rows = []
    for corner in CORNERS:
        if corner not in supplies:
            raise RecordError(f"signoff/clinicfold.limits.toml: no vdd at {corner}")
        supply = supplies[corner]
        try:
            headroom = number(by_row["iref_n_headroom"][corner], corners_path, "iref_n_headroom")
            level_p = number(by_row["iref_p_level"][corner], corners_path, "iref_p_level")
        except KeyError as error:
            raise RecordError(f"{corners_path}: no row {error} in the table of each row at each corner") from None
        reference_rows.append([corner, f"{supply:.2f}", f"{supply - headroom:.4f}",
                               by_row["iref_n_headroom"][corner], by_row["iref_p_level"][corner]])

    # S21 AT TYPICAL OVER SUPPLY AND TEMPERATURE
    # the points are the locked s21_typ row's own
    typical_points = next((row.get("at", {}) for row in limits.get("spec", []) if row["name"] == "s21_typ"), {})
    typical_temps, typical_supplies = typical_points.get("temp", []), typical_points.get("vdd", [])
    if not typical_temps or not typical_supplies:
        raise RecordError("signoff/clinicfold.limits.toml: s21_typ sets no temp and vdd points")
    typical_s21 = {}
    for temp in typical_temps:
        for supply in typical_supplies:
            key = f"s21_typ temp={temp} vdd={supply:g}"
            if key not in by_row:
                raise RecordError(f"{corners_path}: no row {key!r} in the table of each row at each corner")
            number(by_row[key]["tt"], corners_path, key)
            typical_s21[(temp, supply)] = by_row[key]["tt"]

    # FOLD CURRENTS AND REFERENCE CURRENTS
    folds, into_iref_n = {}, {}
    for row in table(corners_text, corners_path, "corner", ["I1 (mA)", "I2 (mA)", "into iref_n (uA)"]):
        folds[row["corner"]] = (number(row["I1 (mA)"], corners_path, "I1"), number(row["I2 (mA)"], corners_path, "I2"))
        into_iref_n[row["corner"]] = number(row["into iref_n (uA)"], corners_path, "the current into iref_n")
    if sorted(folds) != sorted(CORNERS):
        raise RecordError(f"{corners_path}: fold currents at {sorted(folds)}, expected {CORNERS}")
    # iref_p's current is not measured, so it is I2 over the PMOS mirror's 1:27
    refs_tt = (into_iref_n["tt"], 1e3 * folds["tt"][1] / 27)

    # README FACTS
    area = re.search(r"lna_core is ([\d,]+) um2 \(`([^`]+)`", readme)
    wells_drawn = re.search(r"Its p-well is (\d+) um2 and its n-well (\d+) um2", readme)
    bipolar = re.search(r"([\d.]+) uA at ff_hot \(limit 20 uA\), of which ([\d.]+) uA is the bipolars' collector current", readme)
    extra_pins = re.search(r"^lna_core also brings out .*$", readme, re.M)
    for found, what in ((area, "the area of lna_core"), (wells_drawn, "the drawn well areas"),
                        (bipolar, "the bipolars' share of the body current"), (extra_pins, "the core's extra pins")):
        if not found:
            raise RecordError(f"{readme_path}: {what} not found")
    pins = table(readme, readme_path, "pin", ["direction", "description"])
    layout_png = root / "doc" / "lna_core_layout.png"
    if not layout_png.exists():
        raise RecordError(f"{layout_png}: missing")

    # CORNER TABLE
    corner_rows, worst = [], {}
    signoff_names = set()
    for row in signoff_rows:
        if row["Row"] not in spec:
            raise RecordError(f"{signoff_path}: row {row['Row']!r} is not in signoff/clinicfold.toml")
        entry = spec[row["Row"]]
        name = entry["name"]
        signoff_names.add(name)
        if name not in ROWS:
            raise RecordError(f"row {name} of signoff/clinicfold.toml has no label in scripts/datasheet.py")
        label, readme_label = ROWS[name]
        corners = entry.get("corners", CORNERS)
        bound = entry.get("min", entry.get("max"))
        values = [""] * len(CORNERS)
        if readme_label:
            if readme_label not in results:
                raise RecordError(f"{readme_path}: no Results row {readme_label!r}")
            for corner in corners:
                values[CORNERS.index(corner)] = results[readme_label][corner]
        else:
            # rows that README leaves out come from make corners' table of each
            # row, where it holds them (not the mismatch or model rows)
            keys = [key for key in by_row if key.split()[0] == name]
            if len(keys) > 1:
                raise RecordError(f"{corners_path}: row {name} is tabled {len(keys)} times")
            for corner in corners if keys else []:
                values[CORNERS.index(corner)] = by_row[keys[0]][corner]
        shown = any(values)
        margin = ""
        if row["Worst"]:
            value = number(row["Worst"], signoff_path, f"{name} worst")
            if "min" in entry and "max" in entry:
                excess = min(value - entry["min"], entry["max"] - value)
            else:
                excess = value - bound if "min" in entry else bound - value
            margin = fmt(excess, 3 if abs(bound) < 2 else 2)
            worst[name] = (value, row["Where"])
            if shown and not rounded_equal(values[CORNERS.index(row["Where"].split()[0])] or "nan", value):
                source = "README Results" if readme_label else str(corners_path)
                raise RecordError(f"{source} and {signoff_path} disagree on {name} at {row['Where']}")
        status = row["Status"]
        if entry.get("out_of_reach") and "missed" in status:
            status += ", out of reach"
        corner_rows.append([label, row["Limit"], *values, row["Worst"], row["Where"], margin, status])
    missing = sorted(set(row["name"] for row in spec.values()) - signoff_names)
    if missing:
        raise RecordError(f"{signoff_path}: no row for {', '.join(missing)}")

    # BODY BIAS AGAINST THE MODEL RANGE
    bias_rows = []
    beyond_nmos, beyond_pmos = [], []
    for corner in CORNERS:
        row = operating[corner]
        vdd = number(row["vdd (V)"], operating_path, "vdd")
        pwell = number(row["p-well (V)"], operating_path, "p-well")
        nwell = number(row["n-well (V)"], operating_path, "n-well")
        source = number(row["src (mV)"], operating_path, "src") / 1e3
        fold = number(row["fold (V)"], operating_path, "fold")
        m1, mirror_n = pwell - source, pwell
        m2, mirror_p = nwell - fold, nwell - vdd
        beyond_nmos.append(max(m1, mirror_n) - NMOS_VBS_MAX)
        beyond_pmos.append(PMOS_VBS_MIN - min(m2, mirror_p))
        bias_rows.append([corner, fmt(pwell, 3), fmt(m1, 3), fmt(mirror_n, 3), fmt(nwell, 3), fmt(m2, 3), fmt(mirror_p, 3)])

    # OUTPUTS
    out.mkdir(parents=True, exist_ok=True)
    plot_sparams(wide, out / "sparams.png")
    plot_stability(wide, out / "stability.png")
    plot_noise(nf_frequency, {corner: nf[corner] for corner in ("tt", worst_noise)}, out / "noise.png")
    plot_linearity(points, model, linearity_mark, out / "linearity.png", large)
    plot_power(sweep, power_model, out / "power.png")
    plot_modes(mode_networks, out / "modes.png")
    plot_blocker(blocker_sweeps, out / "blocker.png")
    plot_mode_change(ends, {key: curves[key] for key in sorted(curves)}, out / "mode_change.png")
    write_touchstone(wide["tt"], narrow["tt"], out / "clinicfold_tt.s2p", [
        "clinicfold S-parameters at tt (0.60 V, 27 C), lna_core extracted, 50 ohm at both ports.",
        "Generated by make datasheet (scripts/datasheet.py) from runs/sparams_tt_wide.s2p up to 10 GHz",
        "and runs/sparams_tt_band.s2p (0.5 MHz steps across the band), both recorded by make sparams.",
        "Port 1 is rf_in, port 2 rf_out, with the board DC block, gate coil, lumped coils and pad of spice/lna.spice.",
    ])

    tt = {name: results[label][("tt")] for name, label in (
        ("s21", "S21 at 2.44 GHz (dB)"), ("s11", "worst S11 in band (dB)"), ("nf", "NF at 2.44 GHz (dB)"),
        ("iip3", "IIP3 at -45 dBm per tone (dBm)"), ("power", "supply power (mW)"), ("k", "least Rollett K, 0.1 to 10 GHz"))}
    k20 = {corner: number(operating[corner]["least K to 20 GHz"], operating_path, "K") for corner in CORNERS}
    at_06 = np.interp(0.6, [point["power_mw"] for point in sweep], [point["scale"] for point in sweep])
    headroom = [min(point["iref_n_headroom"], point["v_iref_p"]) for point in sweep]
    headroom_scale = next((sweep[index - 1]["scale"] + (sweep[index]["scale"] - sweep[index - 1]["scale"])
                           * (headroom[index - 1] - 0.1) / (headroom[index - 1] - headroom[index])
                           for index in range(1, len(sweep)) if headroom[index - 1] >= 0.1 > headroom[index]), None)
    delta_tt = np.abs(sparams.delta(wide["tt"]))
    delta_top, delta_at = delta_tt.max(), wide["tt"].f[np.argmax(delta_tt)]
    nf_band = {corner: (nf[corner][in_band].min(), nf[corner][in_band].max()) for corner in ("tt", worst_noise)}
    s21_band = sparams.s21_db(narrow["tt"], BAND[0]), sparams.s21_db(narrow["tt"], BAND[1])

    text = []
    add = text.append
    add("<!-- Generated by make datasheet (scripts/datasheet.py) from the records in runs/. "
        "Edit the script or the records, not this file. -->")
    add("# clinicfold datasheet\n")
    add("clinicfold is a 2.4 GHz low-noise amplifier on SKY130 for the receiver of an implantable or body-worn "
        "medical radio. "
        "It runs from a 0.6 V rail. A source-degenerated common-source nfet_01v8_lvt in an isolated p-well "
        "is folded into a common-gate pfet_01v8 in its own n-well, so each device has the whole rail across it. "
        "Both wells are forward biased from on-chip dividers, which lowers the thresholds far enough "
        "for the devices to conduct in moderate inversion. Its main figure is input IIP3 at under 1 mW "
        "of supply power.\n")
    add("The drawn core (lna_core) holds the RF pair, both current mirrors, the well bias and every MIM capacitor. "
        "The DC block (10 pF C0G 0402) and the gate coil sit on the board, and the source, fold and output coils "
        "are lumped parts beside the core with a Q of 8 at 2.44 GHz (30 for the gate coil). "
        "Every figure below includes them, as spice/lna.spice places them.\n")
    add("Each figure and table is marked model, schematic or extracted. Extracted means lna_core extracted from its "
        "layout by Magic (capacitance only), with identical fingers merged and Magic's copies of the well junctions "
        "left out (make pex), inside the board parts, coils, pad and well junctions of spice/lna.spice. The kit's "
        "two well-diode models (pw2dn and pd2nw) are simulated with rs = 0 (altermod on diodeint), because their rs "
        "leaves picoohms in series, which breaks the operating point.\n")

    add("## Typical performance\n")
    add("At tt (0.60 V, 27 C), extracted, from `signoff run signoff/clinicfold.toml` "
        "(README Results, runs/signoff_table.md):\n")
    add(markdown(["figure", "value", "unit"], [
        ["S21 at 2.44 GHz", tt["s21"], "dB"],
        ["worst S11, 2.400 to 2.4835 GHz", tt["s11"], "dB"],
        ["NF at 2.44 GHz", tt["nf"], "dB"],
        ["IIP3, two tones at 2.42 and 2.46 GHz, -45 dBm each", tt["iip3"], "dBm"],
        ["least Rollett K, 0.1 to 10 GHz", tt["k"], ""],
        ["supply power", tt["power"], "mW"],
        ["core area", area[1], "um2"],
    ]) + "\n")

    add("S21 at typical process and passives over the supply and temperature range, extracted, from `make corners` "
        "(runs/corners.md), which the sign-off run repeats for the row that holds it to 9 dB:\n")
    add(markdown(["vdd (V)", *[f"{temp} C" for temp in typical_temps]],
                 [[f"{supply:.2f}", *[typical_s21[(temp, supply)] for temp in typical_temps]]
                  for supply in typical_supplies]) + "\n")
    least = min(typical_s21, key=lambda point: float(typical_s21[point]))
    if float(typical_s21[least]) >= 9:
        add(f"The least is {typical_s21[least]} dB at {least[1]:.2f} V and {least[0]} C.\n")
    else:
        add(f"S21 at typical misses 9 dB, with {typical_s21[least]} dB at {least[1]:.2f} V and {least[0]} C.\n")

    add("## Pins\n")
    add("*From README (Ports).*\n")
    add(markdown(["pin", "direction", "description"], [[pin["pin"], pin["direction"], pin["description"]] for pin in pins]) + "\n")
    add(extra_pins[0].replace("lna_core also", "The core also") + "\n")

    add("## Integration\n")
    add("rf_pad carries no ESD protection. The 80 fF on rf_pad in spice/lna.spice stands for a bare bond pad and its "
        "landing, with no diode, and every figure here includes it. The chip must protect the pad, and each "
        "diode added there loads M1's gate and moves the input match. The chip's rail clamp stays outside the IP.\n")
    add("Each reference pin is fed by a current source on the chip, into iref_n from vdd and out of iref_p to vss. "
        "The source at iref_n keeps vdd less v(iref_n) of compliance, and the sink at iref_p keeps v(iref_p). The "
        "project's own rows ask for 0.1 V, which the slow corners miss (signoff/pending).\n")
    add("Every figure is taken with the testbenches' bench_refs (benches/refs.spice): a 1:1 mirror of "
        "pfet_01v8_lvt into iref_n and one of nfet_01v8_lvt out of iref_p, each 400/2 um in 40 fingers. "
        f"It delivers about {refs_tt[0]:.1f} uA into iref_n and {refs_tt[1]:.0f} uA out of iref_p at tt and "
        "loses current as a pin nears its rail. The current into iref_n rises as T^1.4 (absolute temperature) "
        "and the one out of iref_p is fixed, which holds S21 at typical over 0 to 70 C. "
        f"At ss_cold the sources leave I1 at {folds['ss_cold'][0]:.3f} mA and I2 at {folds['ss_cold'][1]:.3f} mA, "
        f"against {folds['tt'][0]:.3f} and {folds['tt'][1]:.3f} mA at tt (runs/corners.md). The slow-corner figures "
        "hold for a source that keeps at least that current there.\n")
    add(markdown(["corner", "vdd (V)", "v(iref_n) (V)", "vdd less v(iref_n) (V)", "v(iref_p) (V)"],
                 reference_rows) + "\n")
    add("*Extracted, the power-up testbench's settled levels. `make corners`, runs/corners.md.*\n")

    add("## S-parameters and stability\n")
    add(f"The plots show tt and {worst_gain}. We chose {worst_gain} because it has the least S21 of the five corners "
        f"({s21[worst_gain]:.2f} dB, {s21[worst_gain] - 6:.2f} dB above the 6 dB limit). "
        f"Across the band S21 at tt runs from {s21_band[0]:.2f} dB at 2.400 GHz to {s21_band[1]:.2f} dB at 2.4835 GHz. "
        f"K stays above {min(k20.values()):.2f} to 20 GHz at every corner, and its minimum falls between "
        f"{min(number(operating[c]['at (GHz)'], operating_path, 'at') for c in CORNERS):.2f} and "
        f"{max(number(operating[c]['at (GHz)'], operating_path, 'at') for c in CORNERS):.2f} GHz. "
        f"|Delta| is largest at the low end ({delta_top:.4f} at {delta_at / 1e9:.1f} GHz at tt), where both ports "
        "are nearly open, and stays below 1 at every frequency.\n")
    add("![S-parameters](sparams.png)\n")
    add(f"*Extracted. `make sparams`, runs/sparams_tt_wide.s2p and runs/sparams_{worst_gain}_wide.s2p "
        "(solid tt, dashed the worst corner, grey the band).*\n")
    add("![Stability](stability.png)\n")
    add(f"*Extracted. `make sparams`, runs/sparams_tt_wide.s2p and runs/sparams_{worst_gain}_wide.s2p.*\n")
    add(markdown(["corner", "least K to 20 GHz", "at (GHz)", "largest \\|Delta\\| to 20 GHz"],
                 [[corner, operating[corner]["least K to 20 GHz"], operating[corner]["at (GHz)"],
                   operating[corner]["largest |Delta| to 20 GHz"]] for corner in CORNERS]) + "\n")
    add("*Extracted. `make sparams`, runs/operating_point.md.*\n")
    add("The S-parameters at tt from 0.1 to 10 GHz, with the band on a 0.5 MHz grid, are in clinicfold_tt.s2p "
        "beside this note (Touchstone, 50 ohm, port 1 rf_in, port 2 rf_out).\n")

    add("## Noise figure\n")
    add(f"NF is taken with a 50 ohm source at 290 K and a noiseless load. We show tt and {worst_noise}, "
        f"the corner of the highest NF. Across the band NF runs from {nf_band['tt'][0]:.2f} to {nf_band['tt'][1]:.2f} dB "
        f"at tt and from {nf_band[worst_noise][0]:.2f} to {nf_band[worst_noise][1]:.2f} dB at {worst_noise}.\n")
    add("![Noise figure](noise.png)\n")
    add("*Extracted. `make noise_sweep`, runs/noise_sweep.md.*\n")

    add("## Linearity\n")
    if linearity_line:
        add(f"The two-tone points are marked {linearity_mark}. Their record, runs/linearity_tt.md, states: "
            f"\"{linearity_line}\"\n")
        at_bench_level = [point for point in points if point[0] == -45]
        if at_bench_level and "iip3_typ_stretch" in worst:
            bench_iip3 = worst["iip3_typ_stretch"][0]
            add(f"At -45 dBm per tone the sweep reads IIP3 {at_bench_level[0][3]:.2f} dBm, and the twotone bench of "
                f"runs/signoff_table.md reads {bench_iip3:.2f} dBm at tt. Where the two differ, the bench has changed "
                "since the sweep was recorded, and `make linearity` records it again.\n")
    else:
        add("The two-tone points come from runs/linearity_tt.md (`make linearity`). That record states no "
            "provenance line, so this note cannot mark its points schematic or extracted.\n")
    if model:
        add(f"The lines are the model at tt (runs/model.md, `make model`, marked model): fundamental out = Pin + "
            f"{model['s21_db']:.2f} dB and IM3 out = 3 Pin - 2 ({model['iip3_dbm']:.2f} dBm) + {model['s21_db']:.2f} dB. "
            f"The record states: \"{model_line or 'no provenance line'}\"\n")
    else:
        add("The model lines are missing, because runs/model.md (`make model`) does not exist yet. "
            "The plot shows the two-tone points alone.\n")
    if large:
        add("The solid IM3 line is the large-signal model, which solves the same network and wide tables of each "
            "device's current, charges and junctions by harmonic balance at each level (runs/model_im3.md, "
            "`make model`, marked model). The dotted line is the model's cubic term alone.\n")
    add("![Linearity](linearity.png)\n")
    caption = linearity_mark if linearity_line else "with no netlist stated"
    add(f"*Two-tone points {caption}, runs/linearity_tt.md (`make linearity`). "
        + ("Lines model, runs/model.md (`make model`).*\n" if model else "No model lines.*\n"))
    add(markdown(["Pin per tone (dBm)", "fundamental out (dBm)", "larger IM3 out (dBm)", "IIP3 (dBm)"],
                 [[f"{p[0]:g}", fmt(p[1]), fmt(p[2]), fmt(p[3])] for p in points]) + "\n")
    add(f"*Two-tone, {caption}, runs/linearity_tt.md.*\n")

    if model:
        add("## Model\n")
        add("The model (clinicfold/model.py) carries the drain currents, terminal charges and junctions of M1, "
            "M2 and the steering pair from block runs of rf_pair and the gain step's pair as nonlinear elements, "
            "on the network of the extracted amplifier in the same gain mode, and "
            "reads IIP3 from the larger IM3 product as the two-tone bench does. The specification holds its IIP3 "
            "within 2 dB of the two-tone transient at every corner. SFDR is 2/3 (IIP3 - (-174 dBm + NF + 63 dB)) "
            "in 2 MHz, from the model's IIP3 and NF.\n")
        iip3_row = "IIP3 at -45 dBm per tone (dBm)"
        model_rows = []
        for corner in CORNERS:
            fit = model_corners[corner]
            twotone = float(results[iip3_row][corner])
            floor = -174 + fit["nf_db"] + 10 * math.log10(2e6)
            model_rows.append([corner, f"{twotone:.1f}", f"{fit['iip3_dbm']:.1f}",
                               f"{abs(fit['iip3_dbm'] - twotone):.1f}", fmt(fit["nf_db"]),
                               f"{2 / 3 * (fit['iip3_dbm'] - floor):.1f}"])
        add(markdown(["corner", "IIP3, two-tone (dBm)", "IIP3, model (dBm)", "difference (dB)", "NF, model (dB)",
                      "SFDR in 2 MHz, model (dB)"], model_rows) + "\n")
        add("*Two-tone extracted, `signoff run signoff/clinicfold.toml` (README Results). Model, `make model`, "
            "runs/model.md. The difference uses the two-tone figure rounded to 0.1 dB. In CI the model bench runs "
            "its own two-tone transient and prints iip3_error_db.*\n")
    if large_rows:
        add("At the levels of a link budget the cubic term no longer describes the amplifier, because M2 cuts off "
            "on the peaks of the folded envelope. There the large-signal model gives the output IM3, and `make "
            "predict` reads it. At -30 dBm per tone it reads:\n")
        add(markdown(["corner", "mode", "IM3 out, two-tone (dBm)", "IM3 out, model (dBm)", "model less two-tone (dB)"],
                     large_rows) + "\n")
        add("*Two-tone extracted, `make linearity` (runs/linearity_CORNER.md and its _low_gain twin). Model, "
            "`make model` (runs/model_im3.md, runs/model_im3_low_gain.md).*\n")

    add("## Low-gain mode\n")
    add("gain_low high selects the low-gain mode. M2 is turned off and a steering pair of pfet_01v8_lvt takes the "
        "fold, 24 um to the tank and 54 um to vss, so most of M1's signal current is dumped and the output falls by "
        "the gain step. The input match, M1 and its bias do not change, so the wanted tone's noise floor rises by "
        "less than the step and the input still sees M1's swing. The pin is a 0.6 V CMOS input with no static "
        "current.\n")
    step_rows, power_rows = [], []
    for corner in CORNERS:
        step_rows.append([corner, results["S21 at 2.44 GHz (dB)"][corner], results["S21 at 2.44 GHz, low gain (dB)"][corner],
                          results["gain step at 2.44 GHz (dB)"][corner], results["worst S11 in band (dB)"][corner],
                          results["worst S11 in band, low gain (dB)"][corner], results["NF at 2.44 GHz (dB)"][corner],
                          results["NF at 2.44 GHz, low gain (dB)"][corner], results["least Rollett K, 0.1 to 10 GHz"][corner],
                          results["least Rollett K, low gain"][corner]])
        power_rows.append([corner, fmt(iip3_modes[corner]["high"]), fmt(iip3_modes[corner]["low"]),
                           fmt(low_model[corner]["iip3_dbm"]), fmt(low_model[corner]["nf_db"]),
                           results["supply power (mW)"][corner], results["supply power, low gain (mW)"][corner],
                           results["gain settled after gain_low rises (ns)"][corner],
                           results["gain settled after gain_low falls (ns)"][corner]])
    add(markdown(["corner", "S21 high (dB)", "S21 low (dB)", "step (dB)", "S11 high (dB)", "S11 low (dB)",
                  "NF high (dB)", "NF low (dB)", "K high", "K low"], step_rows) + "\n")
    add("*Extracted. `signoff run signoff/clinicfold.toml` (README Results, runs/signoff_table.md). S11 is the worst "
        "in band and K the least from 0.1 to 10 GHz.*\n")
    add(markdown(["corner", "IIP3 high (dBm)", "IIP3 low (dBm)", "IIP3 low, model (dBm)", "NF low, model (dB)",
                  "power high (mW)", "power low (mW)", "to low gain (ns)", "to high gain (ns)"], power_rows) + "\n")
    add("*IIP3 extracted, twotone testbench at -45 dBm per tone in each mode, `make corners` (runs/corners.md). "
        "Model columns model, `make model` (runs/model_low_gain.md). Power and the settling times after gain_low "
        "rises and falls extracted, `signoff run signoff/clinicfold.toml` (README Results).*\n")
    check_table = [[row["corner"], row["IIP3, two-tone (dBm)"], row["IIP3, model (dBm)"], row["model less two-tone (dB)"]]
                   for row in check_rows]
    add("The model runs in the low-gain mode with the steering pair and the off M2 among its swept devices. Against "
        "a two-tone run of the low-gain mode on the same netlist it reads:\n")
    add(markdown(["corner", "IIP3, two-tone (dBm)", "IIP3, model (dBm)", "model less two-tone (dB)"], check_table) + "\n")
    add("*Two-tone extracted, model model. `make model_low_gain_check`, runs/model_low_gain_check.md.*\n")

    add("### S21 in both modes\n")
    add("![S21 in both modes](modes.png)\n")
    add("*Extracted. `make sparams`, runs/sparams_tt_wide.s2p, runs/sparams_ss_cold_wide.s2p, "
        "runs/sparams_tt_low_gain_wide.s2p and runs/sparams_ss_cold_low_gain_wide.s2p (blue high gain, red low gain, "
        "solid tt, dashed ss_cold, grey the band).*\n")

    add("### Beside a blocker\n")
    add("A -60 dBm wanted tone at 2.44 GHz sits beside a CW blocker at 2.40 GHz, the lower band edge. The curves give "
        "the change of its gain against the same run without the blocker.\n")
    add("![Blocker](blocker.png)\n")
    add("*Extracted. `make blocker`, runs/blocker_tt.md, runs/blocker_ss_cold.md, runs/blocker_tt_low_gain.md and "
        "runs/blocker_ss_cold_low_gain.md (blue high gain, red low gain, solid tt, dashed ss_cold).*\n")
    swept = [point[0] for point in blocker_sweeps[("tt", "high")]]
    keys = [(corner, mode) for corner in pair for mode in modes]
    add(markdown(["blocker (dBm)", *[f"{corner}, {mode} gain (dB)" for corner, mode in keys]],
                 [[f"{level:g}", *[f"{dict(blocker_sweeps[key])[level]:+.2f}" for key in keys]] for level in swept]) + "\n")
    add("*Extracted, `make blocker`, the four records above.*\n")
    reach = []
    for corner, mode in keys:
        level, crossed = holds[(corner, mode)]
        reach.append([corner, f"{mode} gain", f"{level:.1f}" if crossed else f"beyond {level:g}"])
    add("The wanted tone stays within 1 dB up to these blocker levels (linear between the levels swept):\n")
    add(markdown(["corner", "mode", "blocker level where the gain change reaches 1 dB (dBm)"], reach) + "\n")
    add("*From the blocker records above.*\n")
    reach_high = min(holds[(corner, "high")][0] for corner in pair)
    reach_low = min(holds[(corner, "low")][0] for corner in pair)
    if reach_low <= reach_high:
        add(f"Over tt and ss_cold the high-gain mode holds the wanted tone within 1 dB up to {reach_high:.1f} dBm of "
            f"blocker and the low-gain mode up to {reach_low:.1f} dBm, so switching to low gain on a blocker does not "
            "extend that range. The low-gain mode leaves M1's swing as it is, and M1's mean current, which rises with "
            "the swing, reaches the output through the steering pair. The step is for a strong wanted signal, whose "
            "output and mixer it keeps further from compression, and a radio sets it from the wanted level with "
            "`make predict GAIN=low`.\n")
    else:
        add(f"Over tt and ss_cold the high-gain mode holds the wanted tone within 1 dB up to {reach_high:.1f} dBm of "
            f"blocker and the low-gain mode up to {reach_low:.1f} dBm, so switching to low gain at {reach_high:.1f} dBm "
            f"keeps it within 1 dB up to {reach_low:.1f} dBm.\n")

    add("### Mode change\n")
    add("The control inverter's input steps at 30 ns with a -45 dBm tone at 2.44 GHz running, from the operating point "
        "of the starting mode. Each point is the gain in the 25 ns window that ends there. Every settling time is "
        "taken with gain_low driven by an inverter of nfet_01v8_lvt 1/0.15 and pfet_01v8_lvt 1/0.35 on vdd "
        "(bench_inverter in benches/refs.spice). The kit's high-density standard cells, with their high-Vt "
        "pull-ups, are too slow to drive the pin on 0.6 V.\n")
    dips = []
    for corner in pair:
        gains = curves[(corner, "to high gain")]
        low = int(np.argmin(gains))
        dips.append(f"{gains[low]:.1f} dB at {ends[low]:.0f} ns at {corner}")
    add(f"After gain_low falls the gain dips to {' and '.join(dips)} before it rises to the high-gain value, so a "
        "receiver should hold its gain estimate across the return. The pair's gate is driven by an inverter, while "
        "M2's gate comes back from vdd to the mirror's level through the pass and Rgp (doc/failures.md), and we take "
        "the dip to be the stretch in which neither carries the fold well. The node voltages were not recorded.\n")
    add("![Mode change](mode_change.png)\n")
    add("*Extracted. `make mode_transient`, runs/mode_transient.md (red to low gain, blue to high gain, solid tt, "
        "dashed ss_cold). The settling times are those of the table above.*\n")

    add("### Supply power in both modes\n")
    add("The steering pair runs at full gate drive, so its current grows over the corners faster than I2, which it "
        "replaces. Our own row holds the low-gain power within 10 % of the high-gain power and misses at tt, ff_cold "
        "and ff_hot. A bias of the pair from a copy of mirror_p's unit holds it lumped in the extracted core, with "
        "6.75 um pair fingers, and is not drawn (signoff/pending, doc/failures.md).\n")
    add(markdown(["corner", "high gain (mW)", "low gain (mW)", "low over high"],
                 [[row["corner"], row["high gain (mW)"], row["low gain (mW)"], row["low over high"]]
                  for row in mode_power_rows]) + "\n")
    add("*Extracted. `signoff sim signoff/clinicfold.toml mode_power`, runs/mode_power.md.*\n")

    add("## Supply power\n")
    add("The reference currents at iref_n and iref_p set the bias of both mirrors, so supply power follows them. "
        "The sweep scales both bench references together (iref_scale in benches/refs.spice) at tt, "
        "while the well dividers stay as they are. "
        f"Supply power is about 0.6 mW at a scale of {at_06:.2f}, marked on the plot. "
        + (f"Above a scale of about {headroom_scale:.2f} a reference pin sits closer than 0.1 V to its rail, "
           "which leaves the current source that drives it less than 0.1 V to work in.\n" if headroom_scale else "\n"))
    add("![Supply power](power.png)\n")
    add("*S21 and NF extracted, `make power_sweep`, runs/power_sweep.md. "
        + ("IIP3 model, runs/power_sweep_model.md.*\n" if power_model else
           "IIP3 against power is missing, because runs/power_sweep_model.md does not exist yet.*\n"))
    add(markdown(["scale", "supply power (mW)", "S21 (dB)", "NF (dB)", "vdd less v(iref_n) (V)", "v(iref_p) (V)"],
                 [[f"{p['scale']:g}", fmt(p["power_mw"], 3), fmt(p["s21_db"]), fmt(p["nf_db"]),
                   fmt(p["iref_n_headroom"], 3), fmt(p["v_iref_p"], 3)] for p in sweep]) + "\n")
    add("*Extracted, `make power_sweep`, runs/power_sweep.md.*\n")

    add("## Results at every corner\n")
    add("Every row of the specification, judged on the extracted core. Limit, worst figure, its corner and the status "
        "come from runs/signoff_table.md. The per-corner figures come from README (Results), because the values that "
        "the sign-off run writes under build/signoff are not committed. A blank cell is a corner at which the row is "
        "not set. The margin is the worst figure's distance from the limit, positive where the row is met.\n")
    add(markdown(["row", "limit", *CORNERS, "worst", "at", "margin", "status"], corner_rows) + "\n")
    add("*Extracted. `signoff run signoff/clinicfold.toml`, runs/signoff_table.md and README (Results).*\n")
    add("The two reference-pin rows are the project's own. They miss at the slow corners, and after three recorded "
        "attempts they are marked out of reach (doc/failures.md)."
        + (" The model rows read \"on the schematic\" because the model bench lists rf_pair as a schematic cell for "
           "its block runs, while its network and two-tone runs use the extracted core." if model
           else " The two model rows wait on the model.") + "\n")

    add("### Mismatch\n")
    add(markdown(["figure", "samples", "nominal", "least", "greatest", "sigma"], [
        ["S21 at 2.44 GHz, tt (dB)", samples[1], fmt(s21["tt"]), fmt(spread[0]), fmt(spread[1]), fmt(spread[2])]]) + "\n")
    add("*Extracted, fixed seeds. `make mismatch`, runs/mismatch.md.*\n")

    add("### Power and body current\n")
    add(f"The specification sets supply power at tt and body current at ff_hot. At ff_hot the body current is "
        f"{bipolar[1]} uA, of which {bipolar[2]} uA is the collector current of the vertical bipolars that the "
        "forward-biased sources form. The other corners are listed for reference.\n")
    add(markdown(["corner", "supply power (mW)", "body current (uA)", "p-well (V)", "n-well (V)"],
                 [[corner, results["supply power (mW)"][corner], results["body current (uA)"][corner],
                   operating[corner]["p-well (V)"], operating[corner]["n-well (V)"]] for corner in CORNERS]) + "\n")
    add("*Extracted. Power and body current from `signoff run signoff/clinicfold.toml` (README Results), "
        "well voltages from `make sparams` (runs/operating_point.md).*\n")

    add("## Forward body bias and the model range\n")
    add("The SKY130 PDK documentation (Device Details, sections \"1.8V low-VT NMOS FET\" and \"1.8V PMOS FET\") gives "
        f"the operating voltages over which the MOS models are valid: V_BS from +{NMOS_VBS_MAX:g} V to -1.95 V for "
        f"nfet_01v8_lvt and from {PMOS_VBS_MIN:g} V to +1.95 V for pfet_01v8. The kit installed under $PDK_ROOT "
        "carries no device documentation of its own.\n")
    nmos_all = all(value > 0 for value in beyond_nmos)
    pmos_all = all(value > 0 for value in beyond_pmos)
    add(("Every NMOS device in the p-well (M1, mirror_n and its vss dummies) runs beyond that range at every corner, "
         if nmos_all else "NMOS devices in the p-well run beyond that range at some corners, ")
        + f"by {min(beyond_nmos):.2f} to {max(beyond_nmos):.2f} V. "
        + ("Every PMOS device in the n-well (M2 and mirror_p) runs beyond it at every corner, "
           if pmos_all else "PMOS devices in the n-well run beyond it at some corners, ")
        + f"by {min(beyond_pmos):.2f} to {max(beyond_pmos):.2f} V. "
        "The technique needs it, and the design review found no fix that keeps it inside the range (case R6). "
        "Every figure in this note therefore rests on the models outside the range that the kit qualifies, "
        "and the kit gives no bound on their error there.\n")
    add(markdown(["corner", "p-well (V)", "M1 V_BS (V)", "mirror_n V_BS (V)", "n-well (V)", "M2 V_BS (V)", "mirror_p V_BS (V)"],
                 bias_rows) + "\n")
    add("*Extracted, from the operating point of the sp testbench. `make sparams`, runs/operating_point.md. "
        f"Limits V_BS at most +{NMOS_VBS_MAX:g} V (NMOS) and at least {PMOS_VBS_MIN:g} V (PMOS).*\n")

    add("The source junctions carry the body current. The kit's own diodes, given the source areas and perimeters "
        "of M1 and M2, bracket the MOS cards' junction currents: with the gate edges taken off the perimeter they "
        "carry about as much, and with the gate edges counted as field sidewall several times more, which at ff_hot "
        "would take the body current past its 20 uA row. The MOS cards' figure is the one that the row judges.\n")
    add("\n".join(junction_table) + "\n")
    add("*Device models at the extracted operating point. `make junction_check`, runs/junction_check.md.*\n")

    add("## Layout\n")
    add(f"lna_core is {area[1]} um2 (`{area[2]}`, figure lna_core.area_um2, README). "
        f"Its p-well is {wells_drawn[1]} um2 and its n-well {wells_drawn[2]} um2.\n")
    add("![lna_core](lna_core_layout.png)\n")
    add("*Drawn by `make layout` (layout/lna_core.tcl), doc/lna_core_layout.png.*\n")

    add("## What was not run\n")
    gaps = []
    if linearity_mark != "extracted":
        gaps.append("The two-tone level sweep in this note is not marked extracted. One two-tone run of the extracted "
                    "core takes about 40 s of one core.")
    if not model:
        gaps.append("The model is not built, so the linearity plot has no model lines and the model rows "
                    "(model IIP3 error, SFDR) are not measured.")
    if not power_model:
        gaps.append("IIP3 against supply power is missing. The two-tone bench was not run in the power sweep.")
    gaps += [
        f"NF against frequency was run at tt and {worst_noise} only, and the S-parameter plots show tt and {worst_gain} "
        "(K to 20 GHz is tabled at all five corners).",
        "The power sweep was run at tt only.",
        "The blocker sweeps and the mode-change transients were run at tt and ss_cold only, and S21 of both modes "
        "against frequency is shown there. The model was compared with a low-gain two-tone run at those two corners "
        "only.",
        "Mismatch was run for S21 at tt only.",
        "The crossings of the corner ranges, with every testbench, are in runs/crossings.md and not in these tables.",
        "The mirror bias of the steering pair was run lumped in the extracted core only, and is not drawn.",
        "The coils are lumped with a fixed Q and the board parts are models. No EM simulation of the coils, pad or "
        "routes was run.",
    ]
    add("\n".join(f"- {gap}" for gap in gaps) + "\n")

    (out / "datasheet.md").write_text("\n".join(text))


def main():
    parser = cli.Parser(prog="datasheet")
    parser.add_argument("--root", type=pathlib.Path, default=pathlib.Path("."), help="project root")
    parser.add_argument("--runs", type=pathlib.Path, help="records (default ROOT/runs)")
    parser.add_argument("--out", type=pathlib.Path, help="output folder (default ROOT/doc)")
    args = parser.parse_args()
    build(args.root, args.runs or args.root / "runs", args.out or args.root / "doc")


if __name__ == "__main__":
    cli.run(main, "datasheet")
