import pytest

import sar_trim


def sweep_text(amplitudes):
    return "\n".join(f"sweep_amp_ua {code} {amp}" for code, amp in enumerate(amplitudes))


def test_best_code_is_nearest_the_target():
    amplitudes = [600 - 2.5 * code for code in range(64)]
    assert sar_trim.best_code(sar_trim.parse_sweep(sweep_text(amplitudes))) == 40


@pytest.mark.parametrize("low,high,expected", [(503.0, 498.0, 11), (498.0, 503.0, 10)])
def test_best_code_in_both_orders(low, high, expected):
    amplitudes = [700.0] * 64
    amplitudes[10] = low
    amplitudes[11] = high
    assert sar_trim.best_code(dict(enumerate(amplitudes))) == expected


def test_sweep_with_a_missing_code_fails():
    amplitudes = dict(enumerate([600 - 2.5 * code for code in range(64)]))
    del amplitudes[17]
    with pytest.raises(sar_trim.TrimError):
        sar_trim.best_code(amplitudes)


def test_garbled_sweep_line_fails():
    with pytest.raises(sar_trim.TrimError):
        sar_trim.parse_sweep("sweep_amp_ua 3 nan-ish\n")


def pins(code, done=1.8, vddd=1.8, middle=None):
    lines = []
    for bit in range(6):
        volts = vddd if code >> bit & 1 else 0.0
        if middle == bit:
            volts = vddd / 2
        lines.append(f"final_trim{bit}              =  {volts:e}")
    lines.append(f"final_dones = {done:e}")
    return "\n".join(lines)


@pytest.mark.parametrize("code", [0, 1, 32, 37, 62, 63])
def test_code_from_pins(code):
    assert sar_trim.code_from_pins(pins(code), 1.8) == code


def test_unknown_pin_level_fails():
    with pytest.raises(sar_trim.TrimError):
        sar_trim.code_from_pins(pins(37, middle=2), 1.8)


def test_missing_pin_or_done_fails():
    text = "\n".join(line for line in pins(5).splitlines() if "trim4" not in line)
    with pytest.raises(sar_trim.TrimError):
        sar_trim.code_from_pins(text, 1.8)
    with pytest.raises(sar_trim.TrimError):
        sar_trim.code_from_pins(pins(5, done=0.0), 1.8)


def test_sweep_of_a_working_driver_passes():
    sar_trim.check_sweep("codes_out_offset_mv = -3.2\ncodes_gm_error_pct = 0.4\n")


@pytest.mark.parametrize("text", [
    "codes_out_offset_mv = -3.2\ncodes_gm_error_pct = 12\n",
    "codes_out_offset_mv = 61\ncodes_gm_error_pct = 0.4\n",
    "codes_out_offset_mv = -61\ncodes_gm_error_pct = 0.4\n",
    "codes_gm_error_pct = 0.4\n",
    "codes_out_offset_mv = 1\ncodes_gm_error_pct = \n",
])
def test_sweep_of_a_dead_driver_or_without_its_check_fails(text):
    with pytest.raises(sar_trim.TrimError):
        sar_trim.check_sweep(text)


def test_nodesets_keep_the_analog_nets_and_leave_out_the_trim_path():
    text = "\n".join([
        "xdut.x = 1.600366e+00",
        "xdut.xcm.fbg_int = 1.8e+00",
        "out = 1.601607e+00",
        "xdut.sel_hi4 = 3.3e+00",
        "xdut.t5 = 3.3e+00",
        "xdut.tb0 = 3.3e+00",
        "xdut.xls3.net1 = 1.8e+00",
        "xdut.xdeclo.net1[7] = 3.3e+00",
        "xdut.xrx.tap12 = 1.55e+00",
        "trim3 = 0.0e+00",
        "vsup#branch = -1.7e-03",
    ])
    lines = sar_trim.nodesets(text).splitlines()
    assert lines == [".nodeset v(xdut.x)=1.60037", ".nodeset v(xdut.xcm.fbg_int)=1.8",
                     ".nodeset v(out)=1.60161"]


def test_operating_point_without_x_fails():
    with pytest.raises(sar_trim.TrimError):
        sar_trim.nodesets("out = 1.6\nxdut.xcm.fbg = 1.8\n")
    with pytest.raises(sar_trim.TrimError):
        sar_trim.nodesets("xdut.x = nan\n")
