from pathlib import Path

from etalonlib.records import read_json

FIGURES = {"far_delay": "far-end delay", "far_slew": "far-end 20-80 slew"}
MARKERS = {"rc_line": "o", "two_slope": "^"}


def draw(study_path, folder):
    """Error against the shielding factor, one figure per method, for each far-end figure."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    rows = read_json(study_path, "Ceff study")["rows"]
    if not rows:
        raise ValueError(f"{study_path}: the study holds no case")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    methods = sorted({name for row in rows for name in row["methods"]})
    written = []
    for method in methods:
        figure, axes = pyplot.subplots(1, 2, figsize=(11, 4.2), sharex=True)
        for axis, (name, label) in zip(axes, FIGURES.items()):
            for kind, marker in MARKERS.items():
                points = [(row["shielding"], 100 * row["methods"][method][name]["relative"]) for row in rows
                          if row["kind"] == kind and "unvalued" not in row["methods"][method]]
                if points:
                    axis.scatter(*zip(*points), s=12, marker=marker, label=kind, alpha=0.7)
            axis.axhspan(-5, 5, color="0.9", zorder=0)
            axis.set_xscale("log")
            axis.set_xlabel("shielding factor S = R C2 / T")
            axis.set_ylabel(f"{label} error, %")
            axis.legend()
        figure.suptitle(f"{method} against the transistor run")
        figure.tight_layout()
        path = folder / f"ceff_{method.replace(' ', '_')}.png"
        figure.savefig(path, dpi=110)
        pyplot.close(figure)
        written.append(path)
    return written
