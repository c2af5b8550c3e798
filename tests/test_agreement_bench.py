import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import agreement_bench  # noqa: E402
import model_bench  # noqa: E402
from model import conversion  # noqa: E402


def test_agreement_in_percent_of_full_scale_either_way():
    rc = 1.6e6
    assert agreement_bench.agreement(1026.5, 1027.0, rc) == pytest.approx(100 * 0.5 / 2048)
    assert agreement_bench.agreement(1027.0, 1026.5, rc) == pytest.approx(100 * 0.5 / 2048)
    assert agreement_bench.agreement(1026.5, 1026.5, rc) == 0.0


def test_model_sweep_file(tmp_path):
    model_bench.write_sweep(tmp_path / "sweep.csv", [(0.5, 257.5, 256.448, 0.0512775, 0.636166)])
    lines = (tmp_path / "sweep.csv").read_text().splitlines()
    assert lines == ["cx_pf,code,ideal_code,error_pct_fs,noise_ff", "0.5,257.5,256.448,0.0512775,0.636166"]


def test_code_error_of_the_model():
    block = {
        "rc": 1.6e6, "rf": 25.6e6, "cf": 9.9e-12, "gbw": 15e6, "vos": 0.0, "vcmp": 0.0, "exchange": 0.17e-12,
        "loop_lag": 33e-9, "preamp_lag": 18e-9,
        "transfer": ([0.15, 1.05], [0.6, 0.6]),
        "leakage": ([0.15, 1.05], [0.0, 0.0]),
        "injection": {"cp": 0.0, "cn": 0.0, "fp": 0.0, "fn": 0.0},
    }
    code, error, terms = model_bench.code_error(block, 2e-12)
    ideal = conversion.ideal_code(2e-12, 1.6e6)
    assert error == pytest.approx(100 * abs(code - ideal) / 2048)
    assert terms["bandwidth"] == pytest.approx(ideal / (2 * 3.141592653589793 * 15e6 * 1.6e6 * 9.9e-12))
