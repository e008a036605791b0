import json

import pytest

import deskew
from characterise import MeasurementError


def deskew_log(delays, highs=None, lost=()):
    lines = []
    for code, delay in enumerate(delays):
        if code in lost:
            lines.append(f"error: missing edge at code {code}")
        high = 62.5 if highs is None else highs[code]
        lines.append(f"code {code} delay_ps {delay} high_ps {high}")
    return "\n".join(lines) + "\n"


def test_deskew_figures_known_steps():
    delays = [100.0 + 2.0 * code for code in range(64)]
    delays[40] += 1.5
    highs = [62.5] * 64
    highs[10] = 63.5
    figures, table = deskew.deskew_figures(deskew_log(delays, highs), failed=False)
    assert figures["deskew_range_ps"] == pytest.approx(126.0)
    assert figures["deskew_max_step_ps"] == pytest.approx(3.5)
    assert figures["deskew_min_step_ps"] == pytest.approx(0.5)
    assert figures["deskew_missing_codes"] == 0
    assert figures["deskew_failing_codes"] == 0
    assert figures["deskew_duty_err_ps"] == pytest.approx(1.0)
    assert table["delay_ps"][40] == pytest.approx(181.5)
    assert table["lost"] == [] and table["shrunk"] == []
    json.dumps(table)


def test_deskew_lost_and_shrunk_codes_are_listed():
    delays = [100.0 + 2.0 * code for code in range(64)]
    delays[50] = 90.0
    highs = [62.5] * 64
    highs[48] = 49.9
    highs[49] = 50.1
    highs[60] = 75.0
    log = deskew_log(delays, highs, lost={62, 63})
    log += " meas tran tout when v(out_p)=3.325000e-01 rise=1 td=4.712500e-08 failed!\n"
    figures, table = deskew.deskew_figures(log, failed=True)
    assert figures["deskew_missing_codes"] == 2
    assert figures["deskew_shrunk_codes"] == 1
    assert figures["deskew_failing_codes"] == 3
    assert figures["deskew_min_step_ps"] < 0
    assert figures["deskew_duty_err_ps"] == pytest.approx(12.6)
    assert table["lost"] == [62, 63]
    assert table["shrunk"] == [48]
    assert table["delay_ps"][62] is None and table["delay_ps"][63] is None
    assert figures["deskew_range_ps"] == pytest.approx(222.0 - 100.0)


def test_deskew_garbled_log_fails():
    with pytest.raises(MeasurementError):
        deskew.deskew_figures("code 0 delay_ps 100 high_ps 62\n", failed=False)
    delays = [100.0 + 2.0 * code for code in range(64)]
    with pytest.raises(MeasurementError):
        deskew.deskew_figures(deskew_log(delays) + "Error: something else\n", failed=True)
    with pytest.raises(MeasurementError):
        deskew.deskew_figures(deskew_log(delays), failed=True)
    with pytest.raises(MeasurementError):
        deskew.deskew_figures(deskew_log(delays).replace("delay_ps 140.0", "delay_ps nan"), failed=False)
