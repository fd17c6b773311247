"""The ledger of figures not yet met (FIGURES.md at the repository root).

One markdown table, one row per figure the project targets and does not yet
meet.  CI prints it (`python -m nesttile.ledger print`), `make release`
refuses while it holds a row (`python -m nesttile.ledger release-check`).
A malformed ledger is an error naming the line, never a silent pass.
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PATH = os.path.join(ROOT, "FIGURES.md")
COLUMNS = ["id", "what", "target", "measured", "command", "date", "issue"]
_ID = re.compile(r"^[a-z0-9][a-z0-9_.-]*$")
_DATE = re.compile(r"^\d{4}-\d{2}-\d{2}$")


class LedgerError(ValueError):
    pass


def _cells(line):
    s = line.strip()
    if not (s.startswith("|") and s.endswith("|")):
        return None
    return [c.strip() for c in s[1:-1].split("|")]


def read(path=PATH):
    """Rows of the ledger as dicts (column -> text).  Raises LedgerError on any
    malformed line: wrong header, wrong column count, empty field, bad id or
    date, duplicate id."""
    if not os.path.exists(path):
        raise LedgerError(f"ledger file {path} not found")
    rows, header, seen = [], None, set()
    for n, line in enumerate(open(path, encoding="utf-8").read().splitlines(), 1):
        cells = _cells(line)
        if cells is None:
            if header is not None and line.strip():
                raise LedgerError(f"{path}:{n}: text after the table: {line.strip()[:60]!r}")
            continue
        if header is None:
            if [c.lower() for c in cells] != COLUMNS:
                raise LedgerError(f"{path}:{n}: header must be | {' | '.join(COLUMNS)} |, got {cells}")
            header = cells
            continue
        if all(set(c) <= set("-: ") for c in cells):
            continue                                   # the |---|---| separator
        if len(cells) != len(COLUMNS):
            raise LedgerError(f"{path}:{n}: {len(cells)} columns, expected {len(COLUMNS)}")
        row = dict(zip(COLUMNS, cells))
        empty = [k for k, v in row.items() if not v]
        if empty:
            raise LedgerError(f"{path}:{n}: empty field(s) {', '.join(empty)}")
        if not _ID.match(row["id"]):
            raise LedgerError(f"{path}:{n}: id {row['id']!r} is not kebab-case")
        if row["id"] in seen:
            raise LedgerError(f"{path}:{n}: duplicate id {row['id']!r}")
        if not _DATE.match(row["date"]):
            raise LedgerError(f"{path}:{n}: date {row['date']!r} is not YYYY-MM-DD")
        seen.add(row["id"])
        rows.append(row)
    if header is None:
        raise LedgerError(f"{path}: no table with header | {' | '.join(COLUMNS)} |")
    return rows


def render(rows):
    if not rows:
        return "figures not yet met: none"
    out = [f"figures not yet met: {len(rows)} row(s) (FIGURES.md)"]
    for r in rows:
        out.append(f"  - {r['id']}: {r['what']}: target {r['target']}, measured {r['measured']} "
                   f"[{r['command']}, {r['date']}, issue {r['issue']}]")
    return "\n".join(out)


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    cmd = argv.pop(0) if argv else "print"
    path = argv[0] if argv else PATH
    try:
        rows = read(path)
    except LedgerError as e:
        print(f"ledger: error: {e}", file=sys.stderr)
        return 2
    if cmd == "print":
        print(render(rows))
        return 0
    if cmd == "release-check":
        if rows:
            print("release refused: the ledger of figures not yet met holds "
                  f"{len(rows)} row(s): " + ", ".join(r["id"] for r in rows), file=sys.stderr)
            return 1
        print("release-check: the ledger is empty")
        return 0
    print(f"ledger: unknown command {cmd!r} (print | release-check)", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
