import json

import pytest

from model.params import Params


def test_round_trip(tmp_path):
    params = Params("ss_hot", swing_mvppd=560.0, duty_bit_ps=[-1.1 * 2 ** bit for bit in range(7)])
    params.save(tmp_path / "p.json")
    again = Params.load(tmp_path / "p.json")
    assert again == params
    assert again.need("swing_mvppd") == 560.0


def test_missing_figures_are_named():
    with pytest.raises(ValueError, match="rise_ps, thr_step_mv"):
        Params("tt", swing_mvppd=600.0).need("swing_mvppd", "rise_ps", "thr_step_mv")


@pytest.mark.parametrize("text", ["", "[1, 2]", '{"corner": "tt", "swing": 600}', '{"swing_mvppd": 600}',
                                  '{"corner": "tt", "trim_bit_mv": [1.5, 3.0]}',
                                  '{"corner": "tt", "det_tau_ns": NaN}', '{"corner": "tt", "rise_ps": "fast"}'])
def test_garbled_files_fail(tmp_path, text):
    path = tmp_path / "p.json"
    path.write_text(text)
    with pytest.raises(ValueError):
        Params.load(path)
