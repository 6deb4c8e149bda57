import math
import os

import numpy as np
from scipy import interpolate, ndimage

from clinicfold import model

# LARGE-SIGNAL MODEL
# The model's network of the linearised amplifier and its swept devices, solved
# by harmonic balance at the levels of a link budget. Each device is a table of
# its current, charges and junctions over the swing that those levels reach, and
# only the part of each beyond its tangent at the operating point is injected,
# since the network already holds the linear part. The wells, M2's gate and the
# pair's gate are nodes of the network, so they move with the rectified
# currents as far as their own impedance lets them.

BASE = 20e6                       # the two tones are bins 121 and 123
TONES = (121, 123)
IM3_BINS = (119, 125)
SAMPLES = 2048                    # 24 ps, harmonics to 20 GHz
SPREAD = 9                        # bins kept either side of each harmonic of 2.44 GHz
HARMONICS = 3
DC_FREQUENCY = 1.0                # the network at DC, read by .ac at 1 Hz

# wide grid of each device's terminal offsets from the operating point, in V:
# gate, bulk and drain, with the step
WIDE_STEP = 0.02
WIDE_HALF = {
    "m1": (0.40, 0.10, 0.50),
    "m2": (0.40, 0.40, 0.60),
    "mt": (0.20, 0.40, 0.60),
    "md": (0.20, 0.40, 0.40),
}
SPLINE_ORDER = 5
TANGENT = 1e-4                    # offset of the central differences at the operating point


def bins():
    """Kept bins of BASE, DC first: the clusters around DC and each harmonic of 2.44 GHz."""
    kept = [0]
    for harmonic in range(HARMONICS + 1):
        for offset in range(-SPREAD, SPREAD + 1):
            if (offset - harmonic) % 2 == 0 and 122 * harmonic + offset > 0:
                kept.append(122 * harmonic + offset)
    return sorted(set(kept))


# NETWORK AT EVERY KEPT BIN


def network_at_bins(folder, root, header, netlist, gain_low):
    """Control vector and rf_out per ampere of each injection, and per volt of EMF, at every bin."""
    with open(os.path.join(folder, "network_cells.spice"), "w") as handle:
        handle.write(model.core_netlist(netlist))
    kept = bins()
    frequencies = [DC_FREQUENCY if k == 0 else k * BASE for k in kept]
    source = [k * BASE for k in TONES]
    name = "levels_network.sp"
    deck = model.network_deck(root, header, source, frequencies, gain_low).replace("wrdata ", "wrdata levels_")
    model._ngspice(folder, name, deck)

    def read(file_name):
        row = model._wrdata(os.path.join(folder, "levels_" + file_name), True)[0]
        voltages = dict(zip(model.PROBES, row))
        return model.control_vector(voltages), voltages["rf_out"]

    operating = dict(zip(model.PROBES + ("i_vdd", "i_vbench"),
                         model._wrdata(os.path.join(folder, "levels_op.txt"), False)[0]))
    response = {}
    for injection in model.INJECTIONS:
        pairs = [read(f"{injection}_{index}.txt") for index in range(len(kept))]
        response[injection] = (np.array([p[0] for p in pairs]), np.array([p[1] for p in pairs]))
    pairs = [read(f"source_{index}.txt") for index in range(len(TONES))]
    tones = (np.array([p[0] for p in pairs]), np.array([p[1] for p in pairs]))
    return kept, operating, response, tones


# WIDE DEVICE TABLES


def wide_deck(header, netlist, operating, device):
    spec = model.DEVICES[device]
    first, second, third = spec["swept"]
    halves = WIDE_HALF[device]
    bias = model.terminal_bias(operating)
    lines = ["clinicfold model wide sweep", f".include {os.path.abspath(header)}",
             f".include {os.path.abspath(netlist)}"]
    lines += [f"v{name} {name} 0 {bias[name]:.9g}" for name in model.TERMINALS]
    lines += [*model.BLOCKS, ".control"]
    saved = " ".join(f"@{spec['instance']}[{quantity}]" for quantity in model.QUANTITIES)
    lines.append(f"save {saved}")
    for index, offset in enumerate(axis(halves[2])):
        lines.append(f"alter v{third} dc = {bias[third] + offset:.9g}")
        lines.append(f"dc v{first} {bias[first] - halves[0]:.9g} {bias[first] + halves[0] + WIDE_STEP / 2:.9g} "
                     f"{WIDE_STEP:g} v{second} {bias[second] - halves[1]:.9g} "
                     f"{bias[second] + halves[1] + WIDE_STEP / 2:.9g} {WIDE_STEP:g}")
        lines.append(f"wrdata wide_{device}_{index}.txt {saved}")
    return "\n".join(lines + [".endc", ".end", ""])


def axis(half):
    count = int(round(half / WIDE_STEP))
    return np.arange(-count, count + 1) * WIDE_STEP


def run_wide(folder, header, netlist, operating, device):
    """Grid of every quantity over the device's terminal offsets, [quantity, first, second, third]."""
    model._ngspice(folder, f"wide_{device}.sp", wide_deck(header, netlist, operating, device))
    sizes = [len(axis(half)) for half in WIDE_HALF[device]]
    grid = np.zeros((len(model.QUANTITIES), *sizes))
    for index in range(sizes[2]):
        rows = model._wrdata(os.path.join(folder, f"wide_{device}_{index}.txt"), False)
        if rows.shape != (sizes[0] * sizes[1], len(model.QUANTITIES)):
            raise RuntimeError(f"wide sweep of {device}: {rows.shape} values, "
                               f"expected {(sizes[0] * sizes[1], len(model.QUANTITIES))}")
        grid[:, :, :, index] = rows.T.reshape(len(model.QUANTITIES), sizes[1], sizes[0]).transpose(0, 2, 1)
    return grid


class Table:
    """A quantity of one device over its three control offsets, by a spline of the grid."""

    def __init__(self, values, halves, sign):
        self.coefficients = ndimage.spline_filter(values, order=SPLINE_ORDER, mode="mirror")
        self.halves = np.array(halves)
        self.sign = sign
        self.centre = self(np.zeros((1, 3)))[0]
        self.tangent = np.array([
            (self(np.eye(3)[[axis_index]] * TANGENT)[0] - self(-np.eye(3)[[axis_index]] * TANGENT)[0]) / (2 * TANGENT)
            for axis_index in range(3)])

    def __call__(self, controls):
        """Values at control offsets of shape (points, 3); offsets beyond the grid are held at its edge."""
        offsets = self.sign * controls
        index = (offsets + self.halves) / WIDE_STEP
        limit = 2 * np.round(self.halves / WIDE_STEP)
        index = np.clip(index, 0, limit)
        return ndimage.map_coordinates(self.coefficients, index.T, order=SPLINE_ORDER, mode="mirror",
                                       prefilter=False)

    def beyond_tangent(self, controls):
        return self(controls) - self.centre - controls @ self.tangent

    def outside(self, controls):
        """Share of the points that lie beyond the grid."""
        offsets = np.abs(self.sign * controls)
        return float(np.mean(np.any(offsets > self.halves + 1e-12, axis=1)))


class Junction:
    """A junction's charge as the integral of its capacitance over its forward voltage."""

    def __init__(self, forward, capacitance):
        order = np.argsort(forward)
        forward, capacitance = forward[order], capacitance[order]
        charge = np.concatenate([[0.0], np.cumsum(np.diff(forward) * (capacitance[1:] + capacitance[:-1]) / 2)])
        self.spline = interpolate.CubicSpline(forward, charge - np.interp(0.0, forward, charge))
        self.low, self.high = forward[0], forward[-1]
        self.slope = float(self.spline(0.0, 1))

    def beyond_tangent(self, forward):
        forward = np.clip(forward, self.low, self.high)
        return self.spline(forward) - self.spline(0.0) - self.slope * forward


def device_parts(device, grid):
    """Each nonlinear part of one device as (name, kind, function of its controls, weights)."""
    spec = model.DEVICES[device]
    nmos = device == "m1"
    halves = WIDE_HALF[device]
    index = {quantity: model.QUANTITIES.index(quantity) for quantity in model.QUANTITIES}
    tables = {quantity: Table(grid[index[quantity]], halves, spec["sign"])
              for quantity in ("id", "qg", "qd", "qb", "ibs", "ibd")}
    charge_sign = -1.0 if tables["qg"].tangent[0] * (1 if nmos else -1) < 0 else 1.0

    def injected(**terminals):
        return model.injection_weights(device, **terminals)

    parts = [(f"{device}.id", "i", tables["id"].beyond_tangent, injected(drain=1 if nmos else -1))]
    for quantity, terminal in (("qg", "gate"), ("qd", "drain"), ("qb", "bulk")):
        table = tables[quantity]
        parts.append((f"{device}.{quantity}", "q",
                      lambda controls, table=table: charge_sign * table.beyond_tangent(controls),
                      injected(**{terminal: 1})))

    # junction currents from their tables, junction charges from the
    # capacitance along the bulk axis (source) and the drain axis (drain), in
    # control offsets, where the forward voltages are u2 and u2 - u3
    if nmos:
        source_weights, drain_weights = injected(bulk=1), injected(bulk=1, drain=-1)
    else:
        source_weights, drain_weights = injected(bulk=-1), injected(bulk=-1, drain=1)
    parts.append((f"{device}.ibs", "i", tables["ibs"].beyond_tangent, source_weights))
    parts.append((f"{device}.ibd", "i", tables["ibd"].beyond_tangent, drain_weights))
    centre = [len(axis(half)) // 2 for half in halves]
    bulk_offsets = spec["sign"] * axis(halves[1])
    drain_offsets = spec["sign"] * axis(halves[2])
    source_junction = Junction(bulk_offsets, grid[index["capbs"], centre[0], :, centre[2]])
    drain_junction = Junction(-drain_offsets, grid[index["capbd"], centre[0], centre[1], :])
    parts.append((f"{device}.qbs", "q", lambda controls: source_junction.beyond_tangent(controls[:, 1]),
                  source_weights))
    parts.append((f"{device}.qbd", "q",
                  lambda controls: drain_junction.beyond_tangent(controls[:, 1] - controls[:, 2]), drain_weights))
    return parts, tables["id"]


# HARMONIC BALANCE


class Balance:
    """The periodic steady state of the model driven by two tones of equal EMF."""

    def __init__(self, kept, response, tones, parts):
        self.kept = np.array(kept)
        self.omega = 2 * math.pi * self.kept * BASE
        self.response = response
        self.tones = tones
        self.parts = parts  # (name, kind, function, weights, control axes)
        self.position = {k: i for i, k in enumerate(kept)}

    def source(self, emf):
        controls = np.zeros((len(self.kept), len(model.CONTROLS)), complex)
        output = np.zeros(len(self.kept), complex)
        for index, k in enumerate(TONES):
            controls[self.position[k]] = self.tones[0][index] * emf / 2
            output[self.position[k]] = self.tones[1][index] * emf / 2
        return controls, output

    def waveform(self, spectrum):
        full = np.zeros((SAMPLES // 2 + 1, spectrum.shape[1]), complex)
        full[self.kept] = spectrum * SAMPLES
        full[0] = full[0].real
        return np.fft.irfft(full, n=SAMPLES, axis=0)

    def injections(self, controls):
        """Phasor of every injection at every kept bin from the control waveforms."""
        waveform = self.waveform(controls)
        total = {name: np.zeros(len(self.kept), complex) for name in model.INJECTIONS}
        for _, kind, function, weights, axes in self.parts:
            values = np.fft.rfft(function(waveform[:, axes]))[self.kept] / SAMPLES
            if kind == "q":
                values = 1j * self.omega * values
            for name, sign in weights.items():
                total[name] += sign * values
        return total

    def update(self, controls, source):
        total = self.injections(controls)
        new = source.copy()
        output = np.zeros(len(self.kept), complex)
        for name, values in total.items():
            new += self.response[name][0] * values[:, None]
            output += self.response[name][1] * values
        new[0] = new[0].real
        return new, output

    def solve(self, emf, start=None, iterations=400, tolerance=1e-11):
        """Control spectrum and rf_out spectrum, by fixed-point iteration with Anderson mixing."""
        source, source_output = self.source(emf)
        controls = source.copy() if start is None else start.copy()
        history_x, history_f = [], []
        scale = np.max(np.abs(source))
        for _ in range(iterations):
            new, output = self.update(controls, source)
            residual = new - controls
            if np.max(np.abs(residual)) <= tolerance * scale:
                return new, source_output + output
            history_x.append(controls.ravel())
            history_f.append(residual.ravel())
            history_x, history_f = history_x[-6:], history_f[-6:]
            if len(history_x) > 1:
                dx = np.array([b - a for a, b in zip(history_x, history_x[1:])]).T
                df = np.array([b - a for a, b in zip(history_f, history_f[1:])]).T
                gamma, *_ = np.linalg.lstsq(df, residual.ravel(), rcond=None)
                step = controls.ravel() + 0.5 * residual.ravel() - (dx + 0.5 * df) @ gamma
                controls = step.reshape(controls.shape)
            else:
                controls = controls + 0.5 * residual
            controls[0] = controls[0].real
        raise RuntimeError(f"harmonic balance did not converge in {iterations} iterations at EMF {emf:.4g} V")


def output_dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * model.RS) / 1e-3)


def emf_volts(pin_dbm):
    return math.sqrt(8 * model.RS * 1e-3 * 10 ** (pin_dbm / 10))


def sweep(balance, levels, tables):
    """Fundamental and larger IM3 at rf_out (dBm) at each level per tone, lowest level first.

    A level where the balance finds no solution is None.
    """
    results = {}
    start = None
    previous = None
    for level in sorted(levels):
        emf = emf_volts(level)
        if start is not None and previous is not None:
            start = start * (emf / previous)
        try:
            controls, output = balance.solve(emf, start)
        except RuntimeError:
            results[level] = None
            continue
        start, previous = controls, emf
        fundamental = np.mean([output_dbm(2 * abs(output[balance.position[k]])) for k in TONES])
        im3 = max(output_dbm(2 * abs(output[balance.position[k]])) for k in IM3_BINS)
        waveform = balance.waveform(controls)
        outside = max(table.outside(waveform[:, axes]) for axes, table in tables)
        results[level] = {"fund_dbm": fundamental, "im3_dbm": im3, "outside": outside}
    return results


def large_signal(folder, root, header, netlist, gain_low, levels):
    """The model's two-tone output at each level per tone, from its wide device tables."""
    kept, operating, response, tones = network_at_bins(folder, root, header, netlist, gain_low)
    fingers = model.write_fingers(folder, netlist)
    parts = []
    tables = []
    for device in model.DEVICES:
        grid = run_wide(folder, header, fingers, operating, device)
        device_list, current = device_parts(device, grid)
        axes = list(model.DEVICES[device]["axes"])
        parts += [(name, kind, function, weights, axes) for name, kind, function, weights in device_list]
        tables.append((axes, current))
    return sweep(Balance(kept, response, tones, parts), levels, tables)
