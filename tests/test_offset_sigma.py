# ----------------------------------------------------------------------------
# test_offset_sigma.py: offset samples against the model's sigma
# ----------------------------------------------------------------------------
import numpy as np
import pytest

import offset_sigma as tool


def run_folders(tmp_path, offsets, model="raw_sigma_mv = 6.0000"):
    offset = tmp_path / "offset"
    for k, v in enumerate(offsets, 1):
        d = offset / "spec" / "offset" / f"typ_vdd_1.08_sample_{k}"
        d.mkdir(parents=True)
        (d / "run.log").write_text(f"bisection done\noffset_mv = {v}\n")
    d = tmp_path / "model" / "spec" / "model" / "typ_vdd_1.08"
    d.mkdir(parents=True)
    (d / "command.log").write_text(f"g1 = 4.3\n{model}\nyield_pct = 100.00\n")
    return str(offset), str(tmp_path / "model")


def value(lines, name):
    return float([l for l in lines if l.startswith(name + " =")][0].split("=")[1])


def test_known_sigma_mean_and_ratio(tmp_path):
    # -3, -1, 1, 3 and 5: mean 1, sigma sqrt(10) with n - 1
    offsets = [-3.0, -1.0, 1.0, 3.0, 5.0]
    lines = tool.figures(*run_folders(tmp_path, offsets))
    assert value(lines, "offset_samples") == 5
    assert value(lines, "offset_mean_mv") == pytest.approx(1.0)
    assert value(lines, "offset_sigma_mv") == pytest.approx(np.sqrt(10), abs=1e-4)
    assert value(lines, "model_over_samples") == pytest.approx(6.0 / np.sqrt(10), abs=1e-4)


def test_ratio_both_orders(tmp_path):
    small = tool.figures(*run_folders(tmp_path / "a", [-2.0, 2.0], model="raw_sigma_mv = 4.0"))
    large = tool.figures(*run_folders(tmp_path / "b", [-4.0, 4.0], model="raw_sigma_mv = 2.0"))
    assert value(small, "model_over_samples") == pytest.approx(4.0 / np.sqrt(8), abs=1e-4)
    assert value(large, "model_over_samples") == pytest.approx(2.0 / np.sqrt(32), abs=1e-4)


def test_missing_or_garbled_fails(tmp_path):
    offset, model = run_folders(tmp_path, [1.0, 2.0, 3.0])
    (tmp_path / "offset" / "spec" / "offset" / "typ_vdd_1.08_sample_2" / "run.log").write_text("offset_mv = x\n")
    with pytest.raises(tool.CheckError):
        tool.figures(offset, model)
    (tmp_path / "offset" / "spec" / "offset" / "typ_vdd_1.08_sample_2" / "run.log").unlink()
    with pytest.raises(tool.CheckError, match="missing"):
        tool.figures(offset, model)
    for text in ("raw_sigma_mv = nan", "raw_sigma_mv = -6.0", "raw_sigma_mv = 6.0\nraw_sigma_mv = 6.1", "g1 = 4"):
        o, m = run_folders(tmp_path / text.replace(" ", "").replace("\n", "_"), [1.0, 2.0], model=text)
        with pytest.raises(tool.CheckError):
            tool.figures(o, m)
    with pytest.raises(tool.CheckError):
        tool.figures(str(tmp_path / "none"), model)
    assert tool.main(["offset_sigma.py", str(tmp_path / "none"), model]) == 1
