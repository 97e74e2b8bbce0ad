import pytest

import plots


def vco_log(bands):
    return "\n".join(f"band {band}: {2.9 + band * 0.03:.5f} {2.95 + band * 0.03:.5f} {3.0 + band * 0.03:.5f} GHz, "
                     f"K_VCO 120 100 MHz/V" for band in bands)


def test_tuning_points_reads_every_band(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise before\n" + vco_log(range(16)) + "\nnoise after\n")
    points = plots.tuning_points(log)
    assert points[0] == (2.9, 2.95, 3.0)
    assert points[15] == pytest.approx((3.35, 3.40, 3.45))


def test_tuning_points_with_a_band_missing_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(vco_log(range(15)))
    with pytest.raises(SystemExit):
        plots.tuning_points(log)
