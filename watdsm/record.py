"""The commit that a generated record was made at."""

import subprocess


def revision(root, outputs):
    """HEAD's short hash, with a mark when tracked files other than the record's own outputs differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                          check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                              *(f":!{path}" for path in outputs)], cwd=root, capture_output=True, text=True,
                             check=True).stdout.strip()
    return f"{head} with uncommitted changes" if changed else head
