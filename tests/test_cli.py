import pytest

from hoiro import cli
from hoiro.waveform import CircuitError, MeasureError


def fail(error):
    def action():
        raise error
    return action


def test_circuit_failure_prints_figures_without_value(capsys):
    assert cli.run(fail(CircuitError("stopped")), ["idd_ua"]) == 0
    output = capsys.readouterr().out
    assert "idd_ua = nan" in output
    assert "stopped" in output


@pytest.mark.parametrize("error, figures", [(MeasureError("garbled"), ["idd_ua"]), (CircuitError("stopped"), [])])
def test_other_failures_exit_non_zero(capsys, error, figures):
    assert cli.run(fail(error), figures) == 1
    assert "error:" in capsys.readouterr().err


def test_success_exits_zero():
    assert cli.run(lambda: None, ["idd_ua"]) == 0
