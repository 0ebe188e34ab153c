import pytest

from hoiro import records
from hoiro.waveform import MeasureError


def test_own_point_of_a_model_log(tmp_path):
    log = tmp_path / "hoiro_model_tb.log"
    log.write_text("model at 1.620 V, -40.0 C\nmodel coarse 0 code 0 frequency_hz 622704.188511\n")
    assert records.own_point(log) == (1.62, -40.0)


def test_own_point_needs_its_line(tmp_path):
    log = tmp_path / "hoiro_model_tb.log"
    log.write_text("model coarse 0 code 0 frequency_hz 622704.188511\n")
    with pytest.raises(MeasureError, match="model at"):
        records.own_point(log)
    with pytest.raises(MeasureError, match="no such file"):
        records.own_point(tmp_path / "none.log")


def test_records_refuse_a_corner_without_its_model_run(tmp_path, capsys):
    assert records.main([str(tmp_path), "tt"]) == 1
    assert "did not run at tt" in capsys.readouterr().err
