import os
import sys


def run_folder():
    """The run's folder that the sign-off tool hands a post script, or None."""
    return os.environ.get("SIGNOFF_DIR") or None


def emit(figures):
    """Print figures in the form the sign-off tool reads: one "name = number" a line."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def report(name, compute, errors):
    """Print the figures that compute makes from the run's folder, or the error that stops it.

    Returns the script's exit status: 0 with figures, 1 when the folder is not given or compute
    raises one of errors.
    """
    folder = run_folder()
    if folder is None:
        print(f"{name}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    return command(name, lambda: compute(folder), errors)


def command(name, compute, errors):
    """Print the figures that compute makes, or the error that stops it; returns the exit status."""
    try:
        figures = compute()
    except errors as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    emit(figures)
    return 0
