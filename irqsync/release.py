"""Cut a release: tag HEAD `v<x.y.z>`, but only when the list of figures not yet met, as committed in
HEAD (reports/not_met.md), holds no row.

    python -m irqsync.release --version 1.2.0 [--repo PATH]      # make release VERSION=1.2.0

The list is read from the commit being tagged, not the work tree, so a row deleted but not committed
does not open the way. Bad input, a refusal or a failed tag: one line, non-zero exit.
"""
from __future__ import annotations

import argparse
import re
import subprocess
import sys
from pathlib import Path

from irqsync import notmet

LIST = "reports/not_met.md"          # inside the repository being tagged
VERSION = re.compile(r"\d+\.\d+\.\d+")


class OneLine(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"error: {message} (usage: make release VERSION=x.y.z)\n")


def git(repo: Path, *args: str) -> subprocess.CompletedProcess:
    return subprocess.run(["git", "-C", str(repo), *args], capture_output=True, text=True)


def first_line(text: str) -> str:
    return next((ln.strip() for ln in text.splitlines() if ln.strip()), "")


def committed_list(repo: Path) -> str:
    """The list as committed in HEAD; raises ValueError with git's one-line reason."""
    p = git(repo, "show", f"HEAD:{LIST}")
    if p.returncode:
        raise ValueError(f"cannot read {LIST} from HEAD of {repo}: {first_line(p.stderr)}")
    return p.stdout


def release(version: str, repo: Path) -> tuple[int, str]:
    """(exit status, the one line to print)."""
    if not VERSION.fullmatch(version):
        return 2, f"error: VERSION must be x.y.z (three numbers), got {version!r}"
    try:
        n = notmet.count(committed_list(repo))
    except ValueError as e:
        return 2, f"error: {e}"
    if n:
        return 1, (f"release v{version} refused: {LIST} lists {n} figure(s) or gate(s) not yet met "
                   "(python -m irqsync.notmet)")
    p = git(repo, "tag", "-a", f"v{version}", "-m", f"irqsync-macro v{version}: {LIST} holds no row")
    if p.returncode:
        return 1, f"error: git tag v{version}: {first_line(p.stderr)}"
    return 0, f"tagged v{version} at {git(repo, 'rev-parse', '--short', 'HEAD').stdout.strip()}"


def main(argv=None) -> int:
    ap = OneLine(description=__doc__.split("\n")[0])
    ap.add_argument("--version", required=True)
    ap.add_argument("--repo", type=Path, default=notmet.ROOT)
    a = ap.parse_args(argv)
    status, line = release(a.version, a.repo)
    print(line, file=sys.stderr if status else sys.stdout)
    return status


if __name__ == "__main__":
    sys.exit(main())
