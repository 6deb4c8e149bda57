import itertools
import json
import math
import os
import re
import subprocess
from dataclasses import dataclass, field

import numpy as np

from clinicfold import cli

BOLTZMANN = 1.380649e-23
T0 = 290.0
RS = 50.0
F0 = 2.44e9
F1 = 2.42e9
F2 = 2.46e9

# CONTROL VOLTAGES
# Each device's current and charges are polynomials in three voltages taken
# from its source. The order here is the order of every control vector. The
# steering pair (t to the tank, d to vss) shares its gate, source and well, and
# each of its devices keeps its own three axes.
CONTROLS = ("vgs1", "vbs1", "vds1", "vsg2", "vsb2", "vsd2",
            "vsgt", "vsbt", "vsdt", "vsgd", "vsbd", "vsdd")

# Unit currents injected into the amplifier's network, each from one device
# terminal into that device's source
INJECTIONS = {
    "d1": ("fold", "src"),
    "g1": ("rf_pad", "src"),
    "b1": ("pw", "src"),
    "d2": ("tank", "fold"),
    "g2": ("gate2", "fold"),
    "b2": ("nw", "fold"),
    "gs": ("steer", "fold"),
    "s0": ("src", "0"),
    "f0": ("fold", "0"),
    "t0": ("tank", "0"),
}

PROBES = ("rf_pad", "src", "fold", "gate2", "tank", "pw", "nw", "steer", "rf_out")


def control_vector(v):
    """Control voltages from the node voltages of PROBES."""
    return np.array([
        v["rf_pad"] - v["src"], v["pw"] - v["src"], v["fold"] - v["src"],
        v["fold"] - v["gate2"], v["fold"] - v["nw"], v["fold"] - v["tank"],
        v["fold"] - v["steer"], v["fold"] - v["nw"], v["fold"] - v["tank"],
        v["fold"] - v["steer"], v["fold"] - v["nw"], v["fold"]])


# TAYLOR TENSORS
# A polynomial's second- and third-order parts as symmetric tensors, so that
# the second-order current of two phasors u and v is u G2 v and the cubic one
# G3[u, v, w]


@dataclass
class Element:
    """One nonlinear current (kind "i") or charge (kind "q") of a device."""
    name: str
    kind: str
    g2: np.ndarray
    g3: np.ndarray
    weights: dict = field(default_factory=dict)  # injection name -> sign


def symmetric_tensors(coefficients, axes, size=len(CONTROLS)):
    """Tensors from monomial coefficients {(i, j, k): c} over the given control axes."""
    g2 = np.zeros((size, size))
    g3 = np.zeros((size, size, size))
    for powers, value in coefficients.items():
        order = sum(powers)
        if order not in (2, 3):
            continue
        indices = [axes[axis] for axis, power in enumerate(powers) for _ in range(power)]
        orderings = set(itertools.permutations(indices))
        target = g2 if order == 2 else g3
        for index in orderings:
            target[index] += value / len(orderings)
    return g2, g3


def junction_tensors(q2, q3, direction, size=len(CONTROLS)):
    """Tensors of a one-port polynomial q2 u^2 + q3 u^3 with u = direction . x."""
    u = np.zeros(size)
    for axis, sign in direction.items():
        u[axis] += sign
    return q2 * np.einsum("p,q->pq", u, u), q3 * np.einsum("p,q,r->pqr", u, u, u)


# NETWORK FUNCTIONS


@dataclass
class Network:
    """Phasor responses of the linearised amplifier at one corner.

    source[f] holds the control vector and rf_out per volt of source EMF,
    injection[name][f] the same per ampere injected by INJECTIONS[name].
    """
    source: dict
    injection: dict

    def response(self, table, frequency):
        if frequency >= 0:
            return table[frequency]
        controls, output = table[-frequency]
        return np.conj(controls), np.conj(output)


def _key(frequency):
    return float(round(frequency))


def intermodulation(network, elements, f1, f2, emf):
    """Output amplitudes at f1, f2, 2f1-f2 and 2f2-f1 for EMF amplitude emf per tone.

    Method of nonlinear currents: first-order control phasors drive every
    element's second-order current, which the network turns into second-order
    control phasors at the tone spacing and near twice the carrier; the cubic
    terms and the mixing of first- and second-order phasors give the
    third-order currents, which the network carries to rf_out.
    """
    first = {}
    for frequency in (f1, f2):
        controls, _ = network.source[_key(frequency)]
        first[_key(frequency)] = controls * emf / 2
        first[_key(-frequency)] = np.conj(controls) * emf / 2
    tones = list(first)

    def current(element, frequency, value):
        return 2j * math.pi * frequency * value if element.kind == "q" else value

    second = {}
    for a, b in itertools.product(tones, tones):
        frequency = _key(a + b)
        if frequency == 0:
            continue
        for index, element in enumerate(elements):
            value = current(element, frequency, first[a] @ element.g2 @ first[b])
            second.setdefault(frequency, np.zeros(len(elements), complex))[index] += value

    controls_second = {}
    for frequency, currents in second.items():
        total = 0
        for element, value in zip(elements, currents):
            for name, sign in element.weights.items():
                controls, _ = network.response(network.injection[name], frequency)
                total = total + sign * value * controls
        controls_second[frequency] = total

    amplitudes = {}
    for target in (_key(2 * f1 - f2), _key(2 * f2 - f1)):
        output = 0j
        for element in elements:
            value = 0j
            for a, b, c in itertools.product(tones, tones, tones):
                if _key(a + b + c) == target:
                    value += np.einsum("pqr,p,q,r->", element.g3, first[a], first[b], first[c])
            for a in tones:
                rest = _key(target - a)
                if rest in controls_second:
                    value += 2 * first[a] @ element.g2 @ controls_second[rest]
            value = current(element, target, value)
            for name, sign in element.weights.items():
                _, out = network.injection[name][target]
                output += sign * out * value
        amplitudes[target] = 2 * abs(output)

    fundamentals = [abs(network.source[_key(f)][1]) * emf for f in (f1, f2)]
    return fundamentals, [amplitudes[_key(2 * f1 - f2)], amplitudes[_key(2 * f2 - f1)]]


def iip3_dbm(network, elements, f1=F1, f2=F2, pin_dbm=-45.0):
    """Input IIP3 from the larger IM3 product, as the two-tone bench reads it."""
    emf = math.sqrt(8 * RS * 1e-3 * 10 ** (pin_dbm / 10))
    fundamentals, products = intermodulation(network, elements, f1, f2, emf)
    fundamental_db = np.mean([20 * math.log10(value) for value in fundamentals])
    worst_db = max(20 * math.log10(value) for value in products)
    return pin_dbm - (worst_db - fundamental_db) / 2


# SIMULATION DECKS
# Every deck includes the corner's header and the cells' netlist, so the block
# sweeps see the schematic rf_pair (written as fingers, see finger_netlist) and
# the network runs the extracted core.


def _ngspice(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    log = path[:-3] + ".log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = open(log).read()
    if result.returncode != 0 or "\nError" in text or text.startswith("Error"):
        raise RuntimeError(f"ngspice failed on {path} (see {log})")


def _wrdata(path, complex_values):
    if not os.path.exists(path):
        raise RuntimeError(f"{path}: ngspice wrote no data")
    rows = np.atleast_2d(np.loadtxt(path))
    if complex_values:
        return rows[:, 1::3] + 1j * rows[:, 2::3]
    return rows[:, 1::2]


def amplifier_netlist(root):
    """spice/lna.spice as a subcircuit with its inner nets brought out.

    gate2 and steer are nets inside lna_core, so they are added to the core's
    ports too.
    """
    text = open(os.path.join(root, "spice", "lna.spice")).read()
    head = ".subckt lna rf_in rf_out vdd vss iref_n iref_p gain_low"
    core = "xcore rf_pad rf_out vdd vss iref_n iref_p gain_low src fold tank pw nw tapn tapp lna_core"
    if head not in text or ".ends lna" not in text or core not in text:
        raise RuntimeError("spice/lna.spice: the lna subcircuit or its core instance was not found")
    body = text.split(head, 1)[1].split(".ends lna", 1)[0].replace(core, core[:-9] + " gate2 steer lna_core")
    return f"{head} rf_pad src fold tank pw nw gate2 steer{body}.ends lna\n"


# The extracted core names the steering pair's gate net after its schematic
# instance, xstep/steer
STEER_NET = "xstep_steer"


def core_netlist(netlist):
    """The cells' netlist with gate2 and the pair's gate added to lna_core's ports."""
    text = open(netlist).read()
    head = ".subckt lna_core rf_pad rf_out vdd vss iref_n iref_p gain_low src fold tank pw nw tapn tapp"
    if text.count(head) != 1:
        raise RuntimeError(f"{netlist}: lna_core's port line was not found once")
    core = text.split(head, 1)[1].split(".ends lna_core", 1)[0]
    if not re.search(rf"\s{STEER_NET}\s", core):
        raise RuntimeError(f"{netlist}: lna_core has no net {STEER_NET}, the steering pair's gate")
    return text.replace(head, head + f" gate2 {STEER_NET}")


def network_deck(root, header, frequencies_source, frequencies_injection, gain_low=0):
    probes = " ".join(f"v({name})" for name in PROBES)
    lines = [
        "altermod xlna.xwells.xdpw:diodeint rs = 0",
        "altermod xlna.xwells.xdnw:diodeint rs = 0",
        "op",
        f"wrdata op.txt {probes} i(vdd) i(vbench)",
    ]
    for index, frequency in enumerate(frequencies_source):
        lines += [f"ac lin 1 {frequency:.6g} {frequency:.6g}", f"wrdata source_{index}.txt {probes}"]
    lines.append("alter vin acmag = 0")
    for name in INJECTIONS:
        lines.append(f"alter i{name} acmag = 1")
        for index, frequency in enumerate(frequencies_injection):
            lines += [f"ac lin 1 {frequency:.6g} {frequency:.6g}", f"wrdata {name}_{index}.txt {probes}"]
        lines.append(f"alter i{name} acmag = 0")
    sources = "\n".join(f"i{name} {plus} {minus} dc 0 ac 0" for name, (plus, minus) in INJECTIONS.items())
    refs = os.path.join(root, "benches", "refs.spice")
    # the header comes after refs.spice, so that a parameter swept by signoff
    # overrides the default that refs.spice sets
    return f"""clinicfold model network
.include {refs}
.include {os.path.abspath(header)}
.include network_cells.spice
.include {os.path.join(root, "spice", "coil.spice")}
.include {os.path.join(root, "spice", "wells.spice")}
{amplifier_netlist(root)}
vdd vdd 0 {{vdd}}
vbench supply 0 {{vdd}}
xrefs supply iref_n iref_p bench_refs
.param gain_low={gain_low}
vcontrol control 0 {{(1-gain_low)*vdd}}
xcontrol supply control gain_low bench_inverter
xlna rf_in rf_out vdd 0 iref_n iref_p gain_low rf_pad src fold tank pw nw gate2 steer lna
vin emf 0 dc 0 ac 1
rsource emf rf_in 50
rload rf_out 0 50
{sources}
.control
""" + "\n".join(lines) + "\n.endc\n.end\n"


def run_network(folder, root, header, netlist, gain_low=0, f1=F1, f2=F2):
    """Operating point and network functions of the whole amplifier in one gain mode."""
    with open(os.path.join(folder, "network_cells.spice"), "w") as handle:
        handle.write(core_netlist(netlist))
    source = [F0, f1, f2]
    injection = [f2 - f1, 2 * f1, 2 * f2, f1 + f2, 2 * f1 - f2, 2 * f2 - f1, F0]
    _ngspice(folder, "network.sp", network_deck(root, header, source, injection, gain_low))

    values = _wrdata(os.path.join(folder, "op.txt"), False)[0]
    operating = dict(zip(PROBES + ("i_vdd", "i_vbench"), values))

    def read(name):
        row = _wrdata(os.path.join(folder, name), True)[0]
        voltages = dict(zip(PROBES, row))
        return control_vector(voltages), voltages["rf_out"]

    network = Network(
        source={_key(f): read(f"source_{i}.txt") for i, f in enumerate(source)},
        injection={name: {_key(f): read(f"{name}_{i}.txt") for i, f in enumerate(injection)}
                   for name in INJECTIONS})
    return operating, network


# FINGERS
# The kit's corner shift of the threshold scales with each instance's own width
# (delvto of nfet_01v8_lvt and pfet_01v8), so one instance of w = nf x finger
# does not read as the nf one-finger devices that Magic extracts. At ss_hot the
# schematic M2 carries 9% more current than its fingers at the same bias. The
# block is therefore swept with every device of rf_pair written as m = nf
# single fingers, which matches the extracted fingers.

FINGER_SCALED = ("w", "as", "ad", "ps", "pd")


def finger_line(line):
    """One device line with nf > 1 as m = nf fingers of its own share."""
    fields = line.split()
    parameters = {}
    for item in fields[1:]:
        if "=" in item:
            name, value = item.split("=", 1)
            parameters[name.lower()] = value
    fingers = parameters.get("nf")
    if fingers is None or spice_number(fingers) <= 1:
        return line
    count = spice_number(fingers)
    if count != int(count):
        raise ValueError(f"{fields[0]}: nf={fingers} is not a whole number")
    parameters["nf"] = "1"
    for name in FINGER_SCALED:
        if name in parameters:
            parameters[name] = f"{spice_number(parameters[name]) / count:.10g}"
    parameters["m"] = f"{spice_number(parameters.get('m', '1')) * count:.10g}"
    # the kit scales mismatch by 1/sqrt(l w mult), so the fingers keep the whole device's spread
    parameters["mult"] = parameters["m"]
    nodes = [item for item in fields if "=" not in item]
    return " ".join(nodes + [f"{name}={value}" for name, value in parameters.items()])


def joined_lines(text):
    """The lines of a netlist with each continuation line joined to its card."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def finger_netlist(text, cell="rf_pair"):
    """The netlist text with every multi-finger device of one cell written as fingers."""
    lines = joined_lines(text)
    inside = False
    found = False
    for index, line in enumerate(lines):
        words = line.lower().split()
        if words[:2] == [".subckt", cell]:
            inside = found = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].startswith(("x", "m")):
            lines[index] = finger_line(line)
    if not found:
        raise ValueError(f"the netlist holds no subcircuit {cell}")
    return "\n".join(lines) + "\n"


# STEERING PAIR
# The pair's two devices are taken from the gain_step cell by name, with the
# drain of each on a net of its own, so that a sweep or a noise lead of one
# sees nothing of the other or of M2.

PAIR = {"xmt": ("tank", "drain_t"), "xmd": ("vss", "drain_d")}


def steering_netlist(text, cell="gain_step"):
    """A subcircuit steering_pair (fold steer drain_t drain_d nw) of the pair in cell, as fingers."""
    inside = False
    devices = {}
    for line in joined_lines(text):
        words = line.split()
        if [word.lower() for word in words[:2]] == [".subckt", cell]:
            inside = True
        elif words[:1] and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0].lower() in PAIR:
            name = words[0].lower()
            drain, net = PAIR[name]
            if words[1:5] != [drain, "steer", "fold", "nw"]:
                raise ValueError(f"{cell}: {words[0]} connects {' '.join(words[1:5])}, "
                                 f"not {drain} steer fold nw")
            devices[name] = finger_line(" ".join([words[0], net] + words[2:]))
    missing = [name for name in PAIR if name not in devices]
    if missing:
        raise ValueError(f"the netlist holds no {' or '.join(missing)} in a subcircuit {cell}")
    return "\n".join([".subckt steering_pair fold steer drain_t drain_d nw", *devices.values(),
                      ".ends steering_pair", ""])


def write_fingers(folder, netlist):
    path = os.path.join(folder, "finger_cells.spice")
    text = open(netlist).read()
    with open(path, "w") as handle:
        handle.write(finger_netlist(text) + steering_netlist(text))
    return path


# BLOCK SWEEPS
# rf_pair and the steering pair are held at the amplifier's operating point by
# ideal sources, and three terminal voltages of one device step over a 7 x 7 x 7
# grid of 10 mV around it. A fifth-order fit over +-30 mV gives the second and
# third derivatives. Every device is swept in both gain modes, at that mode's
# operating point, so the devices that are off carry their charges and
# junctions.

STEP = 0.01
HALF = 3
FIT_ORDER = 5
QUANTITIES = ("id", "qg", "qd", "qb", "ibs", "ibd", "capbs", "capbd", "cgs", "cgd", "cgso", "cgdo")

# Each device's drain, gate and bulk inject through one of INJECTIONS with a
# sign. Md's drain is vss, the reverse of f0.
DEVICES = {
    "m1": {"instance": "m.xpair.xm1.msky130_fd_pr__nfet_01v8_lvt",
           "swept": ("gate", "pw", "fold"), "sign": 1, "axes": (0, 1, 2),
           "drain": ("d1", 1), "gate": ("g1", 1), "bulk": ("b1", 1)},
    "m2": {"instance": "m.xpair.xm2.msky130_fd_pr__pfet_01v8",
           "swept": ("gate2", "nw", "tank"), "sign": -1, "axes": (3, 4, 5),
           "drain": ("d2", 1), "gate": ("g2", 1), "bulk": ("b2", 1)},
    "mt": {"instance": "m.xsteer.xmt.msky130_fd_pr__pfet_01v8_lvt",
           "swept": ("steer", "nw", "drain_t"), "sign": -1, "axes": (6, 7, 8),
           "drain": ("d2", 1), "gate": ("gs", 1), "bulk": ("b2", 1)},
    "md": {"instance": "m.xsteer.xmd.msky130_fd_pr__pfet_01v8_lvt",
           "swept": ("steer", "nw", "drain_d"), "sign": -1, "axes": (9, 10, 11),
           "drain": ("f0", -1), "gate": ("gs", 1), "bulk": ("b2", 1)},
}
TERMINALS = ("gate", "src", "fold", "gate2", "tank", "pw", "nw", "steer", "drain_t", "drain_d")
BLOCKS = ("xpair gate src fold gate2 tank pw nw 0 rf_pair", "xsteer fold steer drain_t drain_d nw steering_pair")


def terminal_bias(operating):
    """Voltage of every block terminal at the amplifier's operating point."""
    nodes = {"gate": "rf_pad", "drain_t": "tank"}
    return {name: 0.0 if name == "drain_d" else operating[nodes.get(name, name)] for name in TERMINALS}


def sweep_deck(header, netlist, operating, device):
    spec = DEVICES[device]
    first, second, third = spec["swept"]
    bias = terminal_bias(operating)
    lines = ["clinicfold model block sweep", f".include {os.path.abspath(header)}", f".include {os.path.abspath(netlist)}"]
    lines += [f"v{name} {name} 0 {bias[name]:.9g}" for name in TERMINALS]
    lines += [*BLOCKS, ".control"]
    saved = " ".join(f"@{spec['instance']}[{quantity}]" for quantity in QUANTITIES)
    lines.append(f"save {saved}")
    span = HALF * STEP
    for index in range(2 * HALF + 1):
        lines.append(f"alter v{third} dc = {bias[third] + (index - HALF) * STEP:.9g}")
        lines.append(f"dc v{first} {bias[first] - span:.9g} {bias[first] + span + STEP / 2:.9g} {STEP:g} "
                     f"v{second} {bias[second] - span:.9g} {bias[second] + span + STEP / 2:.9g} {STEP:g}")
        lines.append(f"wrdata sweep_{device}_{index}.txt {saved}")
    return "\n".join(lines + [".endc", ".end", ""])


def run_sweep(folder, header, netlist, operating, device):
    """Grid of every QUANTITY, indexed [quantity, first, second, third]."""
    _ngspice(folder, f"sweep_{device}.sp", sweep_deck(header, netlist, operating, device))
    points = 2 * HALF + 1
    grid = np.zeros((len(QUANTITIES), points, points, points))
    for index in range(points):
        rows = _wrdata(os.path.join(folder, f"sweep_{device}_{index}.txt"), False)
        if rows.shape != (points * points, len(QUANTITIES)):
            raise RuntimeError(f"sweep of {device}: {rows.shape} values, expected {(points * points, len(QUANTITIES))}")
        # the first source runs fastest
        grid[:, :, :, index] = rows.T.reshape(len(QUANTITIES), points, points).transpose(0, 2, 1)
    return grid


def polynomial_fit(values, order=FIT_ORDER):
    """Monomial coefficients {(i, j, k): c} of a grid over the three swept offsets, in V."""
    offsets = (np.arange(2 * HALF + 1) - HALF).astype(float)
    a, b, c = np.meshgrid(offsets, offsets, offsets, indexing="ij")
    powers = [(i, j, k) for i in range(order + 1) for j in range(order + 1) for k in range(order + 1)
              if i + j + k <= order]
    matrix = np.stack([a.ravel() ** i * b.ravel() ** j * c.ravel() ** k for i, j, k in powers], axis=1)
    coefficients, *_ = np.linalg.lstsq(matrix, values.ravel(), rcond=None)
    return {p: value / STEP ** sum(p) for p, value in zip(powers, coefficients)}


def line_fit(voltage, values, order=FIT_ORDER):
    """Coefficients of a one-port function of voltage offsets, lowest first."""
    return np.polynomial.polynomial.polyfit(voltage.ravel(), values.ravel(), order)


# DEVICE ELEMENTS


def injection_weights(device, **terminals):
    """Injection weights of a current into the named terminals of a device, out of its source."""
    total = {}
    for terminal, weight in terminals.items():
        name, sign = DEVICES[device][terminal]
        total[name] = total.get(name, 0) + sign * weight
    return total


def device_elements(device, grid):
    """Nonlinear elements of one device from its swept grid, in CONTROLS order."""
    spec = DEVICES[device]
    axes = spec["axes"]
    nmos = device == "m1"
    offsets = (np.arange(2 * HALF + 1) - HALF) * STEP
    first, second, third = np.meshgrid(offsets, offsets, offsets, indexing="ij")
    fits = {}
    for index, quantity in enumerate(QUANTITIES):
        coefficients = polynomial_fit(grid[index])
        # a PMOS device is swept by its gate, well and drain, so each order
        # of its source-referred voltages takes the sign (-1)^order
        fits[quantity] = {p: value * spec["sign"] ** sum(p) for p, value in coefficients.items()}

    # ngspice reports the PMOS terminal charges with the NMOS sign
    charge_sign = 1.0
    if fits["qg"][(1, 0, 0)] * (1 if nmos else -1) < 0:
        charge_sign = -1.0

    def injected(**terminals):
        return injection_weights(device, **terminals)

    elements = [Element(f"{device}.id", "i", *symmetric_tensors(fits["id"], axes), injected(drain=1 if nmos else -1))]
    for quantity, terminal in (("qg", "gate"), ("qd", "drain"), ("qb", "bulk")):
        scaled = {p: charge_sign * value for p, value in fits[quantity].items()}
        elements.append(Element(f"{device}.{quantity}", "q", *symmetric_tensors(scaled, axes), injected(**{terminal: 1})))

    # Junctions: the source junction's forward voltage is the body-source
    # voltage (M1) or the source-body voltage (M2), the drain junction's that
    # less the drain-source voltage. Each carries its DC current and the
    # charge integrated from its capacitance.
    if nmos:
        source_forward, source_direction = second, {axes[1]: 1}
        drain_forward, drain_direction = second - third, {axes[1]: 1, axes[2]: -1}
        source_weights, drain_weights = injected(bulk=1), injected(bulk=1, drain=-1)
    else:
        source_forward, source_direction = -second, {axes[1]: 1}
        drain_forward, drain_direction = -second + third, {axes[1]: 1, axes[2]: -1}
        source_weights, drain_weights = injected(bulk=-1), injected(bulk=-1, drain=1)
    index = {quantity: QUANTITIES.index(quantity) for quantity in QUANTITIES}
    for label, forward, direction, weights in (
            ("bs", source_forward, source_direction, source_weights),
            ("bd", drain_forward, drain_direction, drain_weights)):
        current = line_fit(forward, grid[index["i" + label]])
        capacitance = line_fit(forward, grid[index["cap" + label]])
        elements.append(Element(f"{device}.i{label}", "i",
                                *junction_tensors(current[2], current[3], direction), dict(weights)))
        elements.append(Element(f"{device}.q{label}", "q",
                                *junction_tensors(capacitance[1] / 2, capacitance[2] / 3, direction), dict(weights)))
    return elements, fits


# NOISE
# The blocks are held at the operating point as for the sweeps, and each
# device's channel noise is read as the drop across a milliohm in a lead that
# carries its channel alone: M1's source, M2's drain and each steering drain.
# The coils' and the board part's loss resistors are taken from the netlist;
# every other resistor and device of the core is left out.

SENSE = 1e-3
NOISE_LEADS = {"m1": "src", "m2": "tank", "mt": "drain_t", "md": "drain_d"}


def noise_deck(header, netlist, operating):
    bias = terminal_bias(operating)
    lines = ["clinicfold model block noise", f".include {os.path.abspath(header)}", f".include {os.path.abspath(netlist)}"]
    for name in TERMINALS:
        node = f"{name}_lead" if name in NOISE_LEADS.values() else name
        lines.append(f"v{name} {node} 0 {bias[name]:.9g}" + (" ac 1" if name == "gate" else ""))
    lines += [f"r{node} {node} {node}_lead {SENSE:g} noisy=0" for node in NOISE_LEADS.values()]
    lines += [*BLOCKS, ".control"]
    for plot, node in enumerate(NOISE_LEADS.values(), 1):
        lines += [f"noise v({node}) vgate lin 1 {F0:g} {F0:g}", f"setplot noise{plot}",
                  f"wrdata noise_{node}.txt onoise_spectrum"]
    return "\n".join(lines + [".endc", ".end", ""])


def run_noise(folder, header, netlist, operating):
    """Channel noise current densities of every swept device in A^2/Hz."""
    _ngspice(folder, "noise.sp", noise_deck(header, netlist, operating))
    densities = {}
    for device, node in NOISE_LEADS.items():
        rows = _wrdata(os.path.join(folder, f"noise_{node}.txt"), False)
        densities[device] = float(rows[0, 0]) ** 2 / SENSE ** 2
    return densities


def spice_number(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    text = text.lower()
    for suffix in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if text.endswith(suffix):
            return float(text[: -len(suffix)]) * scale[suffix]
    return float(text)


def coil_losses(root):
    """Series loss resistor of each coil in spice/lna.spice, by the node it loads."""
    losses = {}
    for line in open(os.path.join(root, "spice", "lna.spice")):
        fields = line.split()
        if len(fields) == 6 and fields[3] == "coil":
            inductance = spice_number(fields[4].split("=")[1])
            quality = spice_number(fields[5].split("=")[1])
            losses[fields[1]] = (inductance, 2 * math.pi * F0 * inductance / quality)
    return losses


def noise_figure(network, densities, losses, temperature):
    """NF at F0 from the source, both channels and the coils' loss resistors."""
    key = _key(F0)
    gain = abs(network.source[key][1])
    source = 4 * BOLTZMANN * T0 * RS * gain ** 2
    kt = 4 * BOLTZMANN * (temperature + 273.15)
    added = {device: densities[device] * abs(network.injection[DEVICES[device]["drain"][0]][key][1]) ** 2
             for device in DEVICES}
    # the gate coil and the board part sit in the source loop, so their noise
    # reaches rf_out as the source's does; the others shunt src, fold and tank
    for node, injection in (("board", None), ("src", "s0"), ("vdd", "f0"), ("tank", "t0")):
        if node not in losses:
            raise ValueError(f"spice/lna.spice: no coil on {node}")
        inductance, resistance = losses[node]
        if injection is None:
            added[f"coil_{node}"] = kt * (resistance + BOARD_LOSS) * gain ** 2
        else:
            norton = kt * resistance / abs(resistance + 2j * math.pi * F0 * inductance) ** 2
            added[f"coil_{node}"] = norton * abs(network.injection[injection][key][1]) ** 2
    return 10 * math.log10(1 + sum(added.values()) / source), {k: v / source for k, v in added.items()}


BOARD_LOSS = 0.25


# EXTRACTED WIRING
# Magic writes each wire capacitance as a C card between two nets of lna_core


def wiring_capacitance(netlist, net, other=None):
    """Sum of the extracted C cards on a net (to one other net, if given), in F."""
    total = 0.0
    found = False
    for line in open(netlist):
        fields = line.split()
        if len(fields) != 4 or not fields[0].upper().startswith("C"):
            continue
        found = True
        ends = fields[1:3]
        if net in ends and (other is None or other in ends):
            total += spice_number(fields[3])
    if not found:
        raise ValueError(f"{netlist}: no extracted capacitance cards")
    return total


# FIT AND PREDICTION


def fit(folder, root, header, netlist, temperature, gain_low=0):
    """Every model parameter at one corner and gain mode, as a flat dictionary."""
    operating, network = run_network(folder, root, header, netlist, gain_low)
    fingers = write_fingers(folder, netlist)
    elements = []
    parameters = {}
    for device in DEVICES:
        grid = run_sweep(folder, header, fingers, operating, device)
        device_parts, fits = device_elements(device, grid)
        elements += device_parts
        # ngspice gives dQg/dVs and dQg/dVd without the overlap capacitances
        centre = {quantity: grid[QUANTITIES.index(quantity), HALF, HALF, HALF] for quantity in QUANTITIES}
        parameters.update({
            f"i_{device}_ma": fits["id"][(0, 0, 0)] * 1e3,
            f"gm_{device}_ms": fits["id"][(1, 0, 0)] * 1e3,
            f"gmb_{device}_ms": fits["id"][(0, 1, 0)] * 1e3,
            f"gds_{device}_ms": fits["id"][(0, 0, 1)] * 1e3,
            f"g2_{device}": fits["id"][(2, 0, 0)],
            f"g3_{device}": fits["id"][(3, 0, 0)],
            f"cgs_{device}_ff": (centre["cgso"] - centre["cgs"]) * 1e15,
            f"cgd_{device}_ff": (centre["cgdo"] - centre["cgd"]) * 1e15,
            f"i_source_junction_{device}_ua": centre["ibs"] * 1e6,
        })
    parameters["v_forward_m1"] = operating["pw"] - operating["src"]
    parameters["v_forward_m2"] = operating["fold"] - operating["nw"]
    for net in ("rf_pad", "src", "fold", "tank"):
        parameters[f"c_{net}_wiring_ff"] = wiring_capacitance(netlist, net) * 1e15
    parameters["c_fold_tank_ff"] = wiring_capacitance(netlist, "fold", "tank") * 1e15
    densities = run_noise(folder, header, fingers, operating)
    nf, shares = noise_figure(network, densities, coil_losses(root), temperature)
    key = _key(F0)
    parameters.update({
        "s21_db": 20 * math.log10(2 * abs(network.source[key][1])),
        "nf_db": nf,
        "iip3_dbm": iip3_dbm(network, elements),
        "iip3_channels_dbm": iip3_dbm(network, [e for e in elements if e.name.endswith(".id")]),
        "gain_low": gain_low,
    })
    parameters.update({f"noise_{device}_pa2": density * 1e24 for device, density in densities.items()})
    return parameters, network, elements, operating


def sfdr_db(iip3, nf, bandwidth):
    """Spurious-free dynamic range, input-referred, in a bandwidth in Hz."""
    floor = -174 + nf + 10 * math.log10(bandwidth)
    return 2 / 3 * (iip3 - floor)


def predict(parameters, pin_dbm, bandwidth, im3_out_dbm):
    """Figures at an input level per tone (dBm) and a bandwidth (Hz), with the large-signal IM3."""
    iip3 = parameters["iip3_dbm"]
    return {
        "gain_db": parameters["s21_db"],
        "noise_floor_dbm": -174 + parameters["nf_db"] + 10 * math.log10(bandwidth),
        "iip3_dbm": iip3,
        "im3_out_dbm": im3_out_dbm,
        "sfdr_db": sfdr_db(iip3, parameters["nf_db"], bandwidth),
    }


# TWO-TONE TRANSIENT
# The model's own run of the two-tone bench's deck on the same netlist


def twotone_deck(root, header, netlist, gain_low=0):
    deck = open(os.path.join(root, "benches", "twotone.sp")).read()
    amplifier = open(os.path.join(root, "spice", "lna.spice")).read()
    includes = [line for line in amplifier.splitlines() if line.startswith(".include")]
    if includes != [".include lna_core.spice", ".include coil.spice", ".include wells.spice"]:
        raise RuntimeError(f"spice/lna.spice: unexpected includes {includes}")
    amplifier = "\n".join(line for line in amplifier.splitlines() if not line.startswith(".include"))
    for old in (".include ../spice/lna.spice\n", ".include refs.spice\n"):
        if old not in deck:
            raise RuntimeError(f"benches/twotone.sp: '{old.strip()}' not found")
    cells = "\n".join([
        f".include {os.path.abspath(header)}", f".include {os.path.abspath(netlist)}",
        f".include {os.path.join(root, 'spice', 'coil.spice')}",
        f".include {os.path.join(root, 'spice', 'wells.spice')}", amplifier, ""])
    deck = deck.replace(".include ../spice/lna.spice\n", cells)
    if deck.count(".param gain_low=0\n") != 1:
        raise RuntimeError("benches/twotone.sp: '.param gain_low=0' not found once")
    deck = deck.replace(".param gain_low=0\n", f".param gain_low={gain_low}\n")
    return deck.replace(".include refs.spice\n", f".include {os.path.join(root, 'benches', 'refs.spice')}\n")


def run_twotone(folder, root, header, netlist, gain_low=0, pin_dbm=-45.0):
    from clinicfold import rawfile, twotone
    _ngspice(folder, "twotone.sp", twotone_deck(root, header, netlist, gain_low))
    path = os.path.join(folder, "twotone.raw")
    vectors = rawfile.read_raw(path)
    time = rawfile.vector(vectors, "time", path)
    volts = rawfile.vector(vectors, "v(rf_out)", path)
    step = (time[-1] - time[0]) / (len(time) - 1)
    stop = time[-1] + step
    return twotone.from_waveform(time, volts, F1, F2, pin_dbm, stop - 50e-9, stop).iip3_dbm


def iip3_error_db(model_dbm, twotone_dbm):
    """Magnitude of the model's IIP3 error against the two-tone transient."""
    return abs(model_dbm - twotone_dbm)


# COMMANDS


def _environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError(f"not run by signoff: {' '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def gain_mode(text):
    """gain_low as signoff sets it (SIGNOFF_GAIN_LOW), 0 or 1."""
    try:
        value = float(text)
    except ValueError:
        value = None
    if value not in (0.0, 1.0):
        raise ValueError(f"gain_low must be 0 or 1, got {text!r}")
    return int(value)


# Input levels per tone of the large-signal model, those of the two-tone level sweeps
LEVEL_POINTS = tuple(float(level) for level in range(-60, -5, 5))


def bench(args):
    env = _environment()
    root = os.getcwd()
    folder = env["SIGNOFF_DIR"]
    gain_low = gain_mode(os.environ.get("SIGNOFF_GAIN_LOW", "0"))
    parameters, *_ = fit(folder, root, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], float(env["SIGNOFF_TEMP"]),
                         gain_low)
    parameters["corner"] = env["SIGNOFF_CORNER"]
    figures = {
        "s21_model_db": parameters["s21_db"],
        "nf_model_db": parameters["nf_db"],
        "iip3_model_dbm": parameters["iip3_dbm"],
        "sfdr_db": sfdr_db(parameters["iip3_dbm"], parameters["nf_db"], args.bandwidth),
    }
    if os.environ.get("SIGNOFF_LEVELS", "0") not in ("0", "0.0"):
        from clinicfold import levels
        results = levels.large_signal(folder, root, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], gain_low,
                                      LEVEL_POINTS)
        parameters["levels"] = {f"{level:g}": values for level, values in results.items()}
    if os.environ.get("SIGNOFF_TRANSIENT", "1") not in ("0", "0.0"):
        twotone_dbm = run_twotone(folder, root, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], gain_low)
        parameters["iip3_twotone_dbm"] = twotone_dbm
        figures["iip3_twotone_dbm"] = twotone_dbm
        figures["iip3_error_db"] = iip3_error_db(parameters["iip3_dbm"], twotone_dbm)
    with open(os.path.join(folder, "model.json"), "w") as handle:
        json.dump(parameters, handle, indent=1, sort_keys=True)
    cli.report(**figures)


COLUMNS = (
    "corner", "gain_low", "s21_db", "nf_db", "iip3_dbm", "iip3_channels_dbm",
    "i_m1_ma", "gm_m1_ms", "gmb_m1_ms", "gds_m1_ms", "g2_m1", "g3_m1", "cgs_m1_ff", "cgd_m1_ff",
    "i_m2_ma", "gm_m2_ms", "gmb_m2_ms", "gds_m2_ms", "g2_m2", "g3_m2", "cgs_m2_ff", "cgd_m2_ff",
    "i_mt_ma", "gm_mt_ms", "gmb_mt_ms", "i_md_ma", "gm_md_ms", "gmb_md_ms",
    "noise_m1_pa2", "noise_m2_pa2", "noise_mt_pa2", "noise_md_pa2",
    "c_rf_pad_wiring_ff", "c_src_wiring_ff", "c_fold_wiring_ff", "c_tank_wiring_ff", "c_fold_tank_ff")


def table(args):
    rows = []
    for path in args.fits:
        with open(path) as handle:
            parameters = json.load(handle)
        missing = [name for name in COLUMNS if name not in parameters]
        if missing:
            raise ValueError(f"{path}: no {', '.join(missing)}")
        if parameters.get("gain_low") != args.gain_low:
            raise ValueError(f"{path}: a fit of gain_low={parameters.get('gain_low')}, not {args.gain_low}")
        rows.append(parameters)
    if not rows:
        raise ValueError("no fits given")
    lines = [f"| {' | '.join(COLUMNS)} |", "|" + "---|" * len(COLUMNS)]
    for parameters in rows:
        cells = [parameters["corner"]] + [f"{parameters[name]:.4g}" for name in COLUMNS[1:]]
        lines.append(f"| {' | '.join(cells)} |")
    print("\n".join(lines))


def levels_table(args):
    """The large-signal model's IM3 at rf_out against the input level, a column per corner."""
    columns = {}
    for path in args.fits:
        with open(path) as handle:
            parameters = json.load(handle)
        if "levels" not in parameters:
            raise ValueError(f"{path}: no large-signal levels (run the model bench with levels=1)")
        if parameters.get("gain_low") != args.gain_low:
            raise ValueError(f"{path}: a fit of gain_low={parameters.get('gain_low')}, not {args.gain_low}")
        columns[parameters["corner"]] = parameters["levels"]
    if not columns:
        raise ValueError("no fits given")
    for corner, results in columns.items():
        missing = [f"{level:g}" for level in LEVEL_POINTS if f"{level:g}" not in results]
        if missing:
            raise ValueError(f"{corner}: no large-signal result at {', '.join(missing)} dBm")
    corners = list(columns)

    def section(name, scale=1.0):
        lines = [f"| Pin per tone (dBm) | {' | '.join(corners)} |", "|---" * (len(corners) + 1) + "|"]
        for level in LEVEL_POINTS:
            results = [columns[corner][f"{level:g}"] for corner in corners]
            cells = ["-" if result is None else f"{result[name] * scale:.2f}" for result in results]
            lines.append(f"| {level:g} | {' | '.join(cells)} |")
        return lines

    lines = section("im3_dbm")
    lines += ["", "Fundamental at rf_out (dBm):", "", *section("fund_dbm")]
    lines += ["", "Share of the period in which a device lies beyond its swept table, held at the table's edge (%):",
              "", *section("outside", 100)]
    print("\n".join(lines))


def read_levels(path, corner):
    """The large-signal IM3 at rf_out by input level at one corner, from the first table of path.

    A level without a solution is None.
    """
    if not os.path.exists(path):
        raise ValueError(f"{path} does not exist (make model writes it)")
    header = None
    values = {}
    for line in open(path):
        if not line.startswith("|"):
            if header is not None:
                break
            continue
        if line.startswith("|---"):
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if header is None:
            header = cells
            if corner not in header:
                raise ValueError(f"{path} holds no corner {corner!r}")
            continue
        if len(cells) != len(header):
            raise ValueError(f"{path}: unreadable row {line.strip()!r}")
        text = cells[header.index(corner)]
        try:
            values[float(cells[0])] = None if text == "-" else float(text)
        except ValueError:
            raise ValueError(f"{path}: unreadable row {line.strip()!r}") from None
    if len(values) < 2:
        raise ValueError(f"{path}: fewer than two levels")
    return dict(sorted(values.items()))


def im3_at(levels, pin):
    """IM3 at rf_out at pin by linear interpolation in dB between levels, on the 3:1 line below them."""
    points = sorted(levels)
    if pin < points[0]:
        return levels[points[0]] + 3 * (pin - points[0]) if levels[points[0]] is not None else None
    for low, high in zip(points, points[1:]):
        if low <= pin <= high:
            if levels[low] is None or levels[high] is None:
                return None
            return levels[low] + (levels[high] - levels[low]) * (pin - low) / (high - low)
    return None


def read_table(path, key="corner"):
    """Rows of a Markdown table by their key column, the other cells as floats."""
    if not os.path.exists(path):
        raise ValueError(f"{path} does not exist (make model writes it)")
    rows = {}
    header = None
    for line in open(path):
        if not line.startswith("|") or line.startswith("|---"):
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if header is None:
            header = cells
            continue
        if len(cells) != len(header):
            raise ValueError(f"{path}: a row has {len(cells)} cells against {len(header)} columns")
        row = dict(zip(header, cells))
        try:
            name = row[key] if key == "corner" else float(row[key])
            rows[name] = {column: float(value) for column, value in row.items() if column != "corner"}
        except (KeyError, ValueError) as error:
            raise ValueError(f"{path}: unreadable row {line.strip()!r} ({error})") from None
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def _number(name, text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {text!r}")
    return value


# Each gain mode has its own fits and level sweeps, named with this suffix
GAIN_SUFFIX = {"high": "", "low": "_low_gain"}


def predict_command(args):
    if args.gain not in GAIN_SUFFIX:
        raise ValueError(f"GAIN must be high or low, got {args.gain!r}")
    pin = _number("PIN", args.pin)
    bandwidth = _number("BW", args.bw)
    if bandwidth <= 0:
        raise ValueError(f"BW must be positive, got {args.bw!r}")
    suffix = GAIN_SUFFIX[args.gain]
    path = args.table.format(gain=suffix)
    rows = read_table(path)
    if args.corner not in rows:
        raise ValueError(f"unknown corner {args.corner!r}; {path} holds {', '.join(rows)}")
    if rows[args.corner].get("gain_low", 0) != (args.gain == "low"):
        raise ValueError(f"{path} holds fits of the other gain mode")
    # The model holds up to the lower of two levels of the corner and mode: where
    # its IM3 leaves the extracted two-tone sweep by the model row's 2 dB, and
    # where the extracted single-tone gain first moves by 1 dB.
    from clinicfold import linearity, single_tone
    record = args.linearity.format(corner=args.corner, gain=suffix)
    model_limit, model_crossed = linearity.model_departure(linearity.read_record(record))
    tone = args.tone.format(corner=args.corner, gain=suffix)
    tone_limit = single_tone.departure_dbm(tone)
    limits = [(model_limit, record, "the model's IM3 leaves the two-tone sweep by 2 dB" if model_crossed
               else "the two-tone sweep ends")]
    limits.append((tone_limit, tone, "the single-tone gain moves by 1 dB") if tone_limit is not None
                  else (max(single_tone.read_record(tone)), tone, "the single-tone sweep ends"))
    highest, source, reason = min(limits)
    if pin > highest:
        raise ValueError(f"PIN {pin:g} dBm per tone lies above {highest:.1f} dBm, where {reason} in the "
                         f"{args.gain}-gain mode at {args.corner} ({source}); the model holds only below it")
    levels_path = args.levels.format(gain=suffix)
    im3 = im3_at(read_levels(levels_path, args.corner), pin)
    if im3 is None:
        raise ValueError(f"{levels_path}: the large-signal model has no solution at {pin:g} dBm at {args.corner}")
    figures = predict(rows[args.corner], pin, bandwidth, im3)
    print(f"model at {args.corner}, {args.gain}-gain mode, {pin:g} dBm per tone, {bandwidth:g} Hz "
          f"({path}, {levels_path}), valid to {highest:.1f} dBm")
    cli.report(**figures)


def main():
    parser = cli.Parser(prog="clinicfold.model")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("bench", help="fit, predict and compare with a two-tone run, under signoff")
    run.add_argument("--bandwidth", type=float, default=2e6)
    run.set_defaults(action=bench)
    collect = commands.add_parser("table", help="a Markdown table of fitted parameters")
    collect.add_argument("fits", nargs="*")
    collect.add_argument("--gain-low", type=int, choices=(0, 1), default=0, help="the gain mode of every fit")
    collect.set_defaults(action=table)
    large = commands.add_parser("levels", help="a Markdown table of the large-signal model's output by level")
    large.add_argument("fits", nargs="*")
    large.add_argument("--gain-low", type=int, choices=(0, 1), default=0, help="the gain mode of every fit")
    large.set_defaults(action=levels_table)
    figures = commands.add_parser("predict", help="gain, noise floor, IIP3, IM3 and SFDR")
    figures.add_argument("--pin", default="")
    figures.add_argument("--bw", default="")
    figures.add_argument("--corner", default="tt")
    figures.add_argument("--gain", default="high", help="high or low")
    figures.add_argument("--table", default="runs/model{gain}.md")
    figures.add_argument("--linearity", default="runs/linearity_{corner}{gain}.md")
    figures.add_argument("--tone", default="runs/tone_{corner}{gain}.md")
    figures.add_argument("--levels", default="runs/model_im3{gain}.md")
    figures.set_defaults(action=predict_command)
    args = parser.parse_args()
    args.action(args)


if __name__ == "__main__":
    cli.run(main, "clinicfold.model")
