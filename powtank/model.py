# ------------------------------------------------------------------
#  model.py   class-E model of the fixed stage at one corner
# ------------------------------------------------------------------
#
# The drawn stage and its network are held fixed and solved at one corner
# by (1) to (9) and (15) of "Improved Design Technique of a Microwave
# Class-E Power Amplifier with Finite Switching-on Resistance", section
# II, without the class-E conditions (10a) and (10b), which hold only at
# a design point. Power conservation (11) then holds by itself. The series
# loss of L1 sits in (3), those of L2, the match and the trap in the
# branch impedance of (15), and the charge left on the drain at turn-on
# discharges through the on-state channels inside the solution, because
# classe keeps the drain capacitance in the on state.
#
# The branch current is a pure sine at f0, so the drain's second harmonic
# reaches the port through the network's transfer at 2 f0 without loading
# the drain.

import argparse
import math
import os
import re
import sys
import time
from collections import Counter, namedtuple
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from powtank import classe, network, ngspice, switch
from powtank.ngspice import parse_value

F0             = 2.44e9
PEAK_START     = 3.45    # first drain peak guess, in VDD
PASSES         = 20
PEAK_TOLERANCE = 1e-3    # V
RS_TOLERANCE   = 2e-3
Q_TOLERANCE    = 1e-6    # relative spread of the inductor Q

ROOT = Path(__file__).resolve().parent.parent
PORTS = ("drain", "vdd_pa", "rf_out", "vss")


class ModelError(ValueError):
    pass


# ------------------------------------------------------------------
#  Netlist text
# ------------------------------------------------------------------

def _joined(text):
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def subcircuit(text, name):
    """Port names and body lines of one .subckt of a netlist."""
    ports, body = None, []
    for line in _joined(text):
        words = line.split()
        if ports is None:
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
                ports = tuple(word.lower() for word in words[2:] if "=" not in word)
            continue
        if words[0].lower() == ".ends":
            return ports, body
        body.append(line)
    if ports is None:
        raise ModelError(f"the netlist has no .subckt {name}")
    raise ModelError(f".subckt {name} has no .ends")


def flat_body(text, name):
    """Body lines of one .subckt with every instance of a .subckt defined
    in the same text expanded in place, as the schematic pa_core holds its
    switch, driver and bias. Inner nets and element names take the
    instance name as a suffix, so that they stay apart."""
    cells = {}
    for line in _joined(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1:
            cells[words[1].lower()] = subcircuit(text, words[1].lower())
    if name.lower() not in cells:
        raise ModelError(f"the netlist has no .subckt {name}")
    return _expanded(cells, name.lower(), ())


def _expanded(cells, name, above):
    if name in above:
        raise ModelError(f".subckt {name} instantiates itself")
    lines = []
    for line in cells[name][1]:
        words = line.split()
        nodes = [word for word in words[1:] if "=" not in word]
        if not words[0].lower().startswith("x") or not nodes or nodes[-1].lower() not in cells:
            lines.append(line)
            continue
        cell = nodes[-1].lower()
        if len(nodes) - 1 != len(words) - 2:
            raise ModelError(f"an instance of {cell} with parameters cannot be expanded: {line!r}")
        inner_ports = cells[cell][0]
        if len(inner_ports) != len(nodes) - 1:
            raise ModelError(f"{words[0]} gives {len(nodes) - 1} nodes to {cell}, "
                             f"which has {len(inner_ports)} ports")
        mapping = dict(zip(inner_ports, (node.lower() for node in nodes[:-1])))
        suffix = words[0].lower()
        for inner in _expanded(cells, cell, above + (name,)):
            parts = inner.split()
            if parts[0].startswith("."):
                raise ModelError(f"{cell} holds a control line that cannot be expanded: {inner!r}")
            last = max(index for index, word in enumerate(parts) if "=" not in word)
            renamed = [f"{parts[0]}_{suffix}"]
            for index, word in enumerate(parts[1:], start=1):
                net = word.lower()
                if "=" in word or index == last or net in ("0", "gnd"):
                    renamed.append(word)
                else:
                    renamed.append(mapping.get(net, f"{net}_{suffix}"))
            lines.append(" ".join(renamed))
    return lines


# ------------------------------------------------------------------
#  Network netlist
# ------------------------------------------------------------------

# kind L, R, C or D (an rppd damping resistor); C holds (w, l, m), D (w, l)
Element = namedtuple("Element", "name kind nodes value")

ELEMENT = re.compile(r"^([lr]\S*)\s+(\S+)\s+(\S+)\s+('[^']*'|\{[^}]*\}|\S+)(.*)$", re.IGNORECASE)
CAP_CMIM = re.compile(r"^(x\S*)\s+(\S+)\s+(\S+)\s+cap_cmim\b(.*)$", re.IGNORECASE)
RPPD = re.compile(r"^(x\S*)\s+(\S+)\s+(\S+)\s+\S+\s+rppd\b(.*)$", re.IGNORECASE)
# kit devices of the network: C for cap_cmim, D for the damping rppd
KIT_ELEMENTS = (("C", "cap_cmim", CAP_CMIM), ("D", "rppd", RPPD))


def _keywords(text, line):
    pairs = dict((name.lower(), value) for name, value in
                 re.findall(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|\S+)", text))
    rest = re.sub(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|\S+)", "", text).strip()
    if rest:
        raise ModelError(f"garbled element line: {line!r}")
    try:
        return {name: parse_value(value) for name, value in pairs.items()}
    except ValueError:
        raise ModelError(f"{line!r}: w, l and m must be plain numbers") from None


VALUE_DECK = """pa_network element values

.include network.spice

* cap_cmim is read from its w and l, so a stand-in without the kit's
* libraries is enough here
.subckt cap_cmim plus minus w=1 l=1 m=1
.ends
.subckt rppd plus minus body w=1 l=1 m=1
.ends

xnet {ports} {cell}

* batch mode wants an analysis, and rshunt gives every node a DC path
.options rshunt=1k
.control
set num_threads=1
set numdgt=16
op
{lines}
.endc
.end
"""
PARAMETER = {"L": "inductance", "R": "resistance"}


def element_values(text, names, folder, cell="pa_network"):
    """Values of the named inductors and resistors of the cell, as ngspice
    reads them, parameters and expressions included."""
    lines = []
    for index, (name, kind) in enumerate(names):
        lines += [f"let value_{index} = @{kind.lower()}.xnet.{name.lower()}[{PARAMETER[kind]}]",
                  f"print value_{index}"]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "network.spice").write_text(text)
    deck = VALUE_DECK.format(ports=" ".join(PORTS), cell=cell, lines="\n".join(lines))
    found = ngspice.run(deck, folder, [f"value_{n}" for n in range(len(names))],
                        name="values.sp")
    return [found[f"value_{n}"] for n in range(len(names))]


def read_elements(text, folder, cell="pa_network"):
    """Inductors, resistors, cap_cmim units and rppd resistors of the
    network cell, with the inductor and resistor values from ngspice (run
    in folder). Any other line, or an element without a positive value,
    is an error."""
    ports, body = subcircuit(text, cell)
    if ports != PORTS:
        raise ModelError(f".subckt {cell} must have the ports {' '.join(PORTS)}, "
                         f"got {' '.join(ports)}")
    parsed = []
    for line in body:
        if line.lower().startswith(".param"):
            continue
        plain = ELEMENT.match(line)
        kit = next(((kind, device, match) for kind, device, pattern in KIT_ELEMENTS
                    if (match := pattern.match(line))), None)
        if plain:
            kind = plain.group(1)[0].upper()
            nodes = (plain.group(2).lower(), plain.group(3).lower())
            copies = _keywords(plain.group(5), line).get("m", 1.0)
            if not copies > 0:
                raise ModelError(f"{cell}: element {line.split()[0]} needs a positive m")
            value = copies
        elif kit:
            kind, device, match = kit
            nodes = (match.group(2).lower(), match.group(3).lower())
            keys = _keywords(match.group(4), line)
            if "w" not in keys or "l" not in keys:
                raise ModelError(f"{device} without w and l: {line!r}")
            # a cap_cmim counts its copies; the rppd stand-in is one device
            value = (keys["w"], keys["l"], keys.get("m", 1.0)) if kind == "C" else (keys["w"], keys["l"])
        else:
            raise ModelError(f"{cell}: not an inductor, resistor, cap_cmim or rppd line: "
                             f"{line!r}")
        if nodes[0] == nodes[1]:
            raise ModelError(f"{cell}: element {line.split()[0]} is shorted")
        parsed.append((line.split()[0], kind, nodes, value))
    if not parsed:
        raise ModelError(f".subckt {cell} holds no element")

    plain = [(name, kind) for name, kind, _, _ in parsed if kind in "LR"]
    values = iter(element_values(text, plain, folder, cell))
    elements = []
    for name, kind, nodes, value in parsed:
        if kind in "LR":
            value = next(values) / value
        sizes = value if kind in "CD" else (value,)
        if not all(v > 0 for v in sizes):
            raise ModelError(f"{cell}: element {name} needs positive values")
        elements.append(Element(name, kind, nodes, value))
    return elements


# Series paths between the ports and the nodes where three or more
# elements meet, each in order from its first end.
def _paths(elements):
    degree = Counter(node for element in elements for node in element.nodes)
    major = [node for node in PORTS if node in degree]
    major += sorted(node for node, count in degree.items() if count != 2 and node not in PORTS)
    paths, used = [], set()
    for start in major:
        for element in elements:
            if start not in element.nodes or element.name in used:
                continue
            members, node, last = [], start, element
            while True:
                used.add(last.name)
                members.append(last)
                node = last.nodes[1] if last.nodes[0] == node else last.nodes[0]
                if node in major:
                    break
                last = next(e for e in elements if node in e.nodes and e is not last)
                if last.name in used:
                    raise ModelError(f"a loop of series elements through {node}")
            paths.append((start, node, members))
    loose = [element.name for element in elements if element.name not in used]
    if loose:
        raise ModelError(f"elements in a loop that reaches no port: {', '.join(loose)}")
    return paths


def _kinds(members):
    return Counter(member.kind for member in members)


def _names(members):
    return ", ".join(member.name for member in members)


@dataclass(frozen=True)
class NetworkValues:
    """The fixed network: L1 and its series R, the drain shunt, and the
    output branch as a powtank.network.Network at f0."""
    l1:      float
    r1:      float
    shunt:   float
    network: network.Network

    @property
    def q(self):
        return self.network.q

    @property
    def frequency(self):
        return self.network.frequency


def _one(members, kind, part, most=1, least=1):
    found = [member for member in members if member.kind == kind]
    if not least <= len(found) <= most:
        raise ModelError(f"the {part} ({_names(members)}) needs "
                         + (f"exactly {least}" if least == most else f"at most {most}")
                         + f" {'inductor resistor capacitor'.split()['LRC'.index(kind)]}")
    return found[0] if found else None


def _rail_decoupling(paths):
    """The paths of capacitors and rppd damping resistors that hang from
    vdd_pa and end at vss, and the paths left. Their inner nodes may meet
    nothing else."""
    def passive(path):
        start, end, members = path
        return set(_kinds(members)) <= {"C", "D"} and not {start, end} & {"drain", "rf_out"}

    taken, nodes, grown = [], {"vdd_pa"}, True
    while grown:
        grown = False
        for path in paths:
            if path not in taken and passive(path) and {path[0], path[1]} & nodes:
                taken.append(path)
                nodes |= {path[0], path[1]} - {"vss"}
                grown = True
    rest = [path for path in paths if path not in taken]
    for start, end, members in rest:
        if (nodes - {"vdd_pa"}) & {start, end}:
            raise ModelError(f"the rail decoupling meets {_names(members)}")
        if _kinds(members)["D"]:
            raise ModelError(f"the rppd {_names(members)} sits outside the rail decoupling")
    ends = Counter(node for path in taken for node in path[:2])
    for node in nodes | {"vss"}:
        if taken and ends[node] < (1 if node in ("vdd_pa", "vss") else 2):
            raise ModelError(f"the rail decoupling "
                             f"{_names([m for path in taken for m in path[2]])} "
                             f"leads nowhere at {node}")
    return taken, rest


def _parts(elements):
    """The network's parts, each a list of elements: feed, drain shunt
    (which may be empty), series (L2, C2), match (empty where C2 reaches
    rf_out) and trap, and whether the trap sits at rf_out. The rail
    decoupling holds vdd_pa, which the model takes as an ideal rail, so
    it is set aside."""
    parts = {"shunt": []}
    trap_end, match_end = None, None

    # the match, empty where C2 itself reaches rf_out; one only
    def take_match(members, end):
        if "match" in parts:
            raise ModelError(f"two matches reach rf_out: {_names(parts['match']) or 'C2 itself'} "
                             f"and {_names(members) or 'C2 itself'}")
        parts["match"] = members
        return end

    _, paths = _rail_decoupling(_paths(elements))
    for start, end, members in paths:
        ends = {start, end}
        kinds = _kinds(members)
        if ends == {"vdd_pa", "drain"} and not kinds["C"]:
            parts["feed"] = members
        elif ends == {"drain", "vss"} and set(kinds) == {"C"}:
            parts["shunt"] += members
        elif "drain" in ends and not ends & {"vss", "vdd_pa"}:
            if "series" in parts:
                raise ModelError(f"two series branches leave the drain: "
                                 f"{_names(parts['series'])} and {_names(members)}")
            if end == "drain":
                members = members[::-1]
            split = next((n for n, m in enumerate(members) if m.kind == "C"), None)
            if split is None:
                raise ModelError(f"the series branch {_names(members)} has no capacitor")
            parts["series"] = members[:split + 1]
            far = end if end != "drain" else start
            if members[split + 1:] or far == "rf_out":
                match_end = take_match(members[split + 1:], far)
        elif "vss" in ends and not ends & {"drain", "vdd_pa"} and kinds["L"]:
            parts["trap"], trap_end = members, (ends - {"vss"}).pop()
        elif "rf_out" in ends and not ends & {"vss", "drain", "vdd_pa"}:
            match_end = take_match(members, "rf_out")
        else:
            raise ModelError(f"the elements {_names(members)} between {start} and {end} fit "
                             f"no part of the class-E network")

    missing = [part for part in ("feed", "series", "match", "trap") if part not in parts]
    if missing:
        raise ModelError(f"the network lacks its {', '.join(missing)}")
    if match_end != "rf_out":
        raise ModelError(f"the match {_names(parts['match'])} does not reach rf_out")
    if trap_end != "rf_out" and trap_end not in {m for e in parts["series"] for m in e.nodes}:
        raise ModelError(f"the trap {_names(parts['trap'])} meets neither the series branch "
                         f"nor rf_out")
    return parts, trap_end == "rf_out"


def network_values(elements, capacitance, frequency=F0):
    """The network's parts from its elements. capacitance(w, l) gives one
    cap_cmim unit at the corner. Every inductor must carry one series R
    of w0 L / Q with the same Q, or none of them, because
    powtank.network holds one Q."""
    parts, trap_at_port = _parts(elements)

    def farads(member):
        w, l, copies = member.value
        value = capacitance(w, l) * copies
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"cap_cmim {member.name} has no positive capacitance ({value})")
        return value

    omega = 2 * math.pi * frequency
    shape = {"feed": (0, 0), "series": (1, 1), "match": (0, 0), "trap": (1, 1)}
    inductors, quality = {}, []
    for part, (least, most) in shape.items():
        members = parts[part]
        if part == "match" and not members:
            inductors[part] = None
            continue
        inductors[part] = _one(members, "L", part)
        resistor = _one(members, "R", part, least=0)
        _one(members, "C", part, most=most, least=least)
        quality.append(None if resistor is None else omega * inductors[part].value / resistor.value)
    if any(q is None for q in quality) and not all(q is None for q in quality):
        raise ModelError("some inductors carry a series R and some none, but the network "
                         "holds one Q")
    q = None
    if quality[0] is not None:
        q = quality[0]
        if max(abs(value / q - 1) for value in quality) > Q_TOLERANCE:
            raise ModelError(f"the inductors' Q differ ({', '.join(f'{v:.4g}' for v in quality)}), "
                             f"but the network holds one Q")

    l1 = inductors["feed"].value
    tail = network.Network(frequency, math.nan, q, inductors["series"].value,
                           farads(_one(parts["series"], "C", "series")),
                           inductors["match"].value if inductors["match"] else 0.0,
                           inductors["trap"].value, farads(_one(parts["trap"], "C", "trap")),
                           trap_at_port)
    r_load = replace(tail, q=None).solve(frequency)["match_input"].real
    shunt = sum(farads(member) for member in parts["shunt"])
    return NetworkValues(l1, network.series_loss(frequency, l1, q), shunt,
                         replace(tail, r_load=r_load))


def cap_cmim_units(elements):
    """Distinct (w, l) of the network's cap_cmim lines."""
    return sorted({member.value[:2] for member in elements if member.kind == "C"})


# ------------------------------------------------------------------
#  Fixed stage: equations (1) to (9) and (15)
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Prediction:
    state:   classe.SteadyState
    values:  NetworkValues
    packet:  tuple = ()
    mid:     float = math.nan     # mid node at the highest drain peak
    steady_mid: float = math.nan  # and at the steady one
    passes:  int = 0
    note:    str = ""

    @property
    def losses(self):
        tail = self.values.network.losses(self.state.v1)
        return {"switch": self.state.p_switch, "L1": self.state.p_feed, "L2": tail["l2"],
                "match": tail["match"], "trap": tail["trap"], "port": tail["port"]}

    @property
    def pout(self):
        return self.values.network.losses(self.state.v1)["port"]

    @property
    def pout_dbm(self):
        return 10 * math.log10(self.pout / 1e-3)

    @property
    def efficiency(self):
        return self.pout / self.state.p_dc

    @property
    def h2_dbc(self):
        return self.values.network.port_h2(self.state.v1, self.state.v2)

    @property
    def drain_peak(self):
        return max(self.state.peak, *self.packet) if self.packet else self.state.peak

    @property
    def vds_hv(self):
        return self.drain_peak - self.mid

    @property
    def vds_lv(self):
        return self.mid

    @property
    def vds_hv_steady(self):
        return self.state.peak - self.steady_mid


def state_equations(values, drain, rs, vdd, frequency=F0):
    """The circuit of (1) to (7): L1 with its series loss R1 in (3), the
    drain model in (4) and (5), and Rs of the on state."""
    return classe.Circuit(vdd, frequency, values.l1, classe.with_shunt(drain, values.shunt), rs,
                          values.r1)


def output_condition(values, frequency=F0):
    """The branch impedance R + jX at f0 that (15) and (16) hold the drain
    fundamental to, with the losses of L2, the match and the trap."""
    return values.network.impedance(frequency)


def periodic_solution(circuit, impedance):
    """Conditions (8), (9) and (15): the periodic state whose drain
    fundamental drives the branch impedance."""
    try:
        return classe.loaded_state(circuit, impedance)
    except np.linalg.LinAlgError as error:
        raise classe.ConvergenceError(f"the periodic state did not converge: {error}") from None


def fixed_stage(values, drain, rs, vdd, frequency=F0):
    """The fixed stage with a given drain model (a capacitance, ChargeLaw or
    Cascode without the network's shunt) and Rs."""
    circuit = state_equations(values, drain, rs, vdd, frequency)
    state = periodic_solution(circuit, output_condition(values, frequency))
    return Prediction(state, values, tuple(classe.packet_peaks(state)))


def _next_resistance(value, asked):
    return value + 0.5 * (asked - value)


def corner_stage(data, values, vdd, frequency=F0):
    """The fixed stage on switch data of one corner.

    The drain follows the cascode's two-region law taken over the drain's
    own swing, and Rs of each device is its loss-equivalent R at the
    solution's own on-state current, so both are iterated with the
    solution until they settle. A pass count reached before they settle
    is an error."""
    peak = PEAK_START * vdd
    cascode = data.has_cascode
    lv, hv = data.split() if cascode else (math.nan, math.nan)
    note = ""
    for passes in range(1, PASSES + 1):
        law = data.law(peak)
        tables = cascode and bool(law.knees)
        if tables:
            drain = data.cascode_model(peak, 0.0, lv / (lv + hv))
            rs = lv + hv
        else:
            drain, rs = law, data.rs
            note = ("the switch data hold no on-state sweep or sg13_hv channel table"
                    if not cascode else f"the charge table has no knee up to {peak:.3f} V")
            note += f", so the drain follows the law {law} with Rs at 20 mV, not the cascode model"
        prediction = fixed_stage(values, drain, rs, vdd, frequency)
        state = prediction.state

        settled = abs(state.peak - peak) < PEAK_TOLERANCE
        peak = state.peak
        if tables:
            new_lv, new_hv = data.on_resistances(classe.on_current(state))
            settled = settled and max(abs(new_lv / lv - 1), abs(new_hv / hv - 1)) < RS_TOLERANCE
            lv, hv = _next_resistance(lv, new_lv), _next_resistance(hv, new_hv)
        if settled:
            mids = (data.mid_peak(prediction.drain_peak), data.mid_peak(state.peak)) if (
                data.edge_drain) else (math.nan, math.nan)
            return replace(prediction, mid=mids[0], steady_mid=mids[1], passes=passes, note=note)
    raise classe.ConvergenceError(f"the drain peak or Rs still moved after {PASSES} passes "
                                  f"(peak {peak:.3f} V, Rs {lv + hv:.3f} ohm)")


# ------------------------------------------------------------------
#  Switch data of the drawn core
# ------------------------------------------------------------------

MOS = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_[lh]v_nmos)\s+(.*)$",
                 re.IGNORECASE)
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def hv_channel(text, drain="drain", mid="mid"):
    """The sg13_hv devices of pa_core between drain and mid, alone, as the
    subcircuit hv_channel with ports drain, gate, source and bulk. A
    device drawn from mid to drain is turned round with its junctions."""
    body = flat_body(text, "pa_core")
    lines, gate, bulk = [], None, None
    for line in body:
        match = MOS.match(line)
        if not match or match.group(6).lower() != "sg13_hv_nmos":
            continue
        first, g, second, b = (n.lower() for n in match.group(2, 3, 4, 5))
        if {first, second} != {drain, mid}:
            continue
        if (gate or g) != g or (bulk or b) != b:
            raise ModelError("the sg13_hv devices of pa_core do not share one gate and bulk")
        gate, bulk = g, b
        rest = match.group(7)
        if first == mid:
            rest = re.sub(r"\b(ad|as|pd|ps)=", lambda m: SWAPPED[m.group(1).lower()] + "=", rest)
        lines.append(f"{match.group(1)} d g s b sg13_hv_nmos {rest}")
    if not lines:
        raise ModelError(f"pa_core has no sg13_hv_nmos between {drain} and {mid}")
    return ".subckt hv_channel d g s b\n" + "\n".join(lines) + "\n.ends hv_channel\n", len(lines)


def core_widths(text):
    """Total sg13_lv and sg13_hv nMOS width of the switch in pa_core."""
    body = flat_body(text, "pa_core")
    widths = {"sg13_lv_nmos": 0.0, "sg13_hv_nmos": 0.0}
    for line in body:
        match = MOS.match(line)
        if match and "mid" in (match.group(2).lower(), match.group(4).lower()):
            found = re.search(r"\bw=(\S+)", match.group(7), re.IGNORECASE)
            if not found:
                raise ModelError(f"a switch device has no width: {line!r}")
            widths[match.group(6).lower()] += parse_value(found.group(1))
    return widths["sg13_lv_nmos"], widths["sg13_hv_nmos"]


HEADER = """
.include {header}
.include {netlist}

vdrv   vdd_drv  0  {vdd}
v25    vdd25    0  {vdd25}
"""

ON_DECK = """pa_core on state, sg13_hv channel and network capacitors at one corner

* ------------------------------------------------------------------
*  core_on.sp   on-state sweep, sg13_hv channel, cap_cmim values
* ------------------------------------------------------------------
{common}
.include hv_channel.spice

* on state, input held high, drain held low
vin    in_on    0  {vdd}
vdon   don      0  {rs_drain}
xon    in_on  don  vdd_drv  vdd25  0  pa_core

* sg13_hv devices alone, gate set to the divider level below
vgch   gch      0  2.0
vsch   sch      0  0
vdch   dch      sch  {channel_vds}
xhv    dch  gch  sch  0  hv_channel

* network capacitor units, each on its own AC source
{capacitors}

.control
set num_threads=1
op
let rs_ohm = {rs_drain} / (-i(vdon))
let cas_v = v(xon.cas)
echo "rs_ohm = $&rs_ohm"
echo "cas_v = $&cas_v"
alter vgch dc = $&cas_v
dc vdon {on_step} {on_top} {on_step}
let on_i = -i(vdon)
wrdata on.txt on_i v(xon.mid)
dc vsch 0 {channel_top} {channel_step}
let channel_g = -i(vdch) / {channel_vds}
wrdata channel.txt channel_g
ac lin 1 {frequency} {frequency}
{measures}
.endc
.end
"""

RAMP_DECK = """pa_core drain charge on a slow ramp at one corner

* ------------------------------------------------------------------
*  core_ramp.sp   off-state drain charge, input held low
* ------------------------------------------------------------------
{common}
vin    in_off   0  0
vdoff  doff     0  pwl(0 0 {tramp} {vtop} {tstop} 0)
xoff   in_off  doff  vdd_drv  vdd25  0  pa_core

.control
set num_threads=1
save v(doff) i(vdoff)
tran {step} {tstop} 0 {step}
wrdata ramp.txt v(doff) i(vdoff)
meas tran top_v max v(doff)
echo "top_v = $&top_v"
.endc
.end
"""

EDGE_DECK = """pa_core mid node on a fast drain edge at one corner

* ------------------------------------------------------------------
*  core_edge.sp   mid node against drain, input held low
* ------------------------------------------------------------------
{common}
vin    in_off   0  0
vdedge dedge    0  pwl(0 0 {hold} 0 {rise} {vtop} {tstop} {vtop})
xedge  in_off  dedge  vdd_drv  vdd25  0  pa_core

.control
set num_threads=1
save v(dedge) v(xedge.mid)
tran {step} {tstop} 0 {step}
wrdata edge.txt v(dedge) v(xedge.mid)
meas tran edge_v max v(dedge)
echo "edge_v = $&edge_v"
.endc
.end
"""


def _table(path, columns, what):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {what} could not be read: {error}") from None
    if data.shape[0] < 2 or data.shape[1] < columns:
        raise ModelError(f"{path}: {what} needs {columns} columns, got {data.shape[1]}")
    return data


CAP_DECK = """cap_cmim units at one corner

* ------------------------------------------------------------------
*  cap_cmim.sp   capacitance of each unit at f0
* ------------------------------------------------------------------

{libraries}

{capacitors}

.control
set num_threads=1
ac lin 1 {frequency} {frequency}
{measures}
.endc
.end
"""


def _capacitor_lines(units, frequency):
    """One AC source and cap_cmim per (w, l) unit, and the measure that
    prints its capacitance as cap_N."""
    capacitors = "\n".join(f"vc{n}  c{n}  0  dc 0 ac 1\nxc{n}  c{n}  0  cap_cmim  w={w:.6g} "
                           f"l={l:.6g}" for n, (w, l) in enumerate(units))
    measures = "\n".join(f"let cap_{n} = imag(-i(vc{n})) / (2*pi*{frequency:g})\n"
                         f"echo \"cap_{n} = $&cap_{n}\"" for n in range(len(units)))
    return capacitors, measures, [f"cap_{n}" for n in range(len(units))]


def _capacitances(units, figures, where):
    found = {}
    for n, unit in enumerate(units):
        value = figures[f"cap_{n}"]
        if not value > 0:
            raise ModelError(f"{where}: cap_cmim {unit} gave {value} F")
        found[unit] = value
    return found


def cap_cmim_values(units, libraries, folder, frequency=F0):
    """Capacitance of each (w, l) cap_cmim unit from an AC point, with the
    model lines of one corner."""
    units = list(units)
    capacitors, measures, names = _capacitor_lines(units, frequency)
    deck = CAP_DECK.format(libraries=libraries, capacitors=capacitors, frequency=frequency,
                           measures=measures)
    figures = ngspice.run(deck, folder, names, name="cap_cmim.sp")
    return _capacitances(units, figures, folder)


def core_data(header, netlist, folder, vdd, vdd25, units=(), frequency=F0):
    """Switch data of pa_core at one corner, from its operating points,
    sweeps and ramps with the input held high or low, and the
    capacitance of each (w, l) in units, one cap_cmim unit each."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(netlist).read_text()
    channel, _ = hv_channel(text)
    (folder / "hv_channel.spice").write_text(channel)
    width_lv, width_hv = core_widths(text)

    common = HEADER.format(header=header, netlist=netlist, vdd="{vdd}", vdd25="{vdd25}")
    units = list(units)
    capacitors, measures, cap_names = _capacitor_lines(units, frequency)
    on = ON_DECK.format(common=common, vdd="{vdd}", rs_drain=switch.RS_DRAIN,
                        channel_vds=switch.CHANNEL_VDS, capacitors=capacitors,
                        on_step=switch.ON_STEP, on_top=switch.ON_TOP,
                        channel_top=vdd25 - 1.0, channel_step=switch.CHANNEL_STEP,
                        frequency=frequency, measures=measures)
    names = ["rs_ohm", "cas_v"] + cap_names
    figures = ngspice.run(on, folder, names, name="core_on.sp")

    vtop = switch.RAMP_TOP * vdd
    ramp = RAMP_DECK.format(common=common, tramp=switch.RAMP_TIME, vtop=vtop,
                            tstop=2 * switch.RAMP_TIME, step=switch.RAMP_STEP)
    top = ngspice.run(ramp, folder, ["top_v"], name="core_ramp.sp")["top_v"]

    vedge = switch.EDGE_TOP * vdd
    rise = switch.EDGE_HOLD + switch.EDGE_TOP / (switch.EDGE_RATE * frequency)
    edge = EDGE_DECK.format(common=common, hold=switch.EDGE_HOLD, rise=rise, vtop=vedge,
                            tstop=rise + switch.EDGE_HOLD, step=switch.EDGE_STEP)
    edge_top = ngspice.run(edge, folder, ["edge_v"], name="core_edge.sp")["edge_v"]

    if not figures["rs_ohm"] > 0:
        raise ModelError(f"{folder}: on-state Rs is not positive ({figures['rs_ohm']})")
    if abs(top - vtop) > 1e-3 * vtop or abs(edge_top - vedge) > 1e-3 * vedge:
        raise ModelError(f"{folder}: the drain ramps peaked at {top} and {edge_top} V, not "
                         f"{vtop} and {vedge} V")

    ramp_table = _table(folder / "ramp.txt", 4, "the drain ramp")
    voltages, charges = switch.charge_from_ramp(ramp_table[:, 0], ramp_table[:, 1],
                                                -ramp_table[:, 3])
    on_table = _table(folder / "on.txt", 4, "the on-state sweep")
    channel_table = _table(folder / "channel.txt", 2, "the sg13_hv channel sweep")
    edge_table = _table(folder / "edge.txt", 4, "the fast drain edge")
    edge_drain, edge_mid = switch.rising_edge(edge_table[:, 0], edge_table[:, 1],
                                              edge_table[:, 3])

    capacitances = _capacitances(units, figures, folder)

    data = switch.SwitchData(width_lv=width_lv, width_hv=width_hv, rs=figures["rs_ohm"],
                             voltages=tuple(voltages), charges=tuple(charges),
                             cascode=figures["cas_v"], on_drain=tuple(on_table[:, 0]),
                             on_current=tuple(on_table[:, 1]), on_mid=tuple(on_table[:, 3]),
                             channel_source=tuple(channel_table[:, 0]),
                             channel_conductance=tuple(channel_table[:, 1]),
                             edge_drain=tuple(edge_drain), edge_mid=tuple(edge_mid))
    return data, capacitances


# ------------------------------------------------------------------
#  Whole-IP transient, the pa bench's deck
# ------------------------------------------------------------------

TRANSISTOR_FIGURES = ("pout_dbm", "de_pct", "h2_dbc", "gate_duty_pct", "gate_rise_ps",
                      "gate_fall_ps")
TRANSISTOR_MEASURES = ("vds_hv_v", "vds_lv_v")


def transistor_deck(header, netlist, vdd, vdd25, root=ROOT):
    """The pa bench's deck with the corner's models and cells in place of
    its include of the IP, and the project's root in place of $ROOT, as
    signoff writes it. The IP's own level is copied in without its
    include of pa_core, which the cells bring, and the corner's supplies
    are set last so that they win over the deck's defaults."""
    bench = (root / "benches" / "pa.sp").read_text()
    level = (root / "spice" / "powtank_pa.spice").read_text()
    include = ".include ../spice/powtank_pa.spice"
    if include not in bench:
        raise ModelError(f"benches/pa.sp no longer holds the line {include!r}")
    own = "\n".join(line for line in level.splitlines()
                    if not line.strip().lower().startswith(".include"))
    deck = bench.replace(include, f".include {header}\n.include {netlist}\n{own}")
    deck = deck.replace("$ROOT", str(root))
    end = deck.rstrip().rfind("\n.end")
    if end < 0 or deck.rstrip()[end:].strip() != ".end":
        raise ModelError("benches/pa.sp does not end with .end")
    return deck[:end] + f"\n.param vdd={vdd:g} vdd25={vdd25:g}\n.end\n"


def transistors(header, netlist, folder, vdd, vdd25):
    """Figures of the whole-IP transient. The stress maxima are meas lines
    of the deck, the rest its echoed figures."""
    deck = transistor_deck(header, netlist, vdd, vdd25)
    return ngspice.run(deck, folder, list(TRANSISTOR_FIGURES + TRANSISTOR_MEASURES),
                       name="pa.sp")


# ------------------------------------------------------------------
#  Bench command
# ------------------------------------------------------------------

def _environment(name, convert=str):
    value = os.environ.get(name)
    if not value:
        return None
    try:
        return convert(value)
    except ValueError:
        raise ModelError(f"{name}={value!r} is not valid") from None


def parser():
    parse = argparse.ArgumentParser(
        prog="python3 -m powtank.model",
        description="Solve the class-E model of the drawn stage at one corner from ngspice runs "
                    "of pa_core, and compare its output power with the whole-IP transient.")
    parse.add_argument("--header", type=Path, default=_environment("SIGNOFF_HEADER", Path),
                       help="models, temperature and corner parameters (SIGNOFF_HEADER)")
    parse.add_argument("--netlist", type=Path, default=_environment("SIGNOFF_NETLIST", Path),
                       help="cells: pa_core extracted, pa_buffer, pa_predriver and pa_network "
                            "(SIGNOFF_NETLIST)")
    parse.add_argument("--folder", type=Path, default=_environment("SIGNOFF_DIR", Path),
                       help="folder of the runs (SIGNOFF_DIR)")
    parse.add_argument("--vdd", type=float, default=_environment("SIGNOFF_VDD", float),
                       help="drain and drive rails, V (SIGNOFF_VDD)")
    parse.add_argument("--vdd25", type=float, default=_environment("SIGNOFF_VDD25", float),
                       help="cascode divider rail, V (SIGNOFF_VDD25)")
    parse.add_argument("--frequency", type=float, default=F0, help="carrier, Hz")
    parse.add_argument("--model-only", action="store_true",
                       help="leave out the whole-IP transient, so pout_error_db is not printed")
    return parse


def _row(name, value, unit=""):
    return f"  {name:<30} {value:>12} {unit}".rstrip()


def report(prediction, data, corner):
    state = prediction.state
    values = prediction.values
    tail = values.network
    drain = state.circuit.c
    lines = [f"model at {corner}: VDD {state.circuit.vdd:g} V, f0 {state.circuit.frequency / 1e9:g} "
             f"GHz, switch data from ngspice runs of the extracted pa_core"]
    rows = [
        ("switch W lv / W hv", f"{data.width_lv * 1e6:.0f} / {data.width_hv * 1e6:.0f}", "um"),
        ("cascode gate", f"{data.cascode:.3f}", "V"),
        ("Rs at 20 mV", f"{data.rs:.3f}", "ohm"),
        ("Rs at the drain current", f"{state.circuit.rs:.3f}", "ohm"),
        ("drain model", str(drain), ""),
        ("L1", f"{values.l1 * 1e9:.3f}", f"nH, series {values.r1:.3f} ohm"),
        ("drain shunt", f"{values.shunt * 1e15:.1f}", "fF"),
        ("C2 / Ct", f"{tail.c2 * 1e15:.1f} / {tail.ct * 1e15:.1f}", "fF"),
        ("inductor Q", "none" if values.q is None else f"{values.q:.4g}", ""),
        ("branch R + jX", f"{state.r_branch:.2f} {state.x_branch:+.2f}j", "ohm"),
        ("DC power", f"{state.p_dc * 1e3:.2f}", "mW"),
        ("port power", f"{prediction.pout * 1e3:.2f}", "mW"),
        ("drain at turn-on", f"{state.v_turn_on:.3f}", "V"),
        ("drain peak steady / packet", f"{state.peak:.3f} / {prediction.drain_peak:.3f}", "V"),
        ("mid node at the peak", f"{prediction.mid:.3f}", "V"),
        ("power balance", f"{state.balance_error:.1e}", "of DC power"),
        ("passes", f"{prediction.passes}", ""),
    ]
    lines += [_row(*row) for row in rows]
    lines.append("  loss split, mW: " + ", ".join(
        f"{name} {value * 1e3:.2f}" for name, value in prediction.losses.items()))
    if prediction.note:
        lines.append("  note: " + prediction.note)
    return "\n".join(lines)


def main(argv=None):
    parse = parser()
    args = parse.parse_args(argv)
    for name in ("header", "netlist", "folder", "vdd", "vdd25"):
        if getattr(args, name) is None:
            parse.error(f"--{name} is not given and its SIGNOFF_ variable is not set")
    for path in (args.header, args.netlist):
        if not path.is_file():
            parse.error(f"{path} not found")
    corner = os.environ.get("SIGNOFF_CORNER", "by hand")
    started = time.monotonic()

    try:
        elements = read_elements(args.netlist.read_text(), args.folder / "network")
        data, capacitances = core_data(args.header.resolve(), args.netlist.resolve(),
                                       args.folder / "core", args.vdd, args.vdd25,
                                       cap_cmim_units(elements), args.frequency)
        values = network_values(elements, lambda w, l: capacitances[(w, l)], args.frequency)
        prediction = corner_stage(data, values, args.vdd, args.frequency)
    except (ModelError, classe.ClassEError, switch.SwitchError, ngspice.NgspiceError,
            network.NetworkError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(report(prediction, data, corner))
    print(f"  model time {time.monotonic() - started:.0f} s")
    print(f"pout_dbm = {prediction.pout_dbm:.4f}")
    print(f"de_pct = {100 * prediction.efficiency:.3f}")
    print(f"h2_dbc = {prediction.h2_dbc:.2f}")
    print(f"vd_peak_v = {prediction.drain_peak:.4f}")
    print(f"vds_hv_v = {prediction.vds_hv:.4f}")
    print(f"vds_lv_v = {prediction.vds_lv:.4f}")
    print(f"vds_hv_steady_v = {prediction.vds_hv_steady:.4f}")
    sys.stdout.flush()
    if args.model_only:
        return 0

    try:
        measured = transistors(args.header.resolve(), args.netlist.resolve(),
                               args.folder / "pa", args.vdd, args.vdd25)
    except (ModelError, ngspice.NgspiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in TRANSISTOR_FIGURES + TRANSISTOR_MEASURES:
        print(f"transistor_{name} = {measured[name]:.4f}")
    print(f"pout_error_db = {abs(prediction.pout_dbm - measured['pout_dbm']):.4f}")
    print(f"  bench time {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
