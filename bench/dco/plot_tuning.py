import sys
import struct
import zlib

import numpy as np

# 3x5 glyphs, rows top to bottom, three bits a row
GLYPHS = {
    "0": "111101101101111", "1": "010110010010111", "2": "111001111100111",
    "3": "111001111001111", "4": "101101111001001", "5": "111100111001111",
    "6": "111100111101111", "7": "111001001001001", "8": "111101111101111",
    "9": "111101111001111", " ": "000000000000000", "-": "000000111000000",
    "A": "010101111101101", "B": "110101110101110", "C": "111100100100111",
    "D": "110101101101110", "E": "111100110100111", "F": "111100110100100",
    "H": "101101111101101", "I": "111010010010111", "K": "101101110101101",
    "M": "101111111101101", "N": "110101101101101", "O": "111101101101111",
    "R": "110101110101101", "T": "111010010010010", "U": "101101101101111",
    "V": "101101101101010", "Z": "111001010100111", "S": "011100010001110", "G": "011100101101011",
    "L": "100100100100111", "P": "110101110100100", "(": "010100100100010",
    ")": "010001001001010", ",": "000000000010100",
}

WIDTH, HEIGHT = 900, 600
LEFT, RIGHT, TOP, BOTTOM = 90, 30, 40, 70


def text(image, x, y, string, scale=2, color=(0, 0, 0)):
    for character in string.upper():
        glyph = GLYPHS.get(character, GLYPHS[" "])
        for row in range(5):
            for column in range(3):
                if glyph[row * 3 + column] == "1":
                    image[y + row * scale:y + (row + 1) * scale,
                          x + column * scale:x + (column + 1) * scale] = color
        x += 4 * scale


def line(image, x0, y0, x1, y1, color, width=1):
    steps = int(max(abs(x1 - x0), abs(y1 - y0))) + 1
    for t in np.linspace(0.0, 1.0, steps):
        x = int(round(x0 + t * (x1 - x0)))
        y = int(round(y0 + t * (y1 - y0)))
        image[max(y - width // 2, 0):y + width // 2 + 1, max(x - width // 2, 0):x + width // 2 + 1] = color


def write_png(path, image):
    raw = b"".join(b"\x00" + image[row].tobytes() for row in range(image.shape[0]))

    def chunk(kind, data):
        body = kind + data
        return struct.pack(">I", len(data)) + body + struct.pack(">I", zlib.crc32(body) & 0xFFFFFFFF)

    header = struct.pack(">IIBBBBB", image.shape[1], image.shape[0], 8, 2, 0, 0, 0)
    with open(path, "wb") as handle:
        handle.write(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header)
                     + chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b""))


def main():
    table = np.loadtxt(sys.argv[1], ndmin=2)
    image = np.full((HEIGHT, WIDTH, 3), 255, dtype=np.uint8)
    f_low = np.floor(table[:, 2].min() / 100e6) * 100
    f_high = np.ceil(table[:, 2].max() / 100e6) * 100

    def to_pixel(fine, mhz):
        x = LEFT + fine / 63.0 * (WIDTH - LEFT - RIGHT)
        y = HEIGHT - BOTTOM - (mhz - f_low) / (f_high - f_low) * (HEIGHT - TOP - BOTTOM)
        return x, y

    # GRID AND AXES
    for mhz in np.arange(f_low, f_high + 1, 100):
        x0, y = to_pixel(0, mhz)
        x1, _ = to_pixel(63, mhz)
        line(image, x0, y, x1, y, (225, 225, 225))
        text(image, LEFT - 50, int(y) - 5, "%d" % mhz)
    for fine in (0, 16, 32, 48, 63):
        x, y0 = to_pixel(fine, f_low)
        _, y1 = to_pixel(fine, f_high)
        line(image, x, y0, x, y1, (225, 225, 225))
        text(image, int(x) - 8, HEIGHT - BOTTOM + 10, "%d" % fine)
    for mhz in (500, 750):
        x0, y = to_pixel(0, mhz)
        x1, _ = to_pixel(63, mhz)
        line(image, x0, y, x1, y, (200, 60, 60), width=2)
    line(image, LEFT, TOP, LEFT, HEIGHT - BOTTOM, (0, 0, 0))
    line(image, LEFT, HEIGHT - BOTTOM, WIDTH - RIGHT, HEIGHT - BOTTOM, (0, 0, 0))
    text(image, WIDTH // 2 - 60, HEIGHT - 35, "FINE CODE")
    text(image, 10, 12, "F (MHZ), BANDS 0 TO 15, TRK 0")

    # ONE LINE A BAND
    for band in np.unique(table[:, 0]).astype(int):
        rows = table[table[:, 0] == band]
        rows = rows[np.argsort(rows[:, 1])]
        shade = int(200 * band / 15)
        color = (shade // 3, 60 + shade // 2, 220 - shade)
        for (fine0, f0), (fine1, f1) in zip(rows[:-1, 1:3], rows[1:, 1:3]):
            x0, y0 = to_pixel(fine0, f0 / 1e6)
            x1, y1 = to_pixel(fine1, f1 / 1e6)
            line(image, x0, y0, x1, y1, color, width=3)
        x, y = to_pixel(rows[-1, 1], rows[-1, 2] / 1e6)
        text(image, int(x) + 4 - 30, int(y) - 12, "%d" % band, scale=2, color=color)

    write_png(sys.argv[2], image)


if __name__ == "__main__":
    main()
