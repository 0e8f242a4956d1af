"""Plot helpers"""


def pyplot():
    """Return matplotlib's pyplot on the file backend."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, png, metadata):
    """Write a figure to its PNG with the generator's note and close it."""
    import matplotlib.pyplot as plt
    figure.tight_layout()
    figure.savefig(png, metadata=metadata)
    plt.close(figure)
    print(f"wrote {png}")
