import os


def run_folder():
    """The run's folder that the sign-off tool hands a post script, or None."""
    return os.environ.get("SIGNOFF_DIR") or None


def emit(figures):
    """Print figures in the form the sign-off tool reads: one "name = number" a line."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
