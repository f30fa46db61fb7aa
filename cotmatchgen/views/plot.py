"""plot: the project's pictures with matplotlib, off screen (the Agg backend, no display).

matplotlib is pinned in pyproject.toml and installed by `make deps`, as klayout is. Every
figure is written as PNG at a fixed size and resolution, so that a rebuilt picture differs from
the committed one only where its data differ.
"""

from __future__ import annotations

from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402

DPI = 100
# nine distinguishable colours, one per DH (matplotlib's tab10 without its grey)
PALETTE = ("#1f77b4", "#ff7f0e", "#2ca02c", "#d62728", "#9467bd", "#8c564b", "#e377c2",
           "#bcbd22", "#17becf")


def colour(k: int) -> str:
    return PALETTE[k % len(PALETTE)]


def figure(width_in: float, height_in: float, rows: int = 1):
    """(figure, axes) of `rows` panels one above the other sharing x, with a grid."""
    fig, axs = plt.subplots(rows, 1, figsize=(width_in, height_in), dpi=DPI, sharex=rows > 1,
                            squeeze=False)
    axes = [a[0] for a in axs]
    for ax in axes:
        ax.grid(True, color="#d7d7d7", linewidth=0.6)
    return fig, (axes if rows > 1 else axes[0])


def row_of(n: int, width_in: float, height_in: float):
    """(figure, axes) of n panels side by side, each with a grid."""
    fig, axs = plt.subplots(1, n, figsize=(width_in, height_in), dpi=DPI, squeeze=False)
    axes = list(axs[0])
    for ax in axes:
        ax.grid(True, color="#d7d7d7", linewidth=0.6)
    return fig, axes


def save(fig, path: str | Path) -> Path:
    """Write the figure as PNG (no time stamp in the file) and close it."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    return path
