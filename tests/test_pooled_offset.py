import importlib.util
import math
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent.parent / "benches" / "pooled_offset.py"
spec = importlib.util.spec_from_file_location("pooled_offset", SCRIPT)
pooled = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pooled)


def draw(folder, corner, offsets):
    for number, value in enumerate(offsets, start=1):
        sample = folder / "spec" / "offset" / f"{corner}_sample_{number}"
        sample.mkdir(parents=True)
        text = "tap = 1.4\n" if value is None else f"tap = 1.4\noffset_mv = {value}\n"
        (sample / "run.log").write_text(text)
    return folder


def test_sigma_takes_one_degree_of_freedom():
    assert pooled.sigma([1.0, -1.0]) == pytest.approx(math.sqrt(2))
    assert pooled.sigma([0.0, 0.0, 3.0]) == pytest.approx(math.sqrt(3))


def test_two_draws_pool_into_one_sigma(tmp_path, capsys):
    first = draw(tmp_path / "first", "fast_hot", [1.0, -1.0])
    second = draw(tmp_path / "second", "fast_hot", [2.0, -2.0])
    assert pooled.main(["fast_hot", str(first), str(second)]) == 0
    out = capsys.readouterr().out
    assert "pooled_samples = 4 of 4" in out
    assert f"pooled_sigma_mv = {math.sqrt(10 / 3):.3f}" in out
    assert "pooled_mean_mv = +0.000" in out


def test_draw_order_does_not_change_the_figure(tmp_path, capsys):
    first = draw(tmp_path / "first", "tt", [0.5, 0.25, -0.75])
    second = draw(tmp_path / "second", "tt", [3.0, 1.0])
    pooled.main(["tt", str(first), str(second)])
    one = capsys.readouterr().out.splitlines()[-2]
    pooled.main(["tt", str(second), str(first)])
    assert capsys.readouterr().out.splitlines()[-2] == one


def test_other_corners_are_left_out(tmp_path, capsys):
    folder = draw(tmp_path / "draw", "fast_hot", [1.0, 3.0])
    draw(tmp_path / "draw", "tt", [100.0, -100.0])
    assert pooled.main(["fast_hot", str(folder)]) == 0
    assert "pooled_sigma_mv = 1.414" in capsys.readouterr().out


def test_sample_without_offset_fails_and_is_named(tmp_path, capsys):
    folder = draw(tmp_path / "draw", "fast_hot", [1.0, None, -1.0])
    assert pooled.main(["fast_hot", str(folder)]) == 1
    captured = capsys.readouterr()
    assert "pooled_samples = 2 of 3" in captured.out
    assert "fast_hot_sample_2" in captured.err


def test_garbled_offset_fails(tmp_path):
    folder = draw(tmp_path / "draw", "fast_hot", [1.0, "1.2.3"])
    with pytest.raises(pooled.PoolError, match="unparsed"):
        pooled.main(["fast_hot", str(folder)])


def test_folder_without_samples_fails(tmp_path):
    with pytest.raises(pooled.PoolError, match="no samples"):
        pooled.main(["fast_hot", str(tmp_path)])
