import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def git(*args, root=ROOT):
    result = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"git {' '.join(args)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def revision(page, root=ROOT):
    """The commit a page is made at, or the working tree on top of it when a tracked file other
    than the page itself differs from that commit."""
    head = git("rev-parse", "--short", "HEAD", root=root)
    changed = [line for line in git("status", "--porcelain", "--untracked-files=no",
                                    root=root).splitlines()
               if not line.endswith(str(page))]
    return f"the working tree on top of commit {head}" if changed else f"commit {head}"


def table(header, rows):
    """A reStructuredText simple table."""
    header = [str(cell) for cell in header]
    rows = [[str(cell) for cell in row] for row in rows]
    for row in rows:
        if len(row) != len(header):
            raise ValueError(f"a table row holds {len(row)} cells under {len(header)} headings")
    widths = [max(len(header[column]), *(len(row[column]) for row in rows))
              for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule, *map(line, rows), rule, ""])


def literal(text):
    return "::\n\n" + "\n".join("    " + line for line in text.splitlines()) + "\n"
