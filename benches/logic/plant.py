"""Plant of the logic bench: the sampled loop model, the preset driver and the trim comparator."""
import copy
import math
from dataclasses import dataclass

import numpy as np
from cocotb.triggers import FallingEdge
from cocotb.utils import get_sim_time

from revel import model

START_PHASE_S = 1.0e-9

# TRIM PATH
# Detector time constant of the present corrector (100 kOhm, 20 fF).
DETECTOR_TAU_NS = 2.0
# stage1 integrates the detector difference with the Miller capacitor switched out. The last
# trials at tt read 79 mV a code after about 10 ns of integration.
STAGE1_V_PER_CODE_NS = 0.0079
STAGE1_SWING_V = 0.19
# The OTA's one-shot holds stage1 at the mirror gate after each strobe falls.
STAGE1_RESET_NS = 8.0
# Without a strobe before it, stage1 falls 75 mV below the mirror gate within 6 ns of the rise
# of cal and recovers at 3 to 4 mV/ns (the corrector's dcc bench runs).
KICK_V = -0.075
KICK_FALL_NS = 6.0
KICK_RECOVERY_V_PER_NS = 0.0035
SUBSTEP_NS = 0.1


@dataclass
class Comparator:
    """Detectors, OTA first stage and clocked comparator as the trim sees them, in time.

    The DAC value that balances the detectors is imbalance_codes plus the trim clock's duty
    error, which changes sign with dcc_swap. The detector difference follows each new DAC value
    (trim plus half a step with trim_half) with DETECTOR_TAU_NS. stage1 integrates it, except
    while the one-shot holds it after a strobe, and the comparator decides at the rising strobe
    on stage1 against the mirror gate. Its inputs are exchanged while dcc_swap is high, so
    offset_v enters the two passes with opposite signs. An exact tie resolves to tie_up.
    """

    imbalance_codes: float = 16.3
    clock_error_codes: float = 0.9
    tie_up: bool = True
    offset_v: float = 0.0

    def __post_init__(self):
        self._time_ns = None
        self._target = 0.0
        self._difference = 0.0
        self._stage1 = 0.0
        self._hold_until_ns = float("-inf")
        self._kick_from_ns = None
        self._inputs = (None, 0, 0, 0)

    def balance(self, swap):
        return self.imbalance_codes + (-self.clock_error_codes if swap else self.clock_error_codes)

    def kick_v(self, time_ns):
        if self._kick_from_ns is None:
            return 0.0
        elapsed = time_ns - self._kick_from_ns
        if elapsed < KICK_FALL_NS:
            return KICK_V * elapsed / KICK_FALL_NS
        return min(0.0, KICK_V + KICK_RECOVERY_V_PER_NS * (elapsed - KICK_FALL_NS))

    def _advance(self, time_ns, calibrating):
        """Detector difference and stage1 from the last event up to time_ns."""
        if self._time_ns is None:
            self._time_ns = time_ns
            return
        now = self._time_ns
        if not calibrating:
            decay = math.exp(-(time_ns - now) / DETECTOR_TAU_NS)
            self._difference = self._target + (self._difference - self._target) * decay
            self._time_ns = time_ns
            return
        while now < time_ns:
            step = min(SUBSTEP_NS, time_ns - now)
            start = self._difference
            self._difference = self._target + (start - self._target) * math.exp(-step / DETECTOR_TAU_NS)
            if now >= self._hold_until_ns:
                self._stage1 += STAGE1_V_PER_CODE_NS * 0.5 * (start + self._difference) * step
                self._stage1 = min(max(self._stage1, -STAGE1_SWING_V), STAGE1_SWING_V)
            now += step
        self._time_ns = time_ns

    def decide_now(self, time_ns, swap):
        """cmp_out for a strobe rising at time_ns."""
        stage1 = min(max(self._stage1 + self.kick_v(time_ns), -STAGE1_SWING_V), STAGE1_SWING_V)
        difference = (-stage1 if swap else stage1) - self.offset_v
        if difference == 0:
            return self.tie_up
        return difference > 0

    def observe(self, time_ns, dac, swap, calibrating, strobe):
        """Inputs that changed at time_ns (trim plus half step, dcc_swap, dcc_cal, cmp_clk).

        Returns the comparator's decision when cmp_clk rose at time_ns, else None.
        """
        _, _, last_calibrating, last_strobe = self._inputs
        self._advance(time_ns, last_calibrating)
        if calibrating and not last_calibrating:
            self._stage1 = 0.0
            self._kick_from_ns = time_ns
            self._hold_until_ns = float("-inf")
        # Outside the trim the loop holds the detectors balanced.
        self._target = self.balance(swap) - dac if calibrating else 0.0
        decision = None
        if strobe and not last_strobe:
            decision = self.decide_now(time_ns, swap)
        if last_strobe and not strobe:
            self._stage1 = 0.0
            self._kick_from_ns = None
            self._hold_until_ns = time_ns + STAGE1_RESET_NS
        self._inputs = (dac, swap, calibrating, strobe)
        return decision


# RING SET-UPS

def with_windows(params, windows):
    """Parameters whose bands span the given (f_low, f_high) windows, each with band 3's shape."""
    shaped = copy.deepcopy(params)
    base = np.asarray(params["ring"]["freq_hz"][3])
    shape = (base - base[0]) / (base[-1] - base[0])
    for band, (low, high) in enumerate(windows):
        shaped["ring"]["freq_hz"][band] = [float(low + (high - low) * s) for s in shape]
    return shaped


def geometric_windows(band0_low_hz, step_ratio, tuning_ratio):
    """Eight windows whose low ends step by step_ratio, each tuning by tuning_ratio."""
    return [(band0_low_hz * step_ratio ** band, band0_low_hz * step_ratio ** band * tuning_ratio)
            for band in range(8)]


def with_pump_compliance(params, edge_v=2e-3):
    """Pump tables whose source current ends just above the ring's window and whose sink ends
    just below it, as the real pump runs out of headroom there.

    The model holds the table's end currents outside its range, so without this a loop would
    lock at any vctrl and a band could never be too short.
    """
    bounded = copy.deepcopy(params)
    low, high = params["ring"]["vctrl"][0], params["ring"]["vctrl"][-1]
    grid = params["pump"]["vctrl"]
    inner = [v for v in grid if low < v < high]
    points = [low - edge_v, low, *inner, high, high + edge_v]
    bounded["pump"]["vctrl"] = points
    for code in params["pump"]["up_a"]:
        up = [float(np.interp(v, grid, params["pump"]["up_a"][code])) for v in points[1:-1]]
        down = [float(np.interp(v, grid, params["pump"]["down_a"][code])) for v in points[1:-1]]
        bounded["pump"]["up_a"][code] = [up[0], *up, 0.0]
        bounded["pump"]["down_a"][code] = [0.0, *down, down[-1]]
    return bounded


def scaled_band(params, band, factor):
    shifted = copy.deepcopy(params)
    shifted["ring"]["freq_hz"][band] = [f * factor for f in params["ring"]["freq_hz"][band]]
    return shifted


# PLANT

class Plant:
    """Advances the core once a reference cycle, at the falling refclk edge.

    With the pump enabled the sampled loop model runs; otherwise vctrl follows the preset
    driver or holds, and the ring runs at the band's frequency there. The ring's half period
    goes to the bench's behavioural oscillator, which drives count_clk and the divider.
    """

    def __init__(self, dut, params, comparator=None):
        self.dut = dut
        self.params = with_pump_compliance(params)
        self.comparator = comparator or Comparator()
        self.vctrl = model.preset_voltage(params, 2)
        self.loop = None
        self.frequency_hz = float("nan")
        self.history = []
        self._frequencies = {}
        self._decay = math.exp(-1 / (params["reference_hz"] * model.preset_tau_s(params)))

    def change_parameters(self, params):
        """Swap the ring (a band shift), keeping vctrl, the filter state and the phase."""
        params = with_pump_compliance(params)
        self.params = params
        self._frequencies.clear()
        if self.loop is not None:
            old = self.loop
            phase = self.history[-1]["phase_error_s"] if self.history else 0.0
            if not math.isfinite(phase) or abs(phase) >= 0.5 / params["reference_hz"]:
                phase = 0.0
            self.loop = model.SampledLoop(params, old.n, old.band, old.cp_code, old.vctrl, phase_s=phase)
            self.loop.vc1 = old.vc1

    def ring_frequency(self, band, vctrl):
        key = (band, vctrl)
        if key not in self._frequencies:
            self._frequencies[key] = model.ring_frequency(self.params, band, vctrl)
        return self._frequencies[key]

    def edge_ns(self):
        """Time of the last rising refclk edge."""
        return get_sim_time("ns") - 0.5e9 / self.params["reference_hz"]

    async def run(self):
        while True:
            await FallingEdge(self.dut.refclk)
            self.step()

    def step(self):
        dut = self.dut
        pre = int(dut.pre.value)
        pump = int(dut.cp_en.value) and not pre
        band = int(dut.band.value)
        n = 8 + int(dut.div_sel.value)
        code = int(dut.cp_code.value)

        # TRIM COMPARATOR
        # The logic changed its outputs at the rising edge half a period ago. The decision is
        # sampled at the edge that lowers cmp_clk.
        dac = int(dut.trim.value) + 0.5 * int(dut.trim_half.value)
        decision = self.comparator.observe(self.edge_ns(), dac, int(dut.dcc_swap.value), int(dut.dcc_cal.value),
                                           int(dut.cmp_clk.value))
        if decision is not None:
            dut.cmp_out.value = int(decision)

        # LOOP OR PRESET
        phase = float("nan")
        if pump:
            if self.loop is None:
                self.loop = model.SampledLoop(self.params, n, band, code, self.vctrl, phase_s=START_PHASE_S)
            self.loop.n, self.loop.band, self.loop.cp_code = n, band, code
            result = self.loop.step()
            self.vctrl = result["vctrl"]
            frequency = result["freq_hz"]
            phase = result["phase_error_s"]
        else:
            if self.loop is not None:
                self.vctrl = self.loop.vctrl
                self.loop = None
            if pre:
                target = model.preset_voltage(self.params, pre)
                self.vctrl = target + (self.vctrl - target) * self._decay
                if abs(self.vctrl - target) < 1e-6:
                    self.vctrl = target
            frequency = self.ring_frequency(band, self.vctrl)

        self.frequency_hz = frequency
        dut.ring_half_fs.value = int(round(0.5e15 / frequency))
        self.history.append({"freq_hz": frequency, "vctrl": self.vctrl, "phase_error_s": phase,
                             "band": band, "n": n, "pump": bool(pump)})
