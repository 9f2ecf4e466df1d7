import pytest

from dayguard import ngspice


def test_figures_print_by_name(capsys):
    ngspice.finish({"residual_pct": 6.96652, "count_errors": 0}, [])
    assert capsys.readouterr().out.splitlines() == ["residual_pct = 6.96652", "count_errors = 0"]


def test_a_figure_not_measured_fails_after_the_rest(capsys):
    with pytest.raises(SystemExit) as stop:
        ngspice.finish({"power_hardened_mw": 15.0345}, ["phase error: not settled"])
    assert stop.value.code == 1
    printed = capsys.readouterr()
    assert printed.out == "power_hardened_mw = 15.0345\n"
    assert "not measured, phase error: not settled" in printed.err
