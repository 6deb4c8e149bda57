import math
import subprocess
import sys

import numpy as np
import pytest

from clinicfold import model

CASES = "tests/cases"

# SYNTHETIC STAGE
# One device with i = g1 v + g2 v^2 + g3 v^3 in its gate-source voltage, its
# source returned through Zs and its gate driven straight from the EMF. Its
# drain current into 1 ohm is the output.

G1, G2, G3 = 20e-3, 0.1, 0.4


def inductive(frequency):
    return 5 + 2j * math.pi * frequency * 1.5e-9


def capacitive(frequency):
    return 5 + 1 / (2j * math.pi * frequency * 2e-12)


def stage(impedance, g2=G2, g3=G3):
    def unit(value):
        vector = np.zeros(len(model.CONTROLS), complex)
        vector[0] = value
        return vector

    frequencies = [model.F1, model.F2, model.F2 - model.F1, 2 * model.F1, 2 * model.F2,
                   model.F1 + model.F2, 2 * model.F1 - model.F2, 2 * model.F2 - model.F1]
    source, injection = {}, {}
    for frequency in frequencies:
        loop = 1 + G1 * impedance(frequency)
        source[model._key(frequency)] = (unit(1 / loop), G1 / loop)
        injection[model._key(frequency)] = (unit(-impedance(frequency) / loop), 1 / loop)
    network = model.Network(source=source, injection={"d1": injection})
    coefficients = {(2, 0, 0): g2, (3, 0, 0): g3}
    element = model.Element("m1.id", "i", *model.symmetric_tensors(coefficients, (0, 1, 2)), {"d1": 1})
    return network, [element]


def closed_form_iip3(impedance, pin=-45.0, g2=G2, g3=G3):
    """Input IIP3 of the degenerated stage (Wambacq and Sansen, Distortion Analysis
    of Analog Integrated Circuits, the inductively degenerated common-source stage)."""
    def feedback(frequency):
        return impedance(frequency) / (1 + G1 * impedance(frequency))

    emf = math.sqrt(8 * model.RS * 1e-3 * 10 ** (pin / 10))
    products = []
    for high, low in ((model.F1, model.F2), (model.F2, model.F1)):
        epsilon = g3 - 2 / 3 * g2 ** 2 * (2 * feedback(high - low) + feedback(2 * high))
        v_high = emf / abs(1 + G1 * impedance(high))
        v_low = emf / abs(1 + G1 * impedance(low))
        product = 3 / 4 * abs(epsilon) * v_high ** 2 * v_low / abs(1 + G1 * impedance(2 * high - low))
        products.append(20 * math.log10(product))
    fundamentals = [20 * math.log10(G1 * emf / abs(1 + G1 * impedance(f))) for f in (model.F1, model.F2)]
    return pin - (max(products) - np.mean(fundamentals)) / 2


@pytest.mark.parametrize("impedance", [inductive, capacitive])
def test_stage_meets_closed_form(impedance):
    network, elements = stage(impedance)
    assert model.iip3_dbm(network, elements) == pytest.approx(closed_form_iip3(impedance), abs=0.01)


@pytest.mark.parametrize("impedance", [inductive, capacitive])
def test_stage_catches_factor_of_two(impedance):
    expected = closed_form_iip3(impedance)
    for wrong in (stage(impedance, g3=2 * G3), stage(impedance, g2=math.sqrt(2) * G2)):
        assert abs(model.iip3_dbm(*wrong) - expected) > 0.5


def test_second_order_term_follows_reactance():
    shifts = []
    for impedance in (inductive, capacitive):
        without = model.iip3_dbm(*stage(impedance, g2=0.0))
        assert without == pytest.approx(closed_form_iip3(impedance, g2=0.0), abs=0.01)
        shifts.append(model.iip3_dbm(*stage(impedance)) - without)
    assert abs(shifts[0] - shifts[1]) > 0.5


def test_level_does_not_move_intercept():
    network, elements = stage(inductive)
    assert model.iip3_dbm(network, elements, pin_dbm=-60) == pytest.approx(
        model.iip3_dbm(network, elements, pin_dbm=-30), abs=1e-6)


# ERROR MAGNITUDE


@pytest.mark.parametrize("offset", [3.0, -3.0])
def test_error_is_a_magnitude(offset):
    error = model.iip3_error_db(-4.1 + offset, -4.1)
    assert error == pytest.approx(3.0)
    assert error > 2.0


# PREDICTION


def test_predict_figures():
    figures = model.predict({"s21_db": 10.0, "nf_db": 3.0, "iip3_dbm": -5.0}, -30.0, 2e6, -72.5)
    floor = -174 + 3 + 10 * math.log10(2e6)
    assert figures["noise_floor_dbm"] == pytest.approx(floor)
    assert figures["im3_out_dbm"] == -72.5
    assert figures["sfdr_db"] == pytest.approx(2 / 3 * (-5 - floor))


def test_im3_interpolates_in_db_and_follows_three_to_one_below_the_table():
    levels = {-40.0: -100.0, -35.0: -85.0, -30.0: -71.5, -25.0: None}
    assert model.im3_at(levels, -32.5) == pytest.approx(-78.25)
    assert model.im3_at(levels, -50.0) == pytest.approx(-130.0)
    assert model.im3_at(levels, -27.0) is None
    assert model.im3_at(levels, -20.0) is None


def predict(*arguments, linearity=f"{CASES}/predict_linearity_{{corner}}{{gain}}.md"):
    return subprocess.run([sys.executable, "-m", "clinicfold.model", "predict", "--table",
                           f"{CASES}/model_table{{gain}}.md", "--linearity", linearity,
                           "--tone", f"{CASES}/predict_tone_{{corner}}{{gain}}.md",
                           "--levels", f"{CASES}/predict_model_im3{{gain}}.md", *arguments],
                          capture_output=True, text=True)


def figures_of(result):
    return dict(line.split(" = ") for line in result.stdout.splitlines()[1:])


def test_predict_command():
    result = predict("--pin", "-30", "--bw", "2e6")
    assert result.returncode == 0, result.stderr
    assert "sfdr_db = " in result.stdout
    assert "model at tt" in result.stdout
    assert float(figures_of(result)["im3_out_dbm"]) == pytest.approx(-71.5)


@pytest.mark.parametrize("arguments, message", [
    (["--bw", "2e6"], "PIN must be a number"),
    (["--pin", "-30"], "BW must be a number"),
    (["--pin", "low", "--bw", "2e6"], "PIN must be a number"),
    (["--pin", "-30", "--bw", "wide"], "BW must be a number"),
    (["--pin", "nan", "--bw", "2e6"], "PIN must be finite"),
    (["--pin", "-30", "--bw", "0"], "BW must be positive"),
    (["--pin", "-30", "--bw", "2e6", "--corner", "nokit_hot"], "unknown corner"),
    (["--pin", "-30", "--bw", "2e6", "--gain", "medium"], "GAIN must be high or low"),
    (["--pin", "-30", "--bw", "2e6", "--gain", ""], "GAIN must be high or low"),
    (["--pin", "-30", "--bw", "2e6", "--gain", "Low"], "GAIN must be high or low"),
])
def test_predict_rejects_bad_arguments(arguments, message):
    result = predict(*arguments)
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and message in lines[0]
    assert result.stdout == ""


def test_predict_holds_up_to_where_the_model_leaves_the_sweep():
    assert predict("--pin", "-28.4", "--bw", "2e6").returncode == 0
    result = predict("--pin", "-28.3", "--bw", "2e6")
    assert result.returncode != 0 and result.stdout == ""
    assert "above -28.3 dBm" in result.stderr and "leaves the two-tone sweep by 2 dB" in result.stderr
    assert "predict_linearity_tt.md" in result.stderr


def test_predict_low_gain_reads_its_own_tables():
    result = predict("--pin", "-25", "--bw", "2e6", "--gain", "low")
    assert result.returncode == 0, result.stderr
    assert "low-gain mode" in result.stdout and "model_table_low_gain.md" in result.stdout
    figures = figures_of(result)
    assert float(figures["gain_db"]) == pytest.approx(-5.2)
    assert float(figures["im3_out_dbm"]) == pytest.approx(-71.5)


def test_predict_stops_where_the_single_tone_gain_moves():
    assert predict("--pin", "-22.6", "--bw", "2e6", "--gain", "low").returncode == 0
    result = predict("--pin", "-22.4", "--bw", "2e6", "--gain", "low")
    assert result.returncode != 0 and result.stdout == ""
    assert "above -22.5 dBm" in result.stderr and "single-tone gain moves by 1 dB" in result.stderr
    assert "predict_tone_tt_low_gain.md" in result.stderr


@pytest.mark.parametrize("gain, limit", [("high", -28.33), ("low", -22.5)])
def test_predict_holds_each_mode_to_its_own_limit(gain, limit):
    assert predict("--pin", f"{limit - 0.05:g}", "--bw", "2e6", "--gain", gain).returncode == 0
    result = predict("--pin", f"{limit + 0.05:g}", "--bw", "2e6", "--gain", gain)
    assert result.returncode != 0 and result.stdout == ""
    assert f"above {limit:.1f} dBm" in result.stderr and f"{gain}-gain mode" in result.stderr


def test_predict_refuses_a_table_of_the_other_mode():
    result = subprocess.run([sys.executable, "-m", "clinicfold.model", "predict", "--pin", "-30", "--bw", "2e6",
                             "--gain", "low", "--table", f"{CASES}/model_table.md"], capture_output=True, text=True)
    assert result.returncode != 0 and "other gain mode" in result.stderr


def test_predict_stops_at_the_end_of_the_sweeps(tmp_path):
    text = open(f"{CASES}/predict_linearity_tt.md").read()
    rows = [line for line in text.splitlines() if not line.startswith(("| -30 ", "| -25 "))]
    (tmp_path / "linearity_tt.md").write_text("\n".join(rows) + "\n")
    result = predict("--pin", "-34", "--bw", "2e6", linearity=str(tmp_path / "linearity_{corner}.md"))
    assert result.returncode != 0 and "above -35.0 dBm" in result.stderr and "the two-tone sweep ends" in result.stderr


def test_predict_needs_the_model_column(tmp_path):
    result = predict("--pin", "-40", "--bw", "2e6", linearity=f"{CASES}/linearity_{{corner}}.md")
    assert result.returncode != 0 and "no model column" in result.stderr


def test_predict_needs_the_level_sweep(tmp_path):
    result = predict("--pin", "-30", "--bw", "2e6", linearity=str(tmp_path / "none_{corner}.md"))
    assert result.returncode != 0 and "make linearity writes it" in result.stderr


@pytest.mark.parametrize("gain", ["high", "low"])
@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"])
def test_make_predict_answers_at_minus_30_dbm(corner, gain):
    result = subprocess.run(["make", "-s", "predict", "PIN=-30", "BW=2e6", f"CORNER={corner}", f"GAIN={gain}"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "im3_out_dbm = " in result.stdout and "sfdr_db = " in result.stdout


@pytest.mark.parametrize("gain", ["high", "low"])
def test_make_predict_refuses_plus_20_dbm(gain):
    result = subprocess.run(["make", "-s", "predict", "PIN=20", "BW=2e6", f"GAIN={gain}"], capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == ""
    assert "PIN 20 dBm per tone lies above" in result.stderr and f"{gain}-gain mode" in result.stderr


def test_make_predict_answers_in_the_low_gain_mode():
    result = subprocess.run(["make", "-s", "predict", "PIN=-40", "BW=2e6", "GAIN=low"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "low-gain mode" in result.stdout and "runs/model_low_gain.md" in result.stdout


def test_make_predict_rejects_a_bad_gain():
    result = subprocess.run(["make", "-s", "predict", "PIN=-40", "BW=2e6", "GAIN=medium"], capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == ""
    assert "clinicfold.model: error: GAIN must be high or low, got 'medium'" in result.stderr


def test_predict_needs_the_table(tmp_path):
    result = subprocess.run([sys.executable, "-m", "clinicfold.model", "predict", "--pin", "-30", "--bw", "2e6",
                             "--table", str(tmp_path / "none.md")], capture_output=True, text=True)
    assert result.returncode != 0 and "does not exist" in result.stderr


def test_make_predict_rejects_a_missing_pin():
    result = subprocess.run(["make", "-s", "predict", "BW=2e6", "MODEL_TABLE=tests/cases/model_table.md"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "clinicfold.model: error: PIN must be a number" in result.stderr


def test_garbled_table(tmp_path):
    path = tmp_path / "model.md"
    path.write_text("| corner | s21_db | nf_db | iip3_dbm |\n|---|---|---|---|\n| tt | 9.8 | 3.1 |\n")
    with pytest.raises(ValueError, match="cells against"):
        model.read_table(str(path))
    path.write_text("| corner | s21_db | nf_db | iip3_dbm |\n|---|---|---|---|\n| tt | 9.8 | three | -4 |\n")
    with pytest.raises(ValueError, match="unreadable row"):
        model.read_table(str(path))


# FINGERS


def parameters(line):
    return {item.split("=")[0]: float(item.split("=")[1]) for item in line.split() if "=" in item}


def test_fingers_of_the_drawn_pair():
    text = open("spice/rf_pair.spice").read()
    lines = {line.split()[0]: line for line in model.finger_netlist(text).splitlines() if line.startswith("xm")}
    m1, m2 = parameters(lines["xm1"]), parameters(lines["xm2"])
    assert m1 == pytest.approx({"w": 3.7, "l": 0.2, "nf": 1, "m": 54, "mult": 54, "as": 30.044 / 54, "ad": 30.044 / 54,
                                "ps": 223.44 / 54, "pd": 223.44 / 54}, rel=1e-9)
    assert m2 == pytest.approx({"w": 1, "l": 0.15, "nf": 1, "m": 696, "mult": 696, "as": 0.17, "ad": 0.165,
                                "ps": 956.64 / 696, "pd": 1.33}, rel=1e-9)
    assert lines["xm1"].split()[:6] == ["xm1", "fold", "gate", "src", "pw", "sky130_fd_pr__nfet_01v8_lvt"]


def test_fingers_keep_the_totals_and_other_cells():
    text = (".subckt mirror a b\nxr1 a a b b sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 as=0.33\n.ends mirror\n"
            ".subckt rf_pair a b\nxm3 a b a b sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 m=3 as=2.4 ps=16\n"
            "xc a b sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n.ends rf_pair\n")
    lines = model.finger_netlist(text).splitlines()
    assert lines[1] == "xr1 a a b b sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 as=0.33"
    assert lines[5] == "xc a b sky130_fd_pr__cap_mim_m3_1 w=5 l=5"
    fingers = parameters(lines[4])
    assert fingers["m"] == 12 and fingers["mult"] == 12 and fingers["nf"] == 1
    assert fingers["m"] * fingers["w"] == pytest.approx(36)
    assert fingers["m"] * fingers["as"] == pytest.approx(3 * 2.4)
    assert fingers["m"] * fingers["ps"] == pytest.approx(3 * 16)


def test_steering_pair_of_the_drawn_gain_step():
    text = open("spice/gain_step.spice").read()
    lines = [line for line in model.steering_netlist(text).splitlines()]
    assert lines[0] == ".subckt steering_pair fold steer drain_t drain_d nw" and lines[-1] == ".ends steering_pair"
    devices = {line.split()[0]: line for line in lines[1:-1]}
    assert sorted(devices) == ["xmd", "xmt"]
    assert devices["xmt"].split()[1:5] == ["drain_t", "steer", "fold", "nw"]
    assert devices["xmd"].split()[1:5] == ["drain_d", "steer", "fold", "nw"]
    tank, dump = parameters(devices["xmt"]), parameters(devices["xmd"])
    assert tank["m"] == tank["mult"] == 4 and dump["m"] == dump["mult"] == 9
    assert tank["m"] * tank["w"] == pytest.approx(24) and dump["m"] * dump["w"] == pytest.approx(54)
    # the drain junctions are drawn, so neither may read zero
    assert tank["ad"] > 0 and dump["ad"] > 0 and tank["pd"] > 0 and dump["pd"] > 0


@pytest.mark.parametrize("text, message", [
    (".subckt gain_step a\nxmt tank steer fold nw p w=24 l=0.35\n.ends gain_step\n", "no xmd"),
    (".subckt gain_step a\nxmt tank steer fold nw p w=24\nxmd tank steer fold nw p w=54\n.ends gain_step\n",
     "xmd connects tank steer fold nw, not vss steer fold nw"),
    (".subckt rf_pair a\nxmt tank steer fold nw p w=24\nxmd vss steer fold nw p w=54\n.ends rf_pair\n", "no xmt or xmd"),
])
def test_steering_pair_refuses_another_circuit(text, message):
    with pytest.raises(ValueError, match=message):
        model.steering_netlist(text)


def test_core_netlist_needs_the_steering_gate(tmp_path):
    head = ".subckt lna_core rf_pad rf_out vdd vss iref_n iref_p gain_low src fold tank pw nw tapn tapp"
    path = tmp_path / "core.spice"
    path.write_text(f"{head}\nX1 vss xstep_steer fold nw p w=6\n.ends lna_core\n")
    assert model.core_netlist(str(path)).startswith(head + " gate2 xstep_steer\n")
    path.write_text(f"{head}\nX1 vss steer fold nw p w=6\n.ends lna_core\n")
    with pytest.raises(RuntimeError, match="no net xstep_steer"):
        model.core_netlist(str(path))


@pytest.mark.parametrize("text, expected", [("0", 0), ("1", 1), ("1.0", 1), ("0.0", 0)])
def test_gain_mode(text, expected):
    assert model.gain_mode(text) == expected


@pytest.mark.parametrize("text", ["0.5", "2", "low", ""])
def test_gain_mode_refuses(text):
    with pytest.raises(ValueError, match="gain_low must be 0 or 1"):
        model.gain_mode(text)


def test_table_refuses_a_fit_of_the_other_mode(tmp_path):
    fit = {name: 1.0 for name in model.COLUMNS}
    fit.update(corner="tt", gain_low=1)
    path = tmp_path / "model.json"
    path.write_text(__import__("json").dumps(fit))
    result = subprocess.run([sys.executable, "-m", "clinicfold.model", "table", "--gain-low", "0", str(path)],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "a fit of gain_low=1, not 0" in result.stderr
    result = subprocess.run([sys.executable, "-m", "clinicfold.model", "table", "--gain-low", "1", str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 0 and "| tt | 1 |" in result.stdout


def test_fingers_need_the_cell():
    with pytest.raises(ValueError, match="no subcircuit rf_pair"):
        model.finger_netlist(".subckt lna_core a b\n.ends lna_core\n")


def test_wiring_capacitance(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(".subckt core fold tank src\nCw0 fold tank 7.85e-14\nCw1 fold src 2f\nC2 tank vss 0.1p\n.ends core\n")
    assert model.wiring_capacitance(str(path), "fold") == pytest.approx(80.5e-15)
    assert model.wiring_capacitance(str(path), "fold", "tank") == pytest.approx(78.5e-15)
    empty = tmp_path / "schematic.spice"
    empty.write_text(".subckt core fold tank\nxm1 fold tank nfet\n.ends core\n")
    with pytest.raises(ValueError, match="no extracted capacitance"):
        model.wiring_capacitance(str(empty), "fold")
