"""Figure helpers shared by the plot and record generators."""

from sweeps.project import ROOT, SweepError

SIZE = (8, 5)
DPI = 100


def figure(title, fontsize=11):
    # imported here, so that the tests and the sweeps without plots need no matplotlib
    from matplotlib.figure import Figure

    fig = Figure(figsize=SIZE, dpi=DPI)
    axes = fig.subplots()
    axes.set_title(title, fontsize=fontsize)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, name, program):
    """Write doc/NAME without the tool's version stamp, so that a rerun gives the same bytes."""
    fig.tight_layout()
    path = ROOT / "doc" / name
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    if not path.is_file():
        raise SweepError(f"doc/{name}: not written")
    print(f"{program}: wrote doc/{name} ({path.stat().st_size // 1024} kB)")
