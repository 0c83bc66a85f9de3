"""Noise of the ring, the V-to-I and bias, the pump and the loop filter at the lock point."""
import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "ring"))
sys.path.insert(0, str(ROOT / "benches" / "noise"))

sys.path.insert(0, str(ROOT / "benches" / "cp"))

import currents  # noqa: E402
import device_noise  # noqa: E402
import isf  # noqa: E402
import tuning  # noqa: E402
from revel import jitter  # noqa: E402
from revel import measure as clock  # noqa: E402
from revel import ngspice  # noqa: E402

BOLTZMANN = 1.380649e-23

# RING
# Stage 1 stands for all three, because each stage runs the same waveform a third of a cycle
# apart and their sources are independent. The band switches reach the stage node only through
# the band capacitors, so their white noise is passed by the share of switch current that the
# band network delivers into the stage node at the carrier (switch conductance from its own
# thermal noise, 4kTg), and their flicker, which the capacitors block, is left out.
STAGES = 3
BIAS_PHASES = 32
HARMONICS = 6
STAGE_NODES = {"n1": "xring.n1", "ps1": "xring.ps1", "ns1": "xring.ns1"}
SUPPLIES = {"VDD", "VSS"}
SWITCH_NODES = {"xa1", "yb1", "yc1", "xab1", "xac1", "zbc1", "xabc1"}

# V-TO-I AND BIAS
# The ring's frequency moves with both mirror gates, so the V-to-I's noise is read at a node
# that sums Kp v(vpr) + Kn v(vnr) with the ring's own slopes, which keeps each source's two
# paths correlated. The slopes come from three short runs with both gates held by sources.
GATE_STEP_V = 3e-3
GATE_CYCLES = 30


class LoopNoiseError(RuntimeError):
    """A lock-point noise run that can't give its density."""


# RING SOURCES

def stage_devices(netlist_text):
    """Stage-1 transistors of the ring: {instance: (drain, gate, source, bulk, model, parameters)}."""
    devices = device_noise.subcircuit_devices(netlist_text, "ring")
    chosen = {name: line for name, line in devices.items()
              if set(line[:4]) <= set(STAGE_NODES) | SUPPLIES | SWITCH_NODES | {"n3", "vpr", "vnr", "band0",
                                                                                   "band1", "band2"}
              and (set(line[:4]) & (set(STAGE_NODES) | SWITCH_NODES))}
    if not chosen:
        raise LoopNoiseError("no stage-1 devices in the ring")
    return chosen


def node_voltage(table, local, vdd, time):
    if local == "VDD":
        return np.full_like(time, vdd)
    if local == "VSS":
        return np.zeros_like(time)
    name = f"v({local})" if local in ("vpr", "vnr", "band0", "band1", "band2") else f"v(xring.{local})"
    if name not in table:
        raise LoopNoiseError(f"the kick run saved no {name}")
    return np.interp(time, table["time"], table[name])


def ring_copies(table, steps, devices, vdd, phases=BIAS_PHASES):
    """Copies of every stage-1 device at each bias phase, from the cycle before the first kick."""
    phase = np.arange(phases) / phases
    time = steps["base_s"] + phase * steps["period_s"]
    copies = []
    for name, (drain, gate, source, bulk, model, parameters) in devices.items():
        voltages = {key: node_voltage(table, node, vdd, time)
                    for key, node in (("d", drain), ("g", gate), ("s", source), ("b", bulk))}
        for k in range(phases):
            copies.append({"label": f"{name.lower()}_{k}", "device": name, "phase": k, "model": model,
                           "parameters": parameters,
                           "voltages": {key: float(values[k]) for key, values in voltages.items()}})
    return phase, copies


def effective_sensitivity(fits, drain, source, phase):
    """h(source) - h(drain) of a device (s/C) at each phase."""
    def at(node):
        if node in SUPPLIES:
            return np.zeros_like(phase)
        return isf.fourier_eval(fits[STAGE_NODES[node]], phase)

    return at(source) - at(drain)


def band_capacitors(netlist_text, parameters):
    """Capacitance (F) from each band node to the stage node n1, from the ring's netlist."""
    found = {}
    inside = False
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "ring"
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words[0][0] in "Cc" and len(words) >= 4 and "n1" in words[1:3]:
            other = words[2] if words[1] == "n1" else words[1]
            if other in SWITCH_NODES:
                found[other] = blocks_value(words[3], parameters)
    if set(found) != SWITCH_NODES:
        raise LoopNoiseError(f"band capacitors found for {sorted(found)} only")
    return found


def blocks_value(expression, parameters):
    sys.path.insert(0, str(ROOT / "benches" / "model"))
    import blocks

    return blocks._value(expression, parameters)


def switch_transfer(devices, conductance, capacitors, carrier_hz):
    """Share of each switch's noise current that reaches n1 at the carrier (magnitude).

    The band nodes form a network of the switch conductances, to VDD or between band nodes, and
    the band capacitors to n1, which is held as the short whose current is wanted.
    """
    nodes = sorted(SWITCH_NODES)
    index = {node: k for k, node in enumerate(nodes)}
    omega = 2 * math.pi * carrier_hz
    admittance = np.zeros((len(nodes), len(nodes)), dtype=complex)
    for node, value in capacitors.items():
        admittance[index[node], index[node]] += 1j * omega * value
    for name, (drain, _, source, *_rest) in devices.items():
        g = conductance[name]
        ends = [node for node in (drain, source) if node in index]
        for node in ends:
            admittance[index[node], index[node]] += g
        if len(ends) == 2:
            admittance[index[drain], index[source]] -= g
            admittance[index[source], index[drain]] -= g
    admittance += np.eye(len(nodes)) * 1e-15
    capacitance = np.array([capacitors[node] for node in nodes])
    transfer = {}
    for name, (drain, _, source, *_rest) in devices.items():
        current = np.zeros(len(nodes), dtype=complex)
        if drain in index:
            current[index[drain]] -= 1.0
        if source in index:
            current[index[source]] += 1.0
        voltage = np.linalg.solve(admittance, current)
        transfer[name] = abs(np.sum(1j * omega * capacitance * voltage))
    return transfer


def ring_rates(fits, devices, phase, spectra, frequency_hz, carrier_hz, capacitors, temp_c):
    """White and flicker rates (s) of each stage-1 device, times three for the stages."""
    grid = spectra["frequency"]
    white, flicker = {}, {}
    for name in devices:
        labels = [f"{name.lower()}_{k}" for k in range(phase.size)]
        white[name] = np.array([log_interp(grid, spectra[label]["white"], carrier_hz) for label in labels])
        flicker[name] = np.array([log_interp(grid, spectra[label]["flicker"], frequency_hz) for label in labels])
    switches = {name: line for name, line in devices.items() if {line[0], line[2]} & SWITCH_NODES}
    thermal = 4 * BOLTZMANN * (temp_c + 273.15)
    shares = [switch_transfer(switches, {name: white[name][k] / thermal for name in switches}, capacitors,
                              carrier_hz) for k in range(phase.size)]
    rates = {}
    for name, (drain, _, source, *_rest) in devices.items():
        if name in switches:
            h = effective_sensitivity(fits, "n1", "VSS", phase) * np.array([share[name] for share in shares])
            slow = np.zeros_like(flicker[name])
        else:
            h = effective_sensitivity(fits, drain, source, phase)
            slow = flicker[name]
        white_rate, flicker_rate = jitter.oscillator_rates(h[None, :], white[name][None, :], slow[None, :, :])
        rates[name] = (STAGES * white_rate[0], STAGES * flicker_rate[0])
    return rates


def log_interp(grid, values, at):
    values = np.clip(np.asarray(values, dtype=float), 1e-300, None)
    return np.exp(np.interp(np.log(at), np.log(grid), np.log(values)))


# V-TO-I AND BIAS

def gate_deck(header, netlist, band, vdd, bias, vpr, vnr, stop_s, step_s):
    """The tuning deck with the V-to-I replaced by sources on the two mirror gates."""
    vectors = ["v(xring.n1)"]
    control = ["run", "set wr_singlescale", "set wr_vecnames", f"wrdata gate.dat {' '.join(vectors)}"]
    text = tuning.deck(header, netlist, band, 0.0, vdd, bias, stop_s, step_s, saved=vectors, control=control,
                       method="trap")
    line = re.search(r"(?m)^xvi .*$", text)
    if not line:
        raise LoopNoiseError("the tuning deck has no V-to-I line")
    text = text.replace(line.group(0), f"vgate_p vpr 0 {vpr:.6g}\nvgate_n vnr 0 {vnr:.6g}")
    text = re.sub(r"(?m)^bhold\d+ (xvi\.|vpr |vnr ).*\n", "", text)
    return re.sub(r" v\(xvi\.\w+\)=\S+", "", text)


def gate_slopes(header, netlist, folder, band, vdd, bias, period_s):
    """Ring frequency slopes (Hz/V) against vpr and vnr at the lock point, and run statistics."""
    stop_s = isf.SETTLE_S / 3 + GATE_CYCLES * period_s
    step_s = period_s / isf.STEPS_PER_CYCLE
    totals = dict.fromkeys(("accepted_points", "newton_iterations", "cpu_s"), 0.0)
    frequencies = []
    for name, dp, dn in (("nominal", 0, 0), ("vpr", GATE_STEP_V, 0), ("vnr", 0, GATE_STEP_V)):
        run_folder = pathlib.Path(folder) / f"gate_{name}"
        log = ngspice.run(gate_deck(header, netlist, band, vdd, bias, bias["vpr"] + dp, bias["vnr"] + dn,
                                    stop_s, step_s), run_folder, "gate")
        for key, value in ngspice.statistics(log).items():
            totals[key] += value
        table = clock.read_wrdata(run_folder / "gate.dat", ["v(xring.n1)"])
        edges = clock.crossings(table["time"], table["v(xring.n1)"], vdd / 2, "rise")
        edges = edges[edges > isf.SETTLE_S / 3]
        if edges.size < GATE_CYCLES // 2:
            raise LoopNoiseError(f"gate run {name}: {edges.size} edges")
        count = np.arange(edges.size)
        frequencies.append(1 / np.polyfit(count, edges, 1)[0])
    return ((frequencies[1] - frequencies[0]) / GATE_STEP_V, (frequencies[2] - frequencies[0]) / GATE_STEP_V,
            frequencies[0], totals)


def vi_deck(header, netlist, band, vctrl, vdd, kp, kn):
    """.noise of the bias and V-to-I at the lock voltage, read at kp v(vpr) + kn v(vnr) (Hz)."""
    bits = [(band >> k) & 1 for k in range(3)]
    lines = ["* V-to-I and bias noise at the lock voltage", f".include {header}", f".include {netlist}", "",
             f"vsupply VDD 0 {vdd}", f"vring vdd_ring 0 {vdd}", "vground VSS 0 0",
             f"vctl vctrl 0 dc {vctrl:.6g} ac 1",
             *(f"vb{k} band{k} 0 {bit * vdd}" for k, bit in enumerate(bits)),
             "xbias vbn vbp VDD VSS bias",
             "xvi vctrl vbn vpr vnr vdd_ring VSS vi",
             "xring vpr vnr band0 band1 band2 tap vdd_ring VSS ring",
             *(f"cw_{net} {net} 0 {{cwire}}" for net in ("vbn", "vbp", "vpr", "vnr", "tap")),
             "",
             "* FREQUENCY NOISE PROBE",
             f"eslope_p probe_p 0 vpr 0 {kp:.6g}",
             f"eslope_n probe probe_p vnr 0 {kn:.6g}",
             *device_noise.noise_lines("v(probe)", "vctl", 1e9)]
    return "\n".join(lines) + "\n"


def grouped(raw, groups):
    """Sum of the noise contributions under each instance prefix, by group name."""
    sums = {}
    for group, prefixes in groups.items():
        chosen = [name for name in raw if name.startswith("onoise_") and not name.startswith("onoise_spectrum")
                  and not re.search(r"_(1overf|id|igs|igd|igb|igbs|igbd|rs|rd|rg|corl|thermal)$", name)
                  and any(name.startswith(f"onoise_{prefix}") for prefix in prefixes)]
        if not chosen:
            raise LoopNoiseError(f"no noise contribution for {group}")
        sums[group] = sum(raw[name].real for name in chosen)
    return sums


def vi_noise(header, netlist, folder, band, vctrl, vdd, kp, kn):
    """Frequency noise (Hz^2/Hz) of the V-to-I and of the bias, the probe's gain (Hz/V) and the log."""
    folder = pathlib.Path(folder)
    log = ngspice.run(vi_deck(header, netlist, band, vctrl, vdd, kp, kn), folder, "vi")
    raw = ngspice.read_raw(folder / "noise.raw")
    sums = grouped(raw, {"vi": ["n.xvi.", "r.xvi."], "bias": ["n.xbias.", "r.xbias."]})
    gain = math.sqrt(raw["onoise_spectrum"].real[0] / raw["inoise_spectrum"].real[0])
    return raw["frequency"].real, sums, gain, log


# PUMP

def pump_deck(header, netlist, code, vctrl, vdd):
    """.noise of the pump with up and down both on, as in the reset pulse, into vctrl held."""
    bits = " ".join("VDD" if (code >> k) & 1 else "VSS" for k in range(4))
    lines = ["* pump noise with both switches on", f".include {header}", f".include {netlist}", "",
             f"vsupply VDD 0 {vdd}", "vground VSS 0 0",
             f"vhold vctrl 0 dc {vctrl:.6g} ac 1",
             currents.nodeset_line(vdd, vctrl),
             "xbias vbn vbp VDD VSS bias",
             f"xcp VDD VSS VDD VSS {bits} VDD vbn vbp vctrl VDD VSS cp",
             *(f"cw_{net} {net} 0 {{cwire}}" for net in ("vbn", "vbp")),
             "hsense probe 0 vhold 1",
             *device_noise.noise_lines("v(probe)", "vhold", 1e10)]
    return "\n".join(lines) + "\n"


def pump_noise(header, netlist, folder, code, vctrl, vdd):
    """Pump output current noise (A^2/Hz) from the pump's and the bias's devices, white and flicker."""
    folder = pathlib.Path(folder)
    log = ngspice.run(pump_deck(header, netlist, code, vctrl, vdd), folder, "pump")
    raw = ngspice.read_raw(folder / "noise.raw")
    parts = {}
    for group, prefixes in {"pump": ["n.xcp.", "r.xcp."], "bias": ["n.xbias.", "r.xbias."]}.items():
        flicker = sum(raw[name].real for name in raw
                      if name.endswith("_1overf") and any(name.startswith(f"onoise_{p}") for p in prefixes))
        total = grouped(raw, {group: prefixes})[group]
        parts[group] = {"white": np.clip(total - flicker, 0, None), "flicker": flicker}
    return raw["frequency"].real, parts, log


# FILTER

def filter_deck(header, netlist):
    """.noise of the loop filter alone at vctrl, held at DC by a noiseless resistor."""
    lines = ["* loop filter noise", f".include {header}", f".include {netlist}", "",
             "xfilter vctrl vc1 0 loop_filter",
             "rhold vctrl 0 1e12 noisy=0",
             "iin 0 vctrl dc 0 ac 1",
             *device_noise.noise_lines("v(vctrl)", "iin", 1e9)]
    return "\n".join(lines) + "\n"


def filter_noise(header, netlist, folder):
    """Open-loop control-voltage noise (V^2/Hz) of the loop filter's resistor."""
    folder = pathlib.Path(folder)
    log = ngspice.run(filter_deck(header, netlist), folder, "filter")
    raw = ngspice.read_raw(folder / "noise.raw")
    return raw["frequency"].real, grouped(raw, {"filter": ["r.xfilter."]})["filter"], log


def thermal_check(r_ohm, c1_f, c2_f, temp_c, frequency):
    """4kTR through the divider of C1 and C2, for comparison with the filter's .noise."""
    omega = 2 * math.pi * np.asarray(frequency)
    z1, z2 = 1 / (1j * omega * c1_f), 1 / (1j * omega * c2_f)
    return 4 * BOLTZMANN * (temp_c + 273.15) * r_ohm * np.abs(z2 / (z1 + r_ohm + z2)) ** 2
