"""A plot copied into the documents, with the name of its run in a band below it."""

import argparse
import sys

import numpy as np

BAND_PX = 22
FONT_PT = 8.0
MARGIN_PX = 6


def _rgba(image):
    """The image as float RGBA in 0..1, whatever PNG mode it was read in."""
    image = np.asarray(image, dtype=float)
    if image.ndim == 2:
        image = np.stack([image] * 3, axis=-1)
    if image.shape[-1] == 3:
        image = np.concatenate([image, np.ones(image.shape[:2] + (1,))], axis=-1)
    return image


def _band(width, caption):
    """A white band of width x BAND_PX pixels with the caption in black, shrunk to fit."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig = plt.figure(figsize=(width / 100.0, BAND_PX / 100.0), dpi=100, facecolor="white")
    text = fig.text(MARGIN_PX / width, 0.5, caption, fontsize=FONT_PT, va="center", ha="left")
    fig.canvas.draw()
    room = width - 2 * MARGIN_PX
    extent = text.get_window_extent().width
    if extent > room:
        text.set_fontsize(FONT_PT * room / extent)
        fig.canvas.draw()
    band = np.asarray(fig.canvas.buffer_rgba(), dtype=float) / 255.0
    plt.close(fig)

    # the canvas may round its size by a pixel
    out = np.ones((BAND_PX, width, 4))
    rows, columns = min(BAND_PX, band.shape[0]), min(width, band.shape[1])
    out[:rows, :columns] = band[:rows, :columns]
    return out


def stamp(source, target, caption):
    """Copy the PNG at source to target with the caption in a band below it; returns target."""
    import matplotlib.image

    if not caption.strip():
        raise ValueError("the caption naming the plot's run is empty")
    image = _rgba(matplotlib.image.imread(source))
    band = _band(image.shape[1], caption)
    matplotlib.image.imsave(target, np.clip(np.concatenate([image, band]), 0.0, 1.0))
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="PNG in a run folder")
    parser.add_argument("target", help="PNG to write, as a rule under doc/plots")
    parser.add_argument("caption", help="the run that made the plot, and model, transistors or "
                                        "extracted")
    args = parser.parse_args(argv)
    try:
        stamp(args.source, args.target, args.caption)
    except (OSError, ValueError) as err:
        sys.exit(f"plots: {err}")
    print(f"{args.target} from {args.source}: {args.caption}")


if __name__ == "__main__":
    main()
