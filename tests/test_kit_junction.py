import os
import subprocess

import pytest

import kit_junction
from conftest import run_ngspice

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_DIODES = os.path.join(PDK_ROOT, "sky130A/libs.tech/combined/continuous/models_diodes.spice")

NAMES = ("leak_ratio", "sub_leak_ratio", "cap_ratio", "sub_cap_ratio", "cap_ff")

MODELS = """* diodes
.subckt sky130_fd_pr__model__parasitic__diode_ps2dn a c
D1 a c dm area = {area}
.model dm d
+ rs = {900*1e-12}
.ends sky130_fd_pr__model__parasitic__diode_ps2dn

.subckt  sky130_fd_pr__model__parasitic__diode_pw2dn a c mult=1
+ area=1 perim=1
Dsky130_fd_pr__model__parasitic__diode_pw2dn a c diodeint area = {area} pj = {perim}
.model diodeint d
+ cj = {sw_pw_dnw_cj*1e-12}
+ rs = {900*1e-12}
+ bv = 16.38
.ends sky130_fd_pr__model__parasitic__diode_pw2dn
"""


def test_renamed_and_series_resistance_removed():
    text = kit_junction.junction_text(MODELS, "sky130_fd_pr__model__parasitic__diode_pw2dn",
                                      "kx_pw2dn")
    lines = text.splitlines()
    assert lines[0].split()[:2] == [".subckt", "kx_pw2dn"]
    assert lines[-1] == ".ends kx_pw2dn"
    assert "+ rs = 0" in lines
    assert "+ cj = {sw_pw_dnw_cj*1e-12}" in lines
    assert "+ bv = 16.38" in lines
    assert "ps2dn" not in text
    assert "sky130_fd_pr__model__parasitic__diode_pw2dn" not in text


@pytest.mark.parametrize("models", [
    MODELS.replace("diode_pw2dn", "diode_pw2nd"),
    MODELS.replace("+ rs = {900*1e-12}\n+ bv", "+ bv"),
    MODELS.replace("+ bv = 16.38", "+ rs = 1"),
])
def test_missing_junction_or_unclear_rs_fails(models):
    with pytest.raises(ValueError):
        kit_junction.junction_text(models, "sky130_fd_pr__model__parasitic__diode_pw2dn",
                                   "kx_pw2dn")


def test_a_missing_kit_file_fails_and_writes_nothing(tmp_path):
    result = subprocess.run(["python3", kit_junction.__file__, str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_kit_junctions_keep_their_capacitance_and_leakage(tmp_path):
    if not os.path.isfile(KIT_DIODES):
        pytest.fail(f"{KIT_DIODES} is missing")
    own = tmp_path / "kx_junctions.spice"
    result = subprocess.run(["python3", kit_junction.__file__, KIT_DIODES, str(own)])
    assert result.returncode == 0
    combined = os.path.join(PDK_ROOT, "sky130A/libs.tech/combined")
    deck = f"""* kit junction against kx_pw2dn, 1.4 V reverse
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include {combined}/continuous/parameters_fet_tt.spice
.include {combined}/continuous/parameters_res_nom.spice
.include {combined}/continuous/parameters_cap_nom.spice
.include {combined}/continuous/models_global.spice
.include {combined}/continuous/models_diodes.spice
.include {combined}/corners/tt.spice
.include {own}
xkit a c1 sky130_fd_pr__model__parasitic__diode_pw2dn area=296.53 perim=71.40
xown a c2 kx_pw2dn area=296.53 perim=71.40
xskit 0 c3 sky130_fd_pr__model__parasitic__diode_ps2dn area=379.11 perim=80.12
xsown 0 c4 kx_ps2dn area=379.11 perim=80.12
va a 0 dc 1.6 ac 1
vk c1 0 dc 3.0
vo c2 0 dc 3.0
vsk c3 0 dc 3.0 ac 1
vso c4 0 dc 3.0 ac 1
.control
op
let leak_ratio = i(vo)/i(vk)
let sub_leak_ratio = i(vso)/i(vsk)
print leak_ratio sub_leak_ratio
ac lin 1 1meg 1meg
let cap_kit = imag(i(vk))/(2*pi*1e6)
let cap_own = imag(i(vo))/(2*pi*1e6)
let cap_ratio = cap_own/cap_kit
let cap_ff = abs(cap_kit)*1e15
let sub_cap_ratio = imag(i(vso))/imag(i(vsk))
print cap_ratio cap_ff sub_cap_ratio
.endc
.end
"""
    result = run_ngspice(deck, str(tmp_path))
    values = {}
    for line in result.stdout.splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) == 2 and parts[0] in NAMES:
            values[parts[0]] = float(parts[1])
    assert set(values) == set(NAMES), result.stdout + result.stderr
    for name in ("leak_ratio", "sub_leak_ratio", "cap_ratio", "sub_cap_ratio"):
        assert values[name] == pytest.approx(1, abs=0.01), name
    assert 50 < values["cap_ff"] < 300
