"""A tiny line-chart writer to PNG without matplotlib: the chart is drawn as
klayout.db polygons (lines as paths, text from KLayout's built-in
TextGenerator), each colour rasterised with Region.rasterize (area coverage
per pixel, i.e. anti-aliased) and written as an 8-bit RGB PNG with zlib.

    chart(path, panels, title)      panels: [dict(title, xlabel, ylabel, series, logx)]
    series: [dict(label, colour (r, g, b), width px, points [(x, y)])]
"""
import math
import struct
import zlib

import klayout.db as db

S = 100                 # drawing units per pixel
BLACK, GREY, LIGHT = (0, 0, 0), (120, 120, 120), (225, 225, 225)
PALETTE = [(31, 119, 180), (214, 39, 40), (44, 160, 44), (148, 103, 189), (255, 127, 14), (23, 190, 207)]


class PlotError(ValueError):
    """Nothing or nonsense to plot."""


def write_png(path, width, height, rows):
    """rows: height lists of width (r, g, b) tuples, top row first."""
    raw = b"".join(b"\x00" + bytes(c for px in row for c in px) for row in rows)

    def chunk(tag, data):
        return struct.pack(">I", len(data)) + tag + data + struct.pack(">I", zlib.crc32(tag + data) & 0xFFFFFFFF)
    png = (b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", width, height, 8, 2, 0, 0, 0))
           + chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b""))
    with open(path, "wb") as f:
        f.write(png)
    return path


def read_png_size(path):
    """(width, height) from a PNG header; PlotError if it is not a PNG."""
    with open(path, "rb") as f:
        head = f.read(24)
    if head[:8] != b"\x89PNG\r\n\x1a\n" or head[12:16] != b"IHDR":
        raise PlotError(f"{path} is not a PNG file")
    return struct.unpack(">II", head[16:24])


class Canvas:
    def __init__(self, width, height):
        self.w, self.h = width, height
        self.layers = {}           # colour -> Region (drawing units, y up)
        self._tg = db.TextGenerator.default_generator()

    def _reg(self, colour):
        return self.layers.setdefault(tuple(colour), db.Region())

    def line(self, pts, colour, width=1.0):
        if len(pts) < 2:
            return
        p = db.DPath([db.DPoint(x * S, y * S) for x, y in pts], width * S, width * S / 2, width * S / 2, True)
        self._reg(colour).insert(db.Path.from_dpath(p).polygon())

    def rect(self, x0, y0, x1, y1, colour):
        self._reg(colour).insert(db.Box(int(x0 * S), int(y0 * S), int(x1 * S), int(y1 * S)))

    def text(self, s, x, y, size=11, colour=BLACK, anchor="left"):
        """Text of cap height ~size px with its baseline-left (or centre/right) at (x, y)."""
        r = self._tg.text(s, 1.0 / S, size / 0.8)      # generator glyph height 0.8 of the target
        b = r.bbox()
        dx = {"left": 0, "centre": -b.width() / 2, "right": -b.width()}[anchor]
        r = r.moved(int(dx) + int(x * S), int(y * S))
        self._reg(colour).insert(r)

    def save(self, path):
        img = [[[255.0, 255.0, 255.0] for _ in range(self.w)] for _ in range(self.h)]
        for colour, reg in self.layers.items():
            cov = reg.merged().rasterize(db.Point(0, 0), db.Vector(S, S), self.w, self.h)
            for y in range(self.h):
                row, crow = img[self.h - 1 - y], cov[y]
                for x in range(self.w):
                    a = crow[x] / (S * S)
                    if a > 0:
                        px = row[x]
                        for k in range(3):
                            px[k] = px[k] * (1 - a) + colour[k] * a
        rows = [[tuple(int(round(min(255, max(0, c)))) for c in px) for px in row] for row in img]
        return write_png(path, self.w, self.h, rows)


def _ticks(lo, hi, n=6):
    """Round tick values from <= lo to >= hi, at most about n steps."""
    if hi <= lo:
        hi = lo + 1.0
    step = 10 ** math.floor(math.log10((hi - lo) / n))
    for m in (1, 2, 2.5, 5, 10):
        if (hi - lo) / (step * m) <= n:
            step *= m
            break
    k0, k1 = math.floor(lo / step + 1e-9), math.ceil(hi / step - 1e-9)
    return [round(k * step, 10) for k in range(k0, k1 + 1)], step


def _fmt(v):
    return f"{v:g}"


def panel(cv, box, p):
    """Draw one panel (dict: title, xlabel, ylabel, series, logx) in box (x0, y0, x1, y1) px."""
    x0, y0, x1, y1 = box
    pts = [pt for s in p["series"] for pt in s["points"]]
    if not pts:
        raise PlotError(f"panel {p.get('title', '')!r}: no points")
    if any(not (math.isfinite(x) and math.isfinite(y)) for x, y in pts):
        raise PlotError(f"panel {p.get('title', '')!r}: non-finite point")
    logx = p.get("logx", False)
    if logx and any(x <= 0 for x, _ in pts):
        raise PlotError(f"panel {p.get('title', '')!r}: log x axis needs x > 0")
    fx = (lambda v: math.log2(v)) if logx else (lambda v: v)
    xs, ys = [fx(x) for x, _ in pts], [y for _, y in pts]
    ymin, ymax = min(ys + [0.0]), max(ys + [0.0])
    pad = 0.05 * (ymax - ymin or 1.0)
    yt, _ = _ticks(ymin - (pad if ymin < 0 else 0), ymax + (pad if ymax > 0 else 0))
    ylo, yhi = yt[0], yt[-1]
    xlo, xhi = min(xs), max(xs)
    if xhi == xlo:
        xhi = xlo + 1
    def X(v):
        return x0 + (fx(v) - xlo) / (xhi - xlo) * (x1 - x0)

    def Y(v):
        return y0 + (v - ylo) / (yhi - ylo) * (y1 - y0)
    for t in yt:
        cv.line([(x0, Y(t)), (x1, Y(t))], LIGHT, 1)
        cv.text(_fmt(t), x0 - 6, Y(t) - 4, 10, GREY, "right")
    xticks = sorted({x for x, _ in pts})
    for t in xticks:
        cv.line([(X(t), y0), (X(t), y0 - 4)], GREY, 1)
        cv.text(_fmt(t), X(t), y0 - 17, 10, GREY, "centre")
    if ylo < 0 < yhi:
        cv.line([(x0, Y(0)), (x1, Y(0))], GREY, 1)
    cv.line([(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)], BLACK, 1)
    cv.text(p.get("title", ""), (x0 + x1) / 2, y1 + 24, 12, BLACK, "centre")
    cv.text(p.get("xlabel", ""), (x0 + x1) / 2, y0 - 34, 11, BLACK, "centre")
    cv.text(p.get("ylabel", ""), x0, y1 + 8, 10, GREY, "left")
    for s in p["series"]:
        q = [(X(x), Y(y)) for x, y in sorted(s["points"])]
        cv.line(q, s["colour"], s.get("width", 2))
        for x, y in q:
            cv.rect(x - 2, y - 2, x + 2, y + 2, s["colour"])


def chart(path, panels, title="", legend=(), width=1000, height=480):
    """Panels side by side, a title on top and a legend row at the bottom
    (legend: [(label, colour, width)])."""
    if not panels:
        raise PlotError("no panels to plot")
    cv = Canvas(width, height)
    n = len(panels)
    left, right, bottom, top = 70, 20, 110, 70
    gap = 80
    pw = (width - left - right - gap * (n - 1)) / n
    for k, p in enumerate(panels):
        x0 = left + k * (pw + gap)
        panel(cv, (x0, bottom, x0 + pw, height - top), p)
    cv.text(title, width / 2, height - 22, 13, BLACK, "centre")
    x, y = left, 30
    for label, colour, w in legend:
        cv.line([(x, y + 4), (x + 26, y + 4)], colour, w)
        cv.text(label, x + 32, y, 10, BLACK)
        x += 32 + 7 * len(label) + 24
        if x > width - 200:
            x, y = left, y - 18
    return cv.save(path)
