import numpy as np
import pytest

import spur
import table


def waveform(amplitude, drift=0.0, cycles=60):
    time = np.arange(cycles * 400) / (400 * spur.REFERENCE)
    vpa = 0.5 + 0.2 * np.exp(-time / 5e-9)
    vctrl = 0.35 + drift * time + amplitude * np.sin(2 * np.pi * spur.REFERENCE * time)
    vc1 = 0.35 + drift * time
    return np.column_stack([time, vctrl, time, vc1, time, vpa])


def test_fundamental_and_spur_of_known_ripple():
    result = spur.analyse(waveform(1e-3, drift=2e3))
    assert result["ripple_fundamental_uv"] == pytest.approx(1000, rel=0.01)
    assert result["spur_dbc"] == pytest.approx(20 * np.log10(3e9 * 1e-3 / 250e6 / 2), abs=0.1)


def test_net_charge_sign_and_size():
    drift = 1e3  # V/s, so each 4 ns cycle adds 4 uV on both capacitors
    result = spur.analyse(waveform(0.0, drift=drift))
    expected = (spur.C1 + spur.C2) * drift / spur.REFERENCE * 1e15
    assert result["net_charge_fc"] == pytest.approx(expected, rel=0.01)
    assert spur.analyse(waveform(0.0, drift=-drift))["net_charge_fc"] < 0


def test_short_waveform_fails():
    with pytest.raises(SystemExit):
        spur.analyse(waveform(1e-3, cycles=10))


def test_table_mismatch_sign_in_both_orders():
    rows, _ = table.table(["up 7 0.2 10.0", "dn 7 0.2 9.0", "up 7 0.5 9.0", "dn 7 0.5 10.0"])
    by_vctrl = {row[1]: row[4] for row in rows}
    assert by_vctrl[0.2] == pytest.approx(200 / 19, rel=1e-6)
    assert by_vctrl[0.5] == pytest.approx(-200 / 19, rel=1e-6)


def test_table_rejects_unpaired_or_empty_input():
    with pytest.raises(SystemExit):
        table.table(["up 7 0.2 10.0"])
    with pytest.raises(SystemExit):
        table.table(["garbled line"])
