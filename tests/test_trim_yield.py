import os

import pytest

import trim_yield
from trim_yield import YieldError

RUN = "run seed 3 dies {dies} step_ns {step} gain_sigma 0.0205 rtap_low 0.8568 rtap_high 1.1378 params p.params"


def die_line(index, code, amplitudes_ua, done="1", rtap=1.0, gain=1.0):
    cold, room, hot = (value * 1e-6 for value in amplitudes_ua)
    return (f"die {index} rtap {rtap:.6f} gain {gain:.6f} code {code} done {done} "
            f"amp_0 {cold:.6e} amp_27 {room:.6e} amp_85 {hot:.6e}")


def result(lines, step=50):
    return "\n".join([RUN.format(dies=len(lines), step=step)] + lines + ["end"]) + "\n"


def test_error_against_target():
    run, dies = trim_yield.read_run(result([
        die_line(0, 31, (500.0, 250.0, 1000.0)),
    ]))
    assert run["dies"] == 1 and run["seed"] == 3
    error = dies[0]["error_pct"]
    assert error[0] == pytest.approx(0.0, abs=1e-9)
    assert error[27] == pytest.approx(-50.0)
    assert error[85] == pytest.approx(100.0)


def test_limits_and_edges():
    _, dies = trim_yield.read_run(result([
        die_line(0, 30, (500.0, 515.0, 500.0)),
        die_line(1, 30, (500.0, 515.05, 500.0)),
        die_line(2, 30, (500.0, 484.95, 500.0)),
        die_line(3, 30, (525.0, 500.0, 475.0)),
        die_line(4, 30, (500.0, 500.0, 472.0)),
        die_line(5, "x", (500.0, 500.0, 500.0)),
        die_line(6, 30, (500.0, 500.0, 500.0), done="0"),
    ]))
    assert [trim_yield.passes(die, 27) for die in dies] == [True, False, False, True, True, False, False]
    assert [trim_yield.passes(die, 85) for die in dies] == [True, True, True, True, False, False, False]
    assert trim_yield.reasons(dies[0]) == []
    assert trim_yield.reasons(dies[2]) == ["-3.01 % at 27 C"]
    assert trim_yield.reasons(dies[4]) == ["-5.60 % at 85 C"]
    assert trim_yield.reasons(dies[5]) == ["code unknown"]
    assert trim_yield.reasons(dies[6]) == ["done low"]


@pytest.mark.parametrize("amplitudes", [(510.0, 490.0), (490.0, 510.0)])
def test_extremes_in_both_orders(amplitudes):
    lines = [die_line(index, 20, (value, value, value)) for index, value in enumerate(amplitudes)]
    _, dies = trim_yield.read_run(result(lines))
    low, high = trim_yield.extremes(dies, 27)
    assert low["error_pct"][27] == pytest.approx(-2.0)
    assert high["error_pct"][27] == pytest.approx(2.0)
    assert low["index"] == amplitudes.index(490.0)
    assert high["index"] == amplitudes.index(510.0)


def test_histogram_bins():
    lines = [die_line(index, code, (500.0, 500.0, 500.0))
             for index, code in enumerate([0, 7, 8, 63, "x"])]
    _, dies = trim_yield.read_run(result(lines))
    assert trim_yield.histogram(dies) == [2, 1, 0, 0, 0, 0, 0, 1]


@pytest.mark.parametrize("text", [
    "",
    result([die_line(0, 30, (500.0, 500.0, 500.0))]).replace("end\n", ""),
    result([die_line(0, 30, (500.0, 500.0, 500.0))]).replace("dies 1", "dies 2"),
    result([die_line(1, 30, (500.0, 500.0, 500.0))]),
    result([die_line(0, 30, (500.0, 500.0, 500.0)).replace("amp_27 5", "amp_27 five")]),
    result([die_line(0, 64, (500.0, 500.0, 500.0))]),
    result([die_line(0, "3a", (500.0, 500.0, 500.0))]),
    result([die_line(0, 30, (500.0, 500.0, 500.0)) + " extra"]),
    "seed 3\n" + die_line(0, 30, (500.0, 500.0, 500.0)) + "\nend\n",
])
def test_garbled_input_fails(text):
    with pytest.raises(YieldError):
        trim_yield.read_run(text)


def fine_pair(coarse_ua, fine_ua, coarse_code=30, fine_code=30, fine_seed_line=None):
    run = trim_yield.read_run(result([die_line(0, coarse_code, coarse_ua)], step=50))
    fine_text = result([die_line(0, fine_code, fine_ua)], step=1)
    if fine_seed_line:
        fine_text = fine_text.replace("seed 3", fine_seed_line)
    return run, trim_yield.read_run(fine_text)


def test_step_check():
    (run, dies), (fine_run, fine_dies) = fine_pair((500.0, 500.25, 500.0), (500.0, 500.0, 500.0))
    assert trim_yield.compare_steps(run, dies, fine_run, fine_dies) == pytest.approx(5e-4, rel=1e-3)

    (run, dies), (fine_run, fine_dies) = fine_pair((500.0, 500.0, 499.0), (500.0, 500.0, 500.0))
    with pytest.raises(YieldError):
        trim_yield.compare_steps(run, dies, fine_run, fine_dies)

    (run, dies), (fine_run, fine_dies) = fine_pair((500.0, 500.0, 500.0), (500.0, 500.0, 500.0),
                                                   fine_code=31)
    with pytest.raises(YieldError):
        trim_yield.compare_steps(run, dies, fine_run, fine_dies)

    (run, dies), (fine_run, fine_dies) = fine_pair((500.0, 500.0, 500.0), (500.0, 500.0, 500.0),
                                                   fine_seed_line="seed 4")
    with pytest.raises(YieldError):
        trim_yield.compare_steps(run, dies, fine_run, fine_dies)


def test_main_writes_page_or_nothing(tmp_path):
    lines = [die_line(0, 30, (510.0, 501.0, 480.0)), die_line(1, 12, (500.0, 500.0, 470.0))]
    results = tmp_path / "dies.txt"
    results.write_text(result(lines))
    fine = tmp_path / "fine.txt"
    fine.write_text(result(lines[:1], step=1))
    page = tmp_path / "page.rst"
    assert trim_yield.main([str(results), "--fine", str(fine), "--command", "make trim-yield",
                            "--output", str(page)]) == 0
    text = page.read_text()
    assert text.startswith(".. generated by tools/trim_yield.py")
    assert "1 of 2 (50.0 %)" in text
    assert "-6.00 % at 85 C" in text

    results.write_text(result(lines).replace("end\n", ""))
    page.unlink()
    assert trim_yield.main([str(results), "--fine", str(fine), "--command", "make trim-yield",
                            "--output", str(page)]) == 1
    assert not os.path.exists(page)
