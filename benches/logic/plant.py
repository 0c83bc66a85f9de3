"""Plant of the logic bench: the sampled loop model, the preset driver and the trim comparator."""
import copy
import math
from dataclasses import dataclass

import numpy as np
from cocotb.triggers import FallingEdge

from revel import model

# Full preset step within 5 mV in 24 to 37 ns (preset driver with the real filter).
PRESET_TAU_S = 8e-9
# OTA first stage near balance, per DAC step, in the corrector's trim-path run.
OTA_VOLTS_PER_CODE = 0.2
START_PHASE_S = 1.0e-9


@dataclass
class Comparator:
    """Detector balance, OTA and clocked comparator as the trim sees them.

    The DAC code that balances the detectors is imbalance_codes plus the trim clock's duty
    error, which changes sign with dcc_swap. The OTA output is clipped at its rails.
    """

    imbalance_codes: float = 16.3
    clock_error_codes: float = 0.9
    tie_up: bool = True
    offset_v: float = 0.0
    rails_v: tuple = (0.0, 0.7)

    @property
    def balanced_v(self):
        return 0.5 * (self.rails_v[0] + self.rails_v[1])

    def decide(self, trim, swap):
        balance = self.imbalance_codes + (-self.clock_error_codes if swap else self.clock_error_codes)
        ota = min(max(self.balanced_v + OTA_VOLTS_PER_CODE * (balance - trim), self.rails_v[0]), self.rails_v[1])
        difference = ota - self.balanced_v - self.offset_v
        if difference == 0:
            return self.tie_up
        return difference > 0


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
        self.comparator = comparator or Comparator(rails_v=(0.0, params["vdd"]))
        self.vctrl = model.preset_voltage(params, 2)
        self.loop = None
        self.frequency_hz = float("nan")
        self.history = []
        self._frequencies = {}
        self._decay = math.exp(-1 / (params["reference_hz"] * PRESET_TAU_S))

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
        # It resolves while cmp_clk is high and is sampled at the edge that lowers it.
        if int(dut.cmp_clk.value):
            dut.cmp_out.value = int(self.comparator.decide(int(dut.trim.value), int(dut.dcc_swap.value)))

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
