"""Sampled loop model of the revel-duty PLL, fed by the parameters that the block benches measure."""
import json
import math
import os
import pathlib
import re

import numpy as np
from scipy import interpolate, optimize, signal

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL_CP_TABLE = ROOT / "rtl" / "cp_table_pkg.sv"
# make wires sets REVEL_CP_TABLE to the table chosen from its own ring run, so that every bench, the
# model and the logic in Icarus load the same codes. A relative path is taken from the project root.
CP_TABLE = ROOT / os.environ["REVEL_CP_TABLE"] if os.environ.get("REVEL_CP_TABLE") else RTL_CP_TABLE

REFERENCE_HZ = 250e6
DIVIDER_RATIOS = range(8, 14)
BANDS = range(8)
CP_CODES = range(1, 16)
PRESET_LEVELS = (1, 2, 3)
GAUSS_NODES, GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(8)


class ParameterError(ValueError):
    """A parameter file that is missing, unreadable or incomplete."""


# PARAMETERS

def _numbers(values, name, count=None, positive=False):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ParameterError(f"{name} is not a list of numbers") from None
    if array.ndim != 1 or array.size < 2 or not np.all(np.isfinite(array)):
        raise ParameterError(f"{name} must be a finite list of two or more numbers")
    if count is not None and array.size != count:
        raise ParameterError(f"{name} has {array.size} values, expected {count}")
    if positive and np.any(array <= 0):
        raise ParameterError(f"{name} holds a value that is not positive")
    return [float(v) for v in array]


def _number(value, name, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{name} is not a finite number")
    if positive and value <= 0:
        raise ParameterError(f"{name} must be positive")
    return float(value)


def _section(data, name):
    if not isinstance(data.get(name), dict):
        raise ParameterError(f"no section {name!r}")
    return data[name]


def _curves(section, name, keys, length):
    table = section.get(name)
    if not isinstance(table, dict):
        raise ParameterError(f"no table {name!r}")
    curves = {}
    for key in keys:
        if str(key) not in table and key not in table:
            raise ParameterError(f"table {name!r} has no entry {key}")
        values = table.get(str(key), table.get(key))
        curves[key] = _numbers(values, f"{name}[{key}]", length, positive=True)
    return curves


def validate(data):
    """Check a parameter dict and return it with numeric keys; ParameterError when incomplete."""
    if not isinstance(data, dict):
        raise ParameterError("parameters must be a JSON object")
    if not isinstance(data.get("generator"), str) or not data["generator"]:
        raise ParameterError("parameters do not name their generator")
    params = dict(data)
    params["reference_hz"] = _number(data.get("reference_hz", REFERENCE_HZ), "reference_hz")
    params["vdd"] = _number(data.get("vdd"), "vdd")

    ring = _section(data, "ring")
    vctrl = _numbers(ring.get("vctrl"), "ring.vctrl")
    if np.any(np.diff(vctrl) <= 0):
        raise ParameterError("ring.vctrl must increase")
    params["ring"] = {"vctrl": vctrl, "freq_hz": _curves(ring, "freq_hz", BANDS, len(vctrl))}

    pump = _section(data, "pump")
    vctrl = _numbers(pump.get("vctrl"), "pump.vctrl")
    if np.any(np.diff(vctrl) <= 0):
        raise ParameterError("pump.vctrl must increase")
    params["pump"] = {"vctrl": vctrl, "up_a": _curves(pump, "up_a", CP_CODES, len(vctrl)),
                      "down_a": _curves(pump, "down_a", CP_CODES, len(vctrl))}

    pfd = _section(data, "pfd")
    params["pfd"] = {"reset_pulse_s": _number(pfd.get("reset_pulse_s"), "pfd.reset_pulse_s")}

    loop_filter = _section(data, "filter")
    params["filter"] = {key: _number(loop_filter.get(key), f"filter.{key}") for key in ("r1_ohm", "c1_f", "c2_f")}

    preset = _section(data, "preset")
    params["preset"] = {"levels_v": _numbers(preset.get("levels_v"), "preset.levels_v", 3, positive=True)}
    if np.any(np.diff(params["preset"]["levels_v"]) <= 0):
        raise ParameterError("preset.levels_v must rise from low to high")
    if "tau_s" in preset:
        params["preset"]["tau_s"] = _number(preset["tau_s"], "preset.tau_s")

    divider = _section(data, "divider")
    params["divider"] = {"delay_s": _number(divider.get("delay_s"), "divider.delay_s")}
    return params


def load_parameters(path):
    """The parameter JSON that the model bench writes, checked; ParameterError when unusable."""
    path = pathlib.Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON ({error.msg}, line {error.lineno})") from None
    return validate(data)


# OSCILLATOR

def _ring_curve(params, band):
    if band not in BANDS:
        raise ValueError(f"no band {band}")
    ring = params["ring"]
    return interpolate.PchipInterpolator(ring["vctrl"], ring["freq_hz"][band], extrapolate=False)


class _Oscillator:
    """Frequency against vctrl for one band: monotone cubic inside the window, its end slopes outside."""

    def __init__(self, params, band):
        self.curve = _ring_curve(params, band)
        self.slope = self.curve.derivative()
        vctrl = params["ring"]["vctrl"]
        self.low, self.high = vctrl[0], vctrl[-1]
        self.ends = [(self.low, float(self.curve(self.low)), float(self.slope(self.low))),
                     (self.high, float(self.curve(self.high)), float(self.slope(self.high)))]
        self.floor = 0.05 * self.ends[0][1]

    def frequency(self, vctrl):
        vctrl = np.asarray(vctrl, dtype=float)
        inside = np.clip(vctrl, self.low, self.high)
        result = self.curve(inside)
        for edge, (v_end, f_end, slope) in zip((vctrl < self.low, vctrl > self.high), self.ends):
            result = np.where(edge, f_end + slope * (vctrl - v_end), result)
        return np.maximum(result, self.floor)

    def gain(self, vctrl):
        return float(self.slope(np.clip(vctrl, self.low, self.high)))


def ring_frequency(params, band, vctrl):
    """Ring frequency (Hz) in one band at one control voltage."""
    return float(_Oscillator(params, band).frequency(vctrl))


def ring_gain(params, band, vctrl):
    """Kvco (Hz/V): slope of the band's curve at vctrl, held at its end value outside the window."""
    return _Oscillator(params, band).gain(vctrl)


def band_window(params, band):
    """Band frequencies (Hz) at the two ends of the control-voltage window."""
    curve = params["ring"]["freq_hz"][band] if band in BANDS else None
    if curve is None:
        raise ValueError(f"no band {band}")
    return curve[0], curve[-1]


def lock_vctrl(params, band, target_hz):
    """Control voltage at which the band reaches target_hz, or None when its window does not hold it."""
    f_low, f_high = band_window(params, band)
    if not f_low <= target_hz <= f_high:
        return None
    curve = _ring_curve(params, band)
    vctrl = params["ring"]["vctrl"]
    return float(optimize.brentq(lambda v: float(curve(v)) - target_hz, vctrl[0], vctrl[-1], xtol=1e-7))


# PUMP AND PRESET

def pump_currents(params, code, vctrl):
    """Up and down currents (A) of one code at vctrl, held at the window ends outside it."""
    if code == 0:
        return 0.0, 0.0
    if code not in CP_CODES:
        raise ValueError(f"no pump code {code}")
    pump = params["pump"]
    return (float(np.interp(vctrl, pump["vctrl"], pump["up_a"][code])),
            float(np.interp(vctrl, pump["vctrl"], pump["down_a"][code])))


def preset_tau_s(params):
    """Settling time constant of the preset driver on the filter (s)."""
    if "tau_s" not in params["preset"]:
        raise ParameterError("no preset.tau_s (parameters written before the preset bench fitted it)")
    return params["preset"]["tau_s"]


def preset_voltage(params, level):
    """Preset control voltage (V) for pre[1:0] = 1, 2, 3 (low, middle, high)."""
    if level not in PRESET_LEVELS:
        raise ValueError(f"preset level must be 1, 2 or 3, not {level!r}")
    return params["preset"]["levels_v"][level - 1]


def cp_code(n, band, table=None):
    """Reset value of the pump code for N and band, read from CP_TABLE (rtl/cp_table_pkg.sv)."""
    if n not in DIVIDER_RATIOS or band not in BANDS:
        raise ValueError(f"no table entry for N = {n}, band {band}")
    codes = read_cp_table(table or CP_TABLE)
    return codes[(n - DIVIDER_RATIOS[0]) * len(BANDS) + band]


def read_cp_table(path):
    """The 48 codes of CP_CODE_RESET in a cp_table_pkg.sv file."""
    text = pathlib.Path(path).read_text()
    match = re.search(r"CP_CODE_RESET\s*\[\s*48\s*\]\s*=\s*'\{([^}]*)\}", text)
    if not match:
        raise ParameterError(f"{path} holds no CP_CODE_RESET [48] table")
    codes = []
    for item in re.sub(r"//[^\n]*", "", match.group(1)).split(","):
        literal = re.fullmatch(r"\s*(?:4'd)?(\d+)\s*", item)
        if not literal:
            raise ParameterError(f"{path}: unreadable table entry {item.strip()!r}")
        codes.append(int(literal.group(1)))
    if len(codes) != 48 or not all(0 <= code <= 15 for code in codes):
        raise ParameterError(f"{path}: the table must hold 48 codes from 0 to 15")
    return codes


# SAMPLED OPEN LOOP

def filter_constants(loop_filter):
    """Total capacitance, zero and pole time constants of R1 with C1 in series, C2 across."""
    r1, c1, c2 = loop_filter["r1_ohm"], loop_filter["c1_f"], loop_filter["c2_f"]
    total = c1 + c2
    return total, r1 * c1, r1 * c1 * c2 / total


def open_loop(icp_a, kvco_hz_per_v, n, loop_filter, reference_hz=REFERENCE_HZ):
    """Numerator and denominator (descending powers of z) of the impulse-invariant open loop.

    A charge q at a reference edge moves the feedback edge by
    a(t) = q Kvco T / N (t / Ct + R1 C1^2 / Ct^2 (1 - exp(-t / tp))), and the loop gain is
    Icp times the z-transform of a(kT). a(0) = 0, so the loop holds one sample of delay.
    """
    period = 1 / reference_hz
    total, _, pole = filter_constants(loop_filter)
    r1, c1 = loop_filter["r1_ohm"], loop_filter["c1_f"]
    gain = icp_a * kvco_hz_per_v * period / n
    ramp = gain * period / total
    step = gain * r1 * c1 ** 2 / total ** 2
    decay = math.exp(-period / pole)
    numerator = [ramp + step * (1 - decay), -(ramp * decay + step * (1 - decay)), 0.0]
    denominator = list(np.poly([1.0, 1.0, decay]))
    return numerator, denominator


def open_loop_response(numerator, denominator, frequency_hz, reference_hz=REFERENCE_HZ, delay_s=0.0):
    z = np.exp(2j * np.pi * np.asarray(frequency_hz) / reference_hz)
    return np.polyval(numerator, z) / np.polyval(denominator, z) * np.exp(-2j * np.pi * np.asarray(frequency_hz)
                                                                         * delay_s)


def margins(numerator, denominator, reference_hz=REFERENCE_HZ, delay_s=0.0):
    """Unity-gain frequency (Hz) of the sampled open loop and its phase margin (degrees).

    Returns NaN for both when the gain stays above one up to half the reference frequency.
    """
    def log_gain(log_f):
        return math.log(abs(open_loop_response(numerator, denominator, math.exp(log_f), reference_hz, delay_s)))

    low, high = math.log(1e3), math.log(0.4999 * reference_hz)
    if log_gain(high) > 0:
        return math.nan, math.nan
    if log_gain(low) < 0:
        raise ValueError("loop gain is below one at 1 kHz")
    crossing = math.exp(optimize.brentq(log_gain, low, high, xtol=1e-9))
    phase = math.degrees(np.angle(open_loop_response(numerator, denominator, crossing, reference_hz, delay_s)))
    return crossing, (180 + phase if phase <= 0 else phase - 180)


def closed_loop_poles(numerator, denominator):
    return np.roots(np.polyadd(denominator, numerator))


def continuous_margins(icp_a, kvco_hz_per_v, n, loop_filter):
    """Unity-gain frequency (Hz) and phase margin of Icp Kvco Z(s) / (N s), for comparison."""
    total, zero, pole = filter_constants(loop_filter)

    def gain(frequency):
        w = 2 * math.pi * frequency
        return icp_a * kvco_hz_per_v / (n * total * w ** 2) * math.hypot(1, w * zero) / math.hypot(1, w * pole)

    crossing = optimize.brentq(lambda f: math.log(gain(f)), 1.0, 1e12)
    w = 2 * math.pi * crossing
    return crossing, math.degrees(math.atan(w * zero) - math.atan(w * pole))


def step_response(numerator, denominator, cycles):
    """Feedback edge shift per reference cycle after a unit step of reference phase."""
    closed = np.polyadd(denominator, numerator)
    forward = np.concatenate([np.zeros(len(closed) - len(numerator)), numerator])
    return signal.lfilter(forward, closed, np.ones(cycles))


# OPERATING POINT OF ONE N AND BAND

def operating_point(params, n, band, code):
    """Lock vctrl, Kvco, Icp and the sampled loop's bandwidth and margin, or None off the band."""
    reference_hz = params["reference_hz"]
    vctrl = lock_vctrl(params, band, n * reference_hz)
    if vctrl is None:
        return None
    return loop_figures(params, n, band, code, vctrl)


def loop_figures(params, n, band, code, vctrl):
    reference_hz = params["reference_hz"]
    kvco = ring_gain(params, band, vctrl)
    up, down = pump_currents(params, code, vctrl)
    icp = (up + down) / 2
    numerator, denominator = open_loop(icp, kvco, n, params["filter"], reference_hz)
    bandwidth, margin = margins(numerator, denominator, reference_hz, params["divider"]["delay_s"])
    stable = bool(np.all(np.abs(closed_loop_poles(numerator, denominator)) < 1))
    return {"n": n, "band": band, "cp_code": code, "vctrl": vctrl, "kvco_hz_per_v": kvco, "icp_a": icp,
            "bandwidth_hz": bandwidth, "phase_margin_deg": margin, "stable": stable}


def choose_code(params, n, band, target_hz):
    """Pump code whose bandwidth lies nearest target_hz (in ratio) at the band's lock point.

    A band whose window misses N x fref is taken at its nearer window end, so that every
    entry still follows N / Kvco.
    """
    reference_hz = params["reference_hz"]
    vctrl = lock_vctrl(params, band, n * reference_hz)
    if vctrl is None:
        f_low, _ = band_window(params, band)
        window = params["ring"]["vctrl"]
        vctrl = window[0] if n * reference_hz < f_low else window[-1]
    best = None
    for code in CP_CODES:
        figures = loop_figures(params, n, band, code, vctrl)
        bandwidth = figures["bandwidth_hz"]
        if not math.isfinite(bandwidth):
            continue
        distance = abs(math.log(bandwidth / target_hz))
        if best is None or distance < best[0]:
            best = (distance, code)
    if best is None:
        raise ValueError(f"no pump code gives a finite bandwidth at N = {n}, band {band}")
    return best[1]


# TIME-DOMAIN LOOP

class SampledLoop:
    """Event-driven loop: tri-state PFD with its reset pulse, pump, R1-C1-C2 filter, ring, divider.

    Each step() covers the reference period centred on the next reference edge, from half a
    period before it to half a period after, and reports that edge's phase error (feedback
    edge time less reference edge time, positive when feedback lags).
    """

    def __init__(self, params, n, band, cp_code, vctrl, phase_s=0.0):
        self.params = params
        self.n = n
        self.band = band
        self.cp_code = cp_code
        self.pump_enabled = True
        self.period = 1 / params["reference_hz"]
        if abs(phase_s) >= self.period / 2:
            raise ValueError("the starting phase error must lie within half a reference period")
        loop_filter = params["filter"]
        self.r1, self.c1, self.c2 = loop_filter["r1_ohm"], loop_filter["c1_f"], loop_filter["c2_f"]
        self.total, _, self.pole = filter_constants(loop_filter)
        self.reset_pulse = params["pfd"]["reset_pulse_s"]
        self.delay = params["divider"]["delay_s"]
        self._oscillators = {}

        self.time = -self.period / 2
        self.vctrl = float(vctrl)
        self.vc1 = float(vctrl)
        self.edge = 0
        self.up = self.down = False
        self.reset_at = None
        self.pending = []
        frequency = float(self._oscillator().frequency(self.vctrl))
        self.phase = n - frequency * (phase_s - self.delay + self.period / 2)
        self.target = n * math.ceil(self.phase / n + 1e-12)

    def _oscillator(self):
        if self.band not in self._oscillators:
            self._oscillators[self.band] = _Oscillator(self.params, self.band)
        return self._oscillators[self.band]

    def preset(self, level):
        """Drive vctrl and the C1 node to a preset level, as the preset driver does."""
        self.vctrl = self.vc1 = preset_voltage(self.params, level)

    # Filter and phase over one segment of constant pump current

    def _current(self):
        if not self.pump_enabled or self.cp_code == 0:
            return 0.0
        up, down = pump_currents(self.params, self.cp_code, self.vctrl)
        return up * self.up - down * self.down

    def _filter_at(self, current, elapsed):
        charge = self.c2 * self.vctrl + self.c1 * self.vc1 + current * elapsed
        settled = current * self.pole / self.c2
        difference = settled + (self.vctrl - self.vc1 - settled) * np.exp(-np.asarray(elapsed) / self.pole)
        return (charge + self.c1 * difference) / self.total, (charge - self.c2 * difference) / self.total

    def _phase_gain(self, current, elapsed):
        if elapsed <= 0:
            return 0.0
        nodes = 0.5 * elapsed * (GAUSS_NODES + 1)
        vctrl, _ = self._filter_at(current, nodes)
        return 0.5 * elapsed * float(np.dot(GAUSS_WEIGHTS, self._oscillator().frequency(vctrl)))

    def _advance(self, current, elapsed):
        self.phase += self._phase_gain(current, elapsed)
        vctrl, vc1 = self._filter_at(current, elapsed)
        self.vctrl, self.vc1 = float(vctrl), float(vc1)
        self.time += elapsed

    def _run_until(self, stop, feedback_edges):
        while self.time < stop:
            reference = self.edge * self.period
            event = min([stop, reference, *self.pending] + ([self.reset_at] if self.reset_at is not None else []))
            elapsed = max(event - self.time, 0.0)
            current = self._current()

            # oscillator edge that reaches the divider output
            if self.phase + self._phase_gain(current, elapsed) >= self.target:
                elapsed = optimize.brentq(lambda h: self.phase + self._phase_gain(current, h) - self.target,
                                          0.0, elapsed, xtol=1e-16)
                self._advance(current, elapsed)
                self.pending.append(self.time + self.delay)
                self.target += self.n
                continue
            self._advance(current, elapsed)
            self.time = max(self.time, event)

            # PFD events
            if self.reset_at is not None and self.time >= self.reset_at:
                self.up = self.down = False
                self.reset_at = None
            if self.time >= reference:
                self.edge += 1
                self.up = True
            for edge in [edge for edge in self.pending if edge <= self.time]:
                self.pending.remove(edge)
                feedback_edges.append(edge)
                self.down = True
            if self.up and self.down and self.reset_at is None:
                self.reset_at = self.time + self.reset_pulse

    def step(self):
        """Advance one reference period; returns the phase error of its reference edge and the state."""
        reference = self.edge * self.period
        start_phase = self.phase
        start_time = self.time
        feedback_edges = []
        self._run_until(reference + self.period / 2, feedback_edges)
        near = [edge - reference for edge in feedback_edges if abs(edge - reference) < self.period / 2]
        error = min(near, key=abs) if near else math.nan
        return {
            "reference_edge_s": reference,
            "feedback_edges_s": feedback_edges,
            "phase_error_s": error,
            "slipped": len(near) != 1,
            "vctrl": self.vctrl,
            "vc1": self.vc1,
            "freq_hz": (self.phase - start_phase) / (self.time - start_time),
            "oscillator_cycles": self.phase - start_phase,
            "n": self.n,
            "band": self.band,
            "cp_code": self.cp_code,
        }
