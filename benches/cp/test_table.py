import pytest

import table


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
