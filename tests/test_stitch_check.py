import importlib.util
import json
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent.parent / "benches" / "stitch_check.py"
spec = importlib.util.spec_from_file_location("stitch_check", SCRIPT)
stitch_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stitch_check)


def write(path, codes, chunks):
    path.write_text(json.dumps({"cycles": 9, "samples": len(codes), "codes": codes, "chunks": chunks}))
    return path


def test_equal_records_pass(tmp_path, capsys):
    codes = [16, 27, 30, 22, 9, 2]
    status = stitch_check.main(write(tmp_path / "a.json", codes, 2), write(tmp_path / "b.json", codes, 1))
    assert status == 0
    assert "differing_samples = 0" in capsys.readouterr().out


def test_one_differing_sample_is_named(tmp_path, capsys):
    stitched = [16, 27, 30, 22, 9, 2]
    continuous = [16, 27, 29, 22, 9, 2]
    status = stitch_check.main(write(tmp_path / "a.json", stitched, 2), write(tmp_path / "b.json", continuous, 1))
    out = capsys.readouterr().out
    assert status == 1
    assert "differing_samples = 1" in out
    assert "sample 2: stitched 30, continuous 29" in out


def test_records_of_different_length_fail(tmp_path):
    with pytest.raises(SystemExit, match="differ in length"):
        stitch_check.main(write(tmp_path / "a.json", [1, 2, 3, 4], 2), write(tmp_path / "b.json", [1, 2, 3], 1))


def test_missing_or_garbled_record_fails(tmp_path):
    good = write(tmp_path / "a.json", [1, 2], 2)
    with pytest.raises(SystemExit, match="cannot read"):
        stitch_check.main(good, tmp_path / "absent.json")
    (tmp_path / "bad.json").write_text("{codes: [1, 2")
    with pytest.raises(SystemExit, match="cannot read"):
        stitch_check.main(good, tmp_path / "bad.json")
    (tmp_path / "empty.json").write_text(json.dumps({"codes": []}))
    with pytest.raises(SystemExit, match="holds no codes"):
        stitch_check.main(good, tmp_path / "empty.json")
