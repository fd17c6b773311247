"""Largest change per cell between two Liberty files of ours (e.g. a commit's
lib/ file and today's), for closing notes:

    python -m nesttile.views.libdiff OLD.lib NEW.lib

Per cell: the largest relative change of any delay/transition table entry
present in both (with its key), and the timing arcs only one file has.
"""
import sys

from nesttile.views.liberty import _flatten, parse_liberty


def diff(old_text, new_text):
    fa, fb = _flatten(parse_liberty(old_text)), _flatten(parse_liberty(new_text))
    out = {}
    for k in set(fa) | set(fb):
        if len(k) != 7 or k[2] != "timing":
            continue
        cell = k[0]
        d = out.setdefault(cell, dict(largest=0.0, key=None, old=None, new=None, added=set(), removed=set(),
                                      delay=0.0, delay_key=None))
        if k not in fa:
            d["added"].add(f"{k[3]}->{k[1]}")
            continue
        if k not in fb:
            d["removed"].add(f"{k[3]}->{k[1]}")
            continue
        a, b = fa[k], fb[k]
        rel = (b - a) / a if a else 0.0
        if abs(rel) > abs(d["largest"]):
            d.update(largest=rel, key=f"{k[3]}->{k[1]} {k[4]}[{k[5]}][{k[6]}]", old=a, new=b)
        if k[4].startswith("cell_") and abs(rel) > abs(d["delay"]):
            d.update(delay=rel, delay_key=f"{k[3]}->{k[1]} {k[4]}[{k[5]}][{k[6]}] ({a} -> {b})")
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        d = diff(open(argv[0]).read(), open(argv[1]).read())
    except OSError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print("| cell | largest delay change | delay entry (old -> new ns) | largest change of any timing entry | "
          "entry (old -> new ns) | arcs added | arcs removed |")
    print("|---|---|---|---|---|---|---|")
    for cell in sorted(d):
        x = d[cell]
        print(f"| {cell} | {x['delay']:+.1%} | {x['delay_key'] or '-'} | {x['largest']:+.1%} | "
              f"{x['key'] or '-'} ({x['old']} -> {x['new']}) | "
              f"{len(x['added'])}: {', '.join(sorted(x['added'])) or '-'} | {', '.join(sorted(x['removed'])) or '-'} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
