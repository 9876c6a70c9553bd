import os
import sys


class SampleError(Exception):
    pass


def path_from(argv, given_at, default_name):
    # A post script reads the file that its deck wrote in the run's folder.
    if len(argv) > given_at:
        return argv[given_at]
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), default_name)


def report(script, path, compute):
    """Prints the figures that compute() finds in the samples file, or fails."""
    try:
        with open(path) as samples:
            result = compute(samples)
    except (OSError, SampleError) as error:
        sys.exit(f"{script}: {error}")
    print_figures(result)


def print_figures(result):
    """Each figure as the line 'name = value' that signoff reads."""
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
