import importlib.util
from pathlib import Path

import pytest

from dayguard import deck

ROOT = Path(__file__).resolve().parents[1]


def load_crossings():
    spec = importlib.util.spec_from_file_location("crossings", ROOT / "benches" / "crossings.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def source_value(lines, name):
    found = [line.split() for line in lines if line.startswith(f"{name} ")]
    assert len(found) == 1, f"{name} placed {len(found)} times"
    return float(found[0][-1])


# DIGITAL SUPPLY

def test_vddd_follows_vdda_by_default(monkeypatch):
    monkeypatch.delenv("DAYGUARD_VDDD", raising=False)
    lines = deck.supplies(1.14, ("iref_cp",))
    assert source_value(lines, "vsupa") == 1.14
    assert source_value(lines, "vsupd") == 1.14
    assert source_value(lines, "vbench") == 1.14


@pytest.mark.parametrize("vdda, vddd", [(1.14, 1.26), (1.26, 1.14)])
def test_vddd_and_the_bench_buffers_take_their_own_level(monkeypatch, vdda, vddd):
    monkeypatch.setenv("DAYGUARD_VDDD", str(vddd))
    lines = deck.supplies(vdda, ("iref_cp",))
    assert source_value(lines, "vsupa") == vdda
    assert source_value(lines, "vsupd") == vddd
    assert source_value(lines, "vbench") == vddd
    assert deck.digital_supply(vdda) == vddd


def test_vddd_behind_the_grid_resistor(monkeypatch):
    monkeypatch.setenv("DAYGUARD_VDDD", "1.26")
    lines = deck.supplies(1.14, (), digital_grid=5)
    assert source_value(lines, "vsupd") == 1.26
    assert "rgrid vddd_grid vddd 5" in lines


@pytest.mark.parametrize("value", ["1,26", "vddd", "12.6", "0"])
def test_a_garbled_vddd_fails(monkeypatch, value):
    monkeypatch.setenv("DAYGUARD_VDDD", value)
    with pytest.raises(ValueError):
        deck.supplies(1.2)


# CROSSINGS

def test_split_cases_set_vddd_apart_and_the_corners_do_not(monkeypatch, tmp_path):
    crossings = load_crossings()
    seen = {}

    def fake_run(command, shell, cwd, env, stdout, stderr):
        seen[env["SIGNOFF_CORNER"]] = (env["SIGNOFF_VDD"], env.get("DAYGUARD_VDDD"), env.get("SIGNOFF_SEED"))

        class Done:
            returncode = 0
        return Done()

    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    (tmp_path / "blocks").mkdir()
    (tmp_path / "blocks" / "cp.sp").write_text(".subckt cp\n.ends cp\n")
    monkeypatch.setattr(crossings.subprocess, "run", fake_run)
    monkeypatch.setattr(crossings, "header", lambda *arguments: "* header\n")
    monkeypatch.setenv("DAYGUARD_VDDD", "1.3")
    monkeypatch.setenv("SIGNOFF_SEED", "4")
    for name in ("slow_cold", "analog_low_digital_high", "analog_high_digital_low"):
        crossings.run(name, "pump", "true")
    assert seen["slow_cold"] == ("1.14", None, None)
    assert seen["analog_low_digital_high"] == ("1.14", "1.26", None)
    assert seen["analog_high_digital_low"] == ("1.26", "1.14", None)


def test_header_names_both_supplies(monkeypatch, tmp_path):
    crossings = load_crossings()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "ihp-sg13g2").mkdir()
    text = crossings.header("tt", 1.14, 27, "typ", 1.26)
    assert text.splitlines()[0] == "* tt at vdda 1.14 V, vddd 1.26 V and 27 C, passives typ"
    assert ".param vdd=1.14" in text
    assert "res_typ" in text and "mos_tt" in text
