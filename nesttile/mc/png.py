"""A tiny pure-Python PNG writer and histogram plot (no matplotlib needed).

    histogram_png(path, values, lines, title, bins=40, lo=None, hi=None)

draws a bar histogram of `values` with vertical marker lines
(`lines`: [(x, (r, g, b), label)]) and labels in a built-in 3x5 pixel font,
and writes an 8-bit RGB PNG (zlib, one IDAT chunk).
"""
import math
import struct
import zlib

# 3x5 font: each glyph is 5 rows of 3 bits
_FONT = {
    "0": "111101101101111", "1": "010110010010111", "2": "111001111100111", "3": "111001111001111",
    "4": "101101111001001", "5": "111100111001111", "6": "111100111101111", "7": "111001010010010",
    "8": "111101111101111", "9": "111101111001111", ".": "000000000000010", "-": "000000111000000",
    " ": "000000000000000", "_": "000000000000111", ":": "000010000010000", "=": "000111000111000",
    "/": "001001010100100", "(": "010100100100010", ")": "010001001001010", "%": "101001010100101",
    "+": "000010111010000", ",": "000000000010100", "x": "000101010101000", "<": "001010100010001",
    ">": "100010001010100", "#": "101111101111101",
}
for _ch, _g in {
    "A": "010101111101101", "B": "110101110101110", "C": "011100100100011", "D": "110101101101110",
    "E": "111100110100111", "F": "111100110100100", "G": "011100101101011", "H": "101101111101101",
    "I": "111010010010111", "J": "001001001101010", "K": "101101110101101", "L": "100100100100111",
    "M": "101111111101101", "N": "110101101101101", "O": "010101101101010", "P": "110101110100100",
    "Q": "010101101110011", "R": "110101110101101", "S": "011100010001110", "T": "111010010010010",
    "U": "101101101101111", "V": "101101101101010", "W": "101101111111101", "X": "101101010101101",
    "Y": "101101010010010", "Z": "111001010100111",
}.items():
    _FONT.setdefault(_ch, _g)


class Canvas:
    def __init__(self, w, h, bg=(255, 255, 255)):
        self.w, self.h = w, h
        self.px = [bytearray(bytes(bg) * w) for _ in range(h)]

    def set(self, x, y, c):
        if 0 <= x < self.w and 0 <= y < self.h:
            self.px[y][3 * x:3 * x + 3] = bytes(c)

    def rect(self, x0, y0, x1, y1, c):
        for y in range(max(0, min(y0, y1)), min(self.h, max(y0, y1) + 1)):
            for x in range(max(0, min(x0, x1)), min(self.w, max(x0, x1) + 1)):
                self.set(x, y, c)

    def text(self, x, y, s, c=(0, 0, 0), scale=2):
        for ch in s.upper():
            g = _FONT.get(ch, _FONT["#"])
            for r in range(5):
                for col in range(3):
                    if g[3 * r + col] == "1":
                        self.rect(x + col * scale, y + r * scale, x + col * scale + scale - 1,
                                  y + r * scale + scale - 1, c)
            x += 4 * scale
        return x

    def png(self):
        raw = b"".join(b"\x00" + bytes(row) for row in self.px)

        def chunk(t, d):
            return struct.pack(">I", len(d)) + t + d + struct.pack(">I", zlib.crc32(t + d) & 0xffffffff)
        return (b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", self.w, self.h, 8, 2, 0, 0, 0))
                + chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b""))


def text_width(s, scale=2):
    return 4 * scale * len(s)


def histogram_png(path, values, lines=(), title="", bins=40, lo=None, hi=None, xlabel=""):
    """Histogram of finite `values`; non-finite values are counted in a
    right-hand overflow bar labelled 'NR' (not resolved)."""
    W, H, L, R, T, B = 640, 360, 50, 20, 40, 50
    fin = [v for v in values if math.isfinite(v)]
    nr = len(values) - len(fin)
    xs = [x for x, _, _ in lines]
    lo = min(fin + xs) if lo is None else lo
    hi = max(fin + xs) if hi is None else hi
    if hi <= lo:
        hi = lo + 1e-9
    pad = 0.05 * (hi - lo)
    lo, hi = lo - pad, hi + pad
    counts = [0] * bins
    for v in fin:
        k = min(bins - 1, max(0, int((v - lo) / (hi - lo) * bins)))
        counts[k] += 1
    top = max(counts + [nr, 1])
    cv = Canvas(W, H)
    pw = W - L - R - (30 if nr else 0)
    ph = H - T - B

    def X(v):
        return L + int(round((v - lo) / (hi - lo) * pw))

    cv.rect(L, T + ph, L + pw, T + ph, (0, 0, 0))
    cv.rect(L, T, L, T + ph, (0, 0, 0))
    for k, n in enumerate(counts):
        if n:
            x0 = L + int(k * pw / bins) + 1
            x1 = L + int((k + 1) * pw / bins) - 1
            cv.rect(x0, T + ph - int(n / top * ph), x1, T + ph - 1, (110, 110, 110))
    if nr:
        x0 = L + pw + 8
        cv.rect(x0, T + ph - int(nr / top * ph), x0 + 18, T + ph - 1, (200, 0, 0))
        cv.text(x0, T + ph + 6, "NR", (200, 0, 0))
    for i, (x, col, lab) in enumerate(lines):
        xp = X(x)
        cv.rect(xp, T, xp + 1, T + ph, col)
        cv.text(min(xp + 4, W - text_width(lab) - 2), T + 4 + 14 * i, lab, col)
    # axis ticks: lo, mid, hi
    for v in (lo + pad, (lo + hi) / 2, hi - pad):
        s = f"{v:.3g}"
        xp = X(v)
        cv.rect(xp, T + ph, xp, T + ph + 4, (0, 0, 0))
        cv.text(xp - text_width(s) // 2, T + ph + 8, s)
    cv.text(L, H - 18, xlabel)
    cv.text(4, T - 2, str(top))
    cv.text(4, T + ph - 10, "0")
    cv.text(L, 10, title)
    with open(path, "wb") as f:
        f.write(cv.png())
    return path
