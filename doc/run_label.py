# ------------------------------------------------------------------------------
# run_label.py    words that name the sign-off run of a spec folder
# ------------------------------------------------------------------------------

import os
import subprocess


class RunLabelError(RuntimeError):
    pass


def run_label(spec, given=None):
    """Given words, or the commit of the checkout that holds SPEC/../../../.."""
    if given:
        return given
    root = os.path.normpath(os.path.join(os.path.abspath(spec), *[os.pardir] * 4))
    try:
        commit = subprocess.run(["git", "-C", root, "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "--no-optional-locks", "-C", root, "status", "--porcelain",
                                  "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise RunLabelError(f"no commit found for {root}; name the run with --run") from None
    return f"sign-off run of {commit}{' with local changes' if changed else ''}"
