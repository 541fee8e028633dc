"""The caption band that names a plot's run."""

import subprocess
import sys

import matplotlib.image
import numpy as np
import pytest

from lewvane import plots

SCRIPT = plots.__file__


def small_png(path, height=40, width=120):
    rows = np.linspace(0.0, 1.0, height)[:, None] * np.ones((1, width))
    image = np.stack([rows, 1.0 - rows, np.full_like(rows, 0.5), np.ones_like(rows)], axis=-1)
    matplotlib.image.imsave(path, image)
    return matplotlib.image.imread(path)


def test_copy_carries_the_band_below_the_plot(tmp_path):
    source, target = tmp_path / "plot.png", tmp_path / "stamped.png"
    before = small_png(source)
    plots.stamp(str(source), str(target), "clean-clone CI run on commit abc1234, model")
    after = matplotlib.image.imread(target)
    assert after.shape == (before.shape[0] + plots.BAND_PX, before.shape[1], 4)
    np.testing.assert_allclose(after[:before.shape[0]], before, atol=1 / 255)
    band = after[before.shape[0]:, :, :3]
    assert band.min() < 0.5 < band.max()
    assert target.read_bytes() != source.read_bytes()


def test_long_caption_is_shrunk_into_the_band(tmp_path):
    source, target = tmp_path / "plot.png", tmp_path / "stamped.png"
    before = small_png(source, width=60)
    plots.stamp(str(source), str(target), "a run named at great length " * 4)
    assert matplotlib.image.imread(target).shape[:2] == (before.shape[0] + plots.BAND_PX, 60)


def test_missing_plot_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.stamp(str(tmp_path / "none.png"), str(tmp_path / "out.png"), "some run, model")
    assert not (tmp_path / "out.png").exists()
    run = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.png"),
                          str(tmp_path / "out.png"), "some run, model"], capture_output=True, text=True)
    assert run.returncode != 0 and "none.png" in run.stderr


def test_empty_caption_fails(tmp_path):
    source = tmp_path / "plot.png"
    small_png(source)
    with pytest.raises(ValueError):
        plots.stamp(str(source), str(tmp_path / "out.png"), "  ")
