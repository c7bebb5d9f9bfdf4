"""Open-loop large-signal S-parameters and the corrected loop gain of an oscillator.

After "Using large signal S-parameters to design low power class-B and class-C CMOS
cross-coupled voltage controlled oscillators" (Szczepkowski and Farrell), sections 2 to 4.
The loop is opened with Alechno's virtual-ground transformation ("Analysis Method
Characterizes Microwave Oscillators"), and the gain is the corrected open-loop gain of
Randall and Hock ("General oscillator characterization using linear open-loop
S-parameters"), equation (5) of the paper.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from komtra import ngspice
from komtra.netlist import NetlistError, parse_netlist
from komtra.waveform import fundamental

Z0 = 50.0


class OpenLoopError(RuntimeError):
    pass


class NoCompression(OpenLoopError):
    """|G| never fell through 1; LEVELS holds what was measured."""

    def __init__(self, message, levels):
        super().__init__(message)
        self.levels = levels


@dataclass(frozen=True)
class Port:
    node: str
    reference: str = "0"


# Netlist reading

def subcircuit(text, name):
    """Logical lines of .subckt NAME, from its .subckt card to its .ends."""
    try:
        return parse_netlist(text).subcircuit(name).lines
    except NetlistError as error:
        raise OpenLoopError(str(error)) from error


# Broken loop of the cross-coupled core

def broken_loop(cells, cell="vco_core", name="vco_core_open", port="loop_in"):
    """A copy of CELL with the loop cut at tank_p's side of the DC block to gn, as .subckt NAME.

    CELLS is the parsed netlist. The pair and the DC blocks are found by their nets, because
    an extracted netlist renames and splits devices. The copy gains one last port, PORT,
    which is the loop's input.
    """
    block = cells.subcircuit(cell)
    ports = [item.lower() for item in block.ports]
    for node in ("tank_p", "tank_n"):
        if node not in ports:
            raise OpenLoopError(f".subckt {cell} has no port {node}")

    def nodes(item):
        return [node.lower() for node in item.nodes] if item.kind in "xc" else []

    blocks = {}
    for tank, gate in (("tank_n", "gp"), ("tank_p", "gn")):
        joined = [item for item in block.instances
                  if len(nodes(item)) == 2 and sorted(nodes(item)) == sorted([tank, gate])]
        if not any(item.kind == "x" for item in joined):
            raise OpenLoopError(f"{cell}: no DC block joins {tank} and {gate}")
        blocks[tank] = joined

    for drain, gate in (("tank_p", "gp"), ("tank_n", "gn")):
        pair = [item for item in block.instances if item.kind == "x" and len(nodes(item)) == 4
                and nodes(item)[1] == gate and drain in (nodes(item)[0], nodes(item)[2])]
        if not pair:
            raise OpenLoopError(f"{cell}: no pair device with gate {gate} on {drain}")

    # As in section 2B of Szczepkowski and Farrell, one drain (tank_n) becomes the
    # virtual ground and both ports are referred to it. XMP's gate then sits at AC ground
    # through XCBP and XMP works common-gate, while XMN, with its drain on the ground,
    # follows its gate into the joined source node. The pair becomes one cascade
    # XCBN -> XMN -> sources -> XMP -> tank_p, and we cut it where it closes, between
    # XMP's drain and XCBN, so the whole tank stays on port 2. Wiring capacitance
    # between tank_p and gn is part of the same path and is cut with it.
    lines = list(block.lines)
    for item in blocks["tank_p"]:
        fields = item.line.split()
        for position in (1, 2):
            if fields[position].lower() == "tank_p":
                fields[position] = port
                break
        lines[item.position] = " ".join(fields)
    header = lines[0].split()
    count = len(block.ports)
    lines[0] = " ".join([".subckt", name] + header[2:2 + count] + [port] + header[2 + count:])
    lines[-1] = f".ends {name}"
    return "\n".join(lines) + "\n"


# Corrected gain

def corrected_gain(s11, s12, s21, s22):
    """Randall-Hock corrected open-loop gain, equation (5) of Szczepkowski and Farrell."""
    return (s21 - s12) / (1 - s11 * s22 + s21 * s12 - 2 * s12)


@dataclass
class Sweep:
    frequency: np.ndarray       # Hz, (n,)
    s: np.ndarray               # (n, 2, 2), s[:, i, j] = S(i+1)(j+1)
    drive_voltage: np.ndarray   # (n, 2), |V1| with port 1 driven, |V2| with port 2 driven
    incident: float             # incident wave amplitude, V
    settling: float             # largest change of a fundamental between half windows

    @property
    def gain(self):
        return corrected_gain(self.s[:, 0, 0], self.s[:, 0, 1], self.s[:, 1, 0], self.s[:, 1, 1])


# Transient measurement

def port_expression(port):
    if port.reference.lower() in ("0", "gnd"):
        return f"v({port.node})"
    return f"v({port.node})-v({port.reference})"


def check_circuit(netlist, port1, port2):
    """Refuse a netlist that holds an analysis, or ports that are not its top-level nodes."""
    try:
        circuit = parse_netlist(netlist)
    except NetlistError as error:
        raise OpenLoopError(str(error)) from error
    for card in circuit.cards + [card for block in circuit.blocks for card in block.cards]:
        word = card.split()[0].lower()
        if word in (".end", ".control", ".tran", ".ac", ".dc", ".op", ".noise"):
            raise OpenLoopError(f"the netlist must hold the circuit alone, not '{word}'")
    nodes = circuit.nodes()
    for port in (port1, port2):
        for node in (port.node, port.reference):
            if node.lower() not in ("0", "gnd") and node.lower() not in nodes:
                raise OpenLoopError(f"port node {node} is not a top-level node of the netlist")
    if port1.node.lower() == port2.node.lower():
        raise OpenLoopError("both ports name the same node")


def build_deck(netlist, port1, port2, runs, includes=(), options="", points=100,
               settle_periods=30, measure_periods=10):
    """ngspice deck that runs one transient per (frequency, drive port, amplitude) in RUNS."""
    deck = ["* open-loop S-parameter runs"]
    deck += [f".include {Path(item).resolve()}" for item in includes]
    deck += [netlist.rstrip(), ""]

    # ports, each a sine behind Z0 against its own reference
    for index, port in ((1, port1), (2, port2)):
        deck.append(f"Vport{index} oport_e{index} {port.reference} SIN(0 0 1e9 0 0 0)")
        deck.append(f"Rport{index} oport_e{index} {port.node} {Z0:g}")
    deck.append(f".options method=trap {options}".rstrip())

    saves = {port1.node, port1.reference, port2.node, port2.reference, "oport_e1", "oport_e2"}
    saves = [f"v({node})" for node in sorted(saves) if node.lower() not in ("0", "gnd")]
    deck += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(saves)]
    for number, (frequency, driven, amplitude) in enumerate(runs):
        period = 1.0 / frequency
        step = period / points
        amplitudes = [2 * amplitude if driven == index else 0.0 for index in (1, 2)]
        for index in (1, 2):
            deck.append(f"alter @vport{index}[sin] = [ 0 {amplitudes[index - 1]:.9g} {frequency:.12g} 0 0 0 ]")
        start = settle_periods * period
        stop = (settle_periods + measure_periods) * period
        deck.append(f"tran {step:.9g} {stop:.12g} {start - 2 * step:.12g} {step:.9g}")
        deck.append("linearize " + " ".join(saves))
        deck.append(f"let port1 = {port_expression(port1)}")
        deck.append(f"let port2 = {port_expression(port2)}")
        deck.append(f"let source1 = {port_expression(Port('oport_e1', port1.reference))}")
        deck.append(f"let source2 = {port_expression(Port('oport_e2', port2.reference))}")
        deck.append(f"wrdata run{number:03d}.txt port1 port2 source1 source2")
        deck.append("destroy all")
    deck += ["quit", ".endc", ".end", ""]
    return "\n".join(deck)


def phasors(columns, names, frequency, stop, cycles):
    """Fundamental of each column NAMES over the CYCLES whole periods that end at STOP."""
    start = stop - cycles / frequency
    return np.array([fundamental(columns["time"], columns[name], frequency, start, stop) for name in names])


def measure(netlist, port1, port2, frequencies, incident, folder, name="openloop",
            includes=(), options="", points=100, settle_periods=30, measure_periods=10,
            settle_tolerance=0.02):
    """Two transients a frequency, one driving each port; returns a Sweep.

    INCIDENT is the incident wave amplitude at each driven port (half the source's open
    circuit amplitude).
    """
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if frequencies.size == 0 or np.any(frequencies <= 0):
        raise OpenLoopError("frequencies must be positive")
    if incident <= 0:
        raise OpenLoopError("incident amplitude must be positive")
    if measure_periods < 2 or measure_periods % 2:
        raise OpenLoopError("measure_periods must be even")
    check_circuit(netlist, port1, port2)

    runs = [(frequency, driven, incident) for frequency in frequencies for driven in (1, 2)]
    deck = build_deck(netlist, port1, port2, runs, includes, options, points,
                      settle_periods, measure_periods)
    files = [f"run{number:03d}.txt" for number in range(len(runs))]
    try:
        ngspice.run(deck, folder, name, expect=files)
    except ngspice.SimulationError as error:
        raise OpenLoopError(str(error)) from error

    s = np.zeros((len(frequencies), 2, 2), dtype=complex)
    drive = np.zeros((len(frequencies), 2))
    settling = 0.0
    names = ["port1", "port2", "source1", "source2"]
    for number, (frequency, driven, _) in enumerate(runs):
        columns = ngspice.read_wrdata(Path(folder) / files[number], names)
        time = columns["time"]
        half = measure_periods // 2
        cut = int(round(half * points))
        whole = phasors(columns, names, frequency, time[-1], measure_periods)
        early = phasors(columns, names, frequency, time[-cut - 1], half)
        late = phasors(columns, names, frequency, time[-1], half)
        scale = np.abs(late[:2]).max()
        settling = max(settling, float(np.abs(late[:2] - early[:2]).max() / scale))

        # waves with port k's source E_k behind Z0: a_k = E_k / 2, b_k = V_k - a_k
        incident_wave = whole[1 + driven] / 2
        row = number // 2
        voltages = whole[:2]
        waves = voltages.copy()
        waves[driven - 1] -= incident_wave
        s[row, :, driven - 1] = waves / incident_wave
        drive[row, driven - 1] = abs(voltages[driven - 1])
    if settling > settle_tolerance:
        raise OpenLoopError(f"fundamentals still moved by {settling:.2%} between half windows; "
                            "settle for more periods")
    return Sweep(frequencies, s, drive, incident, settling)


# Reading the gain

def zero_phase(frequency, gain):
    """Frequencies where arg G falls through zero, linearly interpolated."""
    phase = np.angle(gain)
    found = []
    for index in range(len(frequency) - 1):
        if phase[index] > 0 >= phase[index + 1] and phase[index] - phase[index + 1] < np.pi:
            fraction = phase[index] / (phase[index] - phase[index + 1])
            found.append(frequency[index] + fraction * (frequency[index + 1] - frequency[index]))
    return np.array(found)


@dataclass
class Resonance:
    frequency: float     # Hz, arg G = 0
    gain_db: float       # |G| at that frequency
    loaded_q: float      # (f0 / 2) |d arg G / df|
    forward: float       # |S21| / |S12| there
    sweeps: list


def resonance(sweep):
    """Zero-phase frequency, gain and loaded Q from a sweep that brackets one crossing.

    The phase and loaded Q conditions are equations (3) and (4) of Szczepkowski and
    Farrell, with Q = (f0 / 2) |d arg G / df| at arg G = 0.
    """
    gain = sweep.gain
    crossings = zero_phase(sweep.frequency, gain)
    if crossings.size == 0:
        raise OpenLoopError("arg G does not fall through zero in the sweep "
                            f"({sweep.frequency[0]:.4g} to {sweep.frequency[-1]:.4g} Hz)")
    magnitude = np.abs(gain)
    best = max(crossings, key=lambda f: np.interp(f, sweep.frequency, magnitude))
    centre = float(best)

    # local cubic in phase and quadratic in dB around the crossing
    nearest = np.argsort(np.abs(sweep.frequency - centre))[:min(5, len(sweep.frequency))]
    nearest = np.sort(nearest)
    if len(nearest) < 4:
        raise OpenLoopError("need at least four frequencies around the zero-phase point")
    x = sweep.frequency[nearest] / centre - 1
    phase = np.unwrap(np.angle(gain[nearest]))
    phase -= 2 * np.pi * np.round(np.interp(0.0, x, phase) / (2 * np.pi))
    cubic = np.polyfit(x, phase, 3)
    roots = np.roots(cubic)
    roots = roots[np.abs(roots.imag) < 1e-12].real
    if roots.size == 0:
        raise OpenLoopError("no real zero of the fitted phase")
    root = roots[np.argmin(np.abs(roots))]
    if not x.min() <= root <= x.max():
        raise OpenLoopError("zero-phase point falls outside the fine sweep")
    slope = np.polyval(np.polyder(cubic), root)
    decibels = 20 * np.log10(magnitude[nearest])
    gain_db = float(np.polyval(np.polyfit(x, decibels, 2), root))

    forward = np.interp(root, x, forward_ratio(sweep.s[nearest]))
    return Resonance(centre * (1 + root), gain_db, abs(slope) / 2, float(forward), [sweep])


def forward_ratio(s):
    return np.abs(s[:, 1, 0]) / np.maximum(np.abs(s[:, 0, 1]), 1e-300)


def require_forward(result):
    """Refuse a two-port whose reverse transmission is the stronger one at f0."""
    if result.forward <= 1:
        raise OpenLoopError(
            f"|S12| exceeds |S21| at the zero-phase point (|S21/S12| = {result.forward:.3g}): "
            "port 1 must be the loop's input and port 2 its output")
    return result


def small_signal(netlist, port1, port2, frequencies, folder, incident=2e-3, fine_step=0.005,
                 refinements=3, **settings):
    """Zero-phase frequency, gain margin and loaded Q at small drive.

    A coarse sweep over FREQUENCIES finds the crossing, then five points FINE_STEP apart
    (as a fraction of f0) are centred on it until they bracket it (at most REFINEMENTS).
    Ports given the wrong way round, with |S12| above |S21|, are refused rather than
    answered, since equation (5) is not symmetric in them.
    """
    coarse = measure(netlist, port1, port2, frequencies, incident, folder, "coarse", **settings)
    if np.abs(coarse.s[:, 1, 0]).max() <= np.abs(coarse.s[:, 0, 1]).max():
        raise OpenLoopError("|S12| exceeds |S21| over the coarse sweep: "
                            "port 1 must be the loop's input and port 2 its output")
    crossings = zero_phase(coarse.frequency, coarse.gain)
    if crossings.size == 0:
        phase = np.angle(coarse.gain)
        if np.all(phase > 0):
            where = "it stays above zero, so the zero-phase point lies above the searched span"
        elif np.all(phase <= 0):
            where = "it stays at or below zero, so the zero-phase point lies below the searched span"
        else:
            where = "it never falls from above zero to zero or below between neighbouring points"
        raise OpenLoopError("arg G does not fall through zero in the coarse sweep "
                            f"({coarse.frequency[0]:.4g} to {coarse.frequency[-1]:.4g} Hz): {where}")
    magnitude = np.abs(coarse.gain)
    centre = max(crossings, key=lambda f: np.interp(f, coarse.frequency, magnitude))
    sweeps = [coarse]
    for attempt in range(refinements):
        fine = measure(netlist, port1, port2, centre * (1 + fine_step * np.arange(-2, 3)),
                       incident, folder, f"fine{attempt}", **settings)
        sweeps.append(fine)
        try:
            result = resonance(fine)
        except OpenLoopError:
            found = zero_phase(fine.frequency, fine.gain)
            if found.size:
                centre = float(found[0])
            elif np.angle(fine.gain[-1]) > 0:
                centre = fine.frequency[-1] * (1 + 2 * fine_step)
            else:
                centre = fine.frequency[0] * (1 - 2 * fine_step)
            continue
        result.sweeps = sweeps
        return require_forward(result)
    raise OpenLoopError(f"fine sweep did not settle on the zero-phase point in {refinements} tries")


@dataclass
class Compression:
    port_voltage: float   # |V1| where |G| = 1 at its zero-phase frequency, V
    incident: float       # incident amplitude there, V
    frequency: float      # zero-phase frequency there, Hz
    levels: list          # (incident, |V1|, |G|, f0) of every level measured; injected rows add load, settling, offset


def unity_fraction(low, high):
    """Where |G| reaches 1 between rows LOW and HIGH, log-linear in |G|, from 0 at LOW to 1 at HIGH."""
    return np.log(low[2]) / (np.log(low[2]) - np.log(high[2]))


def unity_crossing(low, high, table):
    """Compression point interpolated between the bracketing rows, log-linear in amplitude."""
    fraction = unity_fraction(low, high)
    voltage = float(np.exp(np.log(low[1]) + fraction * (np.log(high[1]) - np.log(low[1]))))
    incident = float(np.exp(np.log(low[0]) + fraction * (np.log(high[0]) - np.log(low[0]))))
    frequency = float(low[3] + fraction * (high[3] - low[3]))
    return Compression(voltage, incident, frequency, table)


# Injection at the closed loop's own operating point
#
# The S-parameter runs drive one port at a time with the other held in 50 ohm, so a
# cross-coupled pair never sees its own drain swing while its gate is driven, and its
# large-signal gain is not the one of the closed loop. Here port 1 alone is driven and
# Fcopy draws from port 2 exactly the current that port 1 takes, as the joined ports would.
# Where V2 = V1 the deck is the closed oscillator. For a linear two-port V2 / V1 = 1 is the
# same condition as a corrected gain of 1.

@dataclass(frozen=True)
class Load:
    """A supply node whose DC load is minus the sum of BRANCHES (branch currents taken
    positive towards NODE). CURRENT is held on NODE at the operating point."""
    node: str
    branches: tuple
    current: float = 0.0


@dataclass
class Injection:
    frequency: np.ndarray       # Hz, (n,)
    gain: np.ndarray            # V2 / V1, (n,)
    drive_voltage: np.ndarray   # |V1|, (n,)
    load: np.ndarray            # DC load of Load.node over the measured periods, A, (n,)
    settling: float             # largest relative change of the gain over check_periods


def injection_deck(netlist, port1, port2, runs, load=None, includes=(), options="", points=50,
                   settle_periods=200, measure_periods=10, check_periods=50):
    """ngspice deck that runs one transient per (frequency, incident) in RUNS.

    LOAD's current is released over the first two periods of each run, as the drive
    takes over from it.
    """
    reference = port1.reference
    deck = ["* open-loop injection runs"]
    deck += [f".include {Path(item).resolve()}" for item in includes]
    deck += [netlist.rstrip(), ""]
    deck.append(f"Vport1 oport_e1 {reference} SIN(0 0 1e9 0 0 0)")
    deck.append(f"Rport1 oport_e1 {port1.node} {Z0:g}")
    deck.append(f"Fcopy {port2.node} {reference} Vport1 -1")
    if load is not None:
        deck.append(f"Ipreload {load.node} 0 PWL(0 0 1 0)")
    deck.append(f".options method=trap {options}".rstrip())

    saves = {port1.node, port2.node, reference}
    saves = [f"v({node})" for node in sorted(saves) if node.lower() not in ("0", "gnd")]
    branches = list(load.branches) if load is not None else []
    deck += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(saves + branches)]
    for number, (frequency, incident) in enumerate(runs):
        period = 1.0 / frequency
        step = period / points
        deck.append(f"alter @vport1[sin] = [ 0 {2 * incident:.9g} {frequency:.12g} 0 0 0 ]")
        if load is not None:
            deck.append(f"alter @ipreload[pwl] = [ 0 {load.current:.9g} {2 * period:.9g} 0 ]")
        stop = (settle_periods + measure_periods) * period
        start = stop - (measure_periods + check_periods) * period
        deck.append(f"tran {step:.9g} {stop:.12g} {start - 2 * step:.12g} {step:.9g}")
        deck.append("linearize " + " ".join(saves + branches))
        deck.append(f"let port1 = {port_expression(port1)}")
        deck.append(f"let port2 = {port_expression(port2)}")
        deck.append(f"wrdata run{number:03d}.txt " + " ".join(["port1", "port2"] + branches))
        deck.append("destroy all")
    deck += ["quit", ".endc", ".end", ""]
    return "\n".join(deck)


def inject(netlist, port1, port2, frequencies, incident, folder, name="inject", load=None,
           includes=(), options="", points=50, settle_periods=200, measure_periods=10,
           check_periods=50):
    """V2 / V1 with port 1 driven behind Z0 and port 2 loaded by port 1's own current; returns an Injection.

    INCIDENT is half the source's open-circuit amplitude, as in measure(). The gain over
    the last MEASURE_PERIODS is compared with the same window CHECK_PERIODS earlier.
    """
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if frequencies.size == 0 or np.any(frequencies <= 0):
        raise OpenLoopError("frequencies must be positive")
    if incident <= 0:
        raise OpenLoopError("incident amplitude must be positive")
    if measure_periods < 1 or check_periods < 1 or settle_periods < check_periods:
        raise OpenLoopError("need measure_periods and check_periods of at least one, "
                            "and settle_periods of at least check_periods")
    if port1.reference.lower() != port2.reference.lower():
        raise OpenLoopError("the injection joins the ports, so both need the same reference")
    check_circuit(netlist, port1, port2)

    runs = [(frequency, incident) for frequency in frequencies]
    deck = injection_deck(netlist, port1, port2, runs, load, includes, options, points,
                          settle_periods, measure_periods, check_periods)
    files = [f"run{number:03d}.txt" for number in range(len(runs))]
    try:
        ngspice.run(deck, folder, name, expect=files)
    except ngspice.SimulationError as error:
        raise OpenLoopError(str(error)) from error

    branches = list(load.branches) if load is not None else []
    gain = np.zeros(len(frequencies), dtype=complex)
    drive = np.zeros(len(frequencies))
    current = np.zeros(len(frequencies))
    settling = 0.0
    for number, frequency in enumerate(frequencies):
        columns = ngspice.read_wrdata(Path(folder) / files[number], ["port1", "port2"] + branches)
        time = columns["time"]
        stop = time[-1]
        late = phasors(columns, ["port1", "port2"], frequency, stop, measure_periods)
        early = phasors(columns, ["port1", "port2"], frequency, stop - check_periods / frequency,
                        measure_periods)
        gain[number] = late[1] / late[0]
        drive[number] = abs(late[0])
        settling = max(settling, float(abs(late[1] / late[0] - early[1] / early[0]) / abs(gain[number])))
        window = time >= stop - measure_periods / frequency
        current[number] = -sum(float(np.mean(columns[branch][window])) for branch in branches)
    return Injection(frequencies, gain, drive, current, settling)


@dataclass
class InjectedLevel:
    incident: float
    voltage: float        # |V1| at the zero-phase frequency, V
    gain: float           # |V2 / V1| there
    frequency: float      # Hz
    load: float           # DC load of Load.node, A
    settling: float
    offset: float         # zero phase from the pair's centre, in steps

    def row(self):
        return (self.incident, self.voltage, self.gain, self.frequency, self.load, self.settling,
                self.offset)


def injected_level(netlist, port1, port2, centre, incident, folder, name, step, load=None,
                   reach=3, tries=3, **settings):
    """Gain, f0 and |V1| at one drive level, from two frequencies STEP either side of CENTRE.

    1 / G, which goes as the tank's admittance, is taken as linear in frequency, so the
    zero-phase point may lie up to REACH steps outside the pair. Beyond that the pair is
    centred on it, by five steps at most, and measured again, at most TRIES times in all.
    """
    for attempt in range(tries):
        run = inject(netlist, port1, port2, centre * (1 + step * np.array([-1.0, 1.0])), incident,
                     folder, f"{name}_{attempt}" if attempt else name, load, **settings)
        x = run.frequency / centre - 1
        inverse = 1 / run.gain
        slope = (inverse[1] - inverse[0]) / (x[1] - x[0])
        root = x[0] - inverse[0].imag / slope.imag if slope.imag else 0.0
        if abs(root) <= reach * step:
            break
        centre *= 1 + float(np.clip(root, -5 * step, 5 * step))
    else:
        raise OpenLoopError(f"the zero phase at {incident:.4g} V stayed more than {reach} steps "
                            f"of {step:.1%} from the measured pair after {tries} tries")

    def line(values):
        return float(values[0] + (values[1] - values[0]) * (root - x[0]) / (x[1] - x[0]))

    gain = 1 / abs((inverse[0] + slope * (root - x[0])).real)
    return InjectedLevel(incident, line(run.drive_voltage), gain, centre * (1 + root),
                         line(run.load), run.settling, root / step)


def injected_compression(netlist, port1, port2, centre, folder, levels, refinements=2, step=0.01,
                         load=None, settle_tolerance=0.01, **settings):
    """Drive level where the injected gain at its zero-phase frequency falls through 1.

    LEVELS are rising incident amplitudes. The bracket is narrowed by REFINEMENTS false-position
    steps in log amplitude, and the two rows that end up around the crossing must have
    settled within SETTLE_TOLERANCE. Each level holds on LOAD's node the current that the
    level before drew, so a slow supply starts near where it will settle.

    The zero phase moves by several percent between the coarse levels, where it is read
    up to three steps outside the measured pair. Probes in the bracket start from the
    frequency interpolated between its ends. A row around the crossing is measured again,
    with the load it drew held, when its zero phase lies outside the pair or its gain has
    not settled, since the straight line through 1 / G is good to only about 2% of |G| at
    two steps out.
    """
    levels = sorted(float(level) for level in levels)
    current = load.current if load is not None else 0.0

    def at(level, name, centre, current, reach=3):
        held = Load(load.node, load.branches, current) if load is not None else None
        return injected_level(netlist, port1, port2, centre, level, folder, name, step, held,
                              reach, **settings)

    measured = []
    bracket = None
    for number, level in enumerate(levels):
        result = at(level, f"level{number}", centre, current)
        measured.append(result)
        centre, current = result.frequency, result.load
        if result.gain < 1 and len(measured) > 1 and measured[-2].gain >= 1:
            bracket = [measured[-2], measured[-1]]
            break
    table = [result.row() for result in measured]
    if bracket is None:
        raise NoCompression("the injected gain does not fall through 1 over incident amplitudes "
                            f"{levels[0]:.3g} to {levels[-1]:.3g} V: "
                            + ", ".join(f"{row[0]:.3g} V -> {row[2]:.3f}" for row in table), table)

    for number in range(refinements):
        low, high = bracket
        # Probes stay in the middle half of the bracket, since plain false position creeps in
        # from one side where |G| is far from log-linear in amplitude.
        fraction = float(np.clip(unity_fraction(low.row(), high.row()), 0.25, 0.75))
        level = float(np.exp(np.log(low.incident) + fraction * np.log(high.incident / low.incident)))
        result = at(level, f"refine{number}", low.frequency + fraction * (high.frequency - low.frequency),
                    low.load + fraction * (high.load - low.load), reach=1)
        table.append(result.row())
        bracket[0 if result.gain >= 1 else 1] = result
    for side, result in enumerate(bracket):
        if abs(result.offset) > 1 or result.settling > settle_tolerance:
            result = at(result.incident, f"again{side}", result.frequency, result.load, reach=1)
            table.append(result.row())
            bracket[side] = result
    if bracket[0].gain < 1 or bracket[1].gain >= 1:
        raise OpenLoopError("the injected gain no longer brackets 1 once read within the measured pair: "
                            + ", ".join(f"{row.incident:.4g} V -> {row.gain:.3f}" for row in bracket))
    for result in bracket:
        if result.settling > settle_tolerance:
            raise OpenLoopError(f"the injected gain at {result.incident:.4g} V still moved by "
                                f"{result.settling:.2%} over the check window, more than "
                                f"{settle_tolerance:.1%}; settle for more periods")
    return unity_crossing(bracket[0].row(), bracket[1].row(), table)


# Closed-loop reference

def cycle_edges(time, value, least):
    """Rising crossings of VALUE through its mean over the record's last quarter, at least LEAST."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 3:
        raise OpenLoopError("an oscillation record needs two equal one-dimensional vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise OpenLoopError("an oscillation record holds a non-finite sample")
    tail = time >= time[-1] - (time[-1] - time[0]) / 4
    edges = ngspice.crossings(time, value, float(np.mean(value[tail])), "rise")
    if len(edges) < least:
        raise OpenLoopError(f"only {len(edges)} rising crossings, need {least}")
    return time, value, edges


def edge_amplitude(time, value, edges, first, last):
    """Fundamental amplitude between EDGES[FIRST] and EDGES[LAST], a whole number of cycles apart."""
    start, stop = edges[first], edges[last]
    return abs(fundamental(time, value, (last - first) / (stop - start), start, stop))


def steady_amplitude(time, value, periods=10, tolerance=0.01):
    """Fundamental amplitude and frequency over the last PERIODS cycles of an oscillation.

    Raises OpenLoopError when the PERIODS cycles before give an amplitude more than
    TOLERANCE away, since the oscillation has then not settled.
    """
    time, value, edges = cycle_edges(time, value, 2 * periods + 1)
    late = edge_amplitude(time, value, edges, -periods - 1, -1)
    early = edge_amplitude(time, value, edges, -2 * periods - 1, -periods - 1)
    if abs(late - early) > tolerance * late:
        raise OpenLoopError(f"amplitude still moving: {early:.4g} V then {late:.4g} V over "
                            f"{periods} periods each")
    return late, periods / (edges[-1] - edges[-periods - 1])


def amplitude_drift(time, value, span, periods=10):
    """Relative change of the fundamental amplitude over the last SPAN seconds.

    The last PERIODS cycles are compared with the PERIODS cycles that end SPAN earlier.
    A positive result means the amplitude is still growing.
    """
    if span <= 0:
        raise OpenLoopError("amplitude_drift needs a positive span")
    time, value, edges = cycle_edges(time, value, periods + 1)
    earlier = np.nonzero(edges <= edges[-1] - span)[0]
    if earlier.size == 0 or earlier[-1] < periods:
        raise OpenLoopError(f"the record does not hold {periods} periods ending {span:.3g} s "
                            "before its last period")
    end = earlier[-1]
    late = edge_amplitude(time, value, edges, -periods - 1, -1)
    early = edge_amplitude(time, value, edges, end - periods, end)
    return float((late - early) / late)
