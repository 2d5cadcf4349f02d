"""Figure size and output shared by the record scripts."""

import io
import os

import matplotlib
from PIL import Image

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIZE = (6.4, 4.0)                 # 640 x 400 px at DPI
DPI = 100
COLOURS = 64


def figure(columns=1):
    fig, axes = plt.subplots(1, columns, figsize=SIZE, dpi=DPI)
    return fig, axes


def save(fig, output, name):
    os.makedirs(output, exist_ok=True)
    path = os.path.join(output, f"{name}.png")
    fig.tight_layout()
    # Save with a palette, because antialiased lines of 30 samples made a full-colour PNG
    # of about 140 kB.
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    plt.close(fig)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=COLOURS).save(path, optimize=True)
    return path


def write_csv(output, name, comments, header, rows):
    """A record's CSV: comment lines (the first names input and commit), a header, the rows."""
    os.makedirs(output, exist_ok=True)
    path = os.path.join(output, f"{name}.csv")
    with open(path, "w") as handle:
        for comment in comments:
            handle.write(comment if comment.startswith("#") else f"# {comment}")
            handle.write("\n")
        handle.write(",".join(header) + "\n")
        for row in rows:
            handle.write(",".join(str(value) for value in row) + "\n")
    return path
