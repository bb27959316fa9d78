import struct
import zlib

SIGNATURE = b'\x89PNG\r\n\x1a\n'

# 3 by 5 glyphs, a row of three bits for each line
GLYPHS = {
    '0': '111 101 101 101 111', '1': '010 110 010 010 111', '2': '111 001 111 100 111',
    '3': '111 001 111 001 111', '4': '101 101 111 001 001', '5': '111 100 111 001 111',
    '6': '111 100 111 101 111', '7': '111 001 001 001 001', '8': '111 101 111 101 111',
    '9': '111 101 111 001 111', '.': '000 000 000 000 010', '-': '000 000 111 000 000',
    '+': '000 010 111 010 000', '=': '000 111 000 111 000', '%': '101 001 010 100 101',
    ' ': '000 000 000 000 000', 'A': '010 101 111 101 101', 'B': '110 101 110 101 110',
    'C': '011 100 100 100 011', 'E': '111 100 111 100 111', 'G': '011 100 101 101 011',
    'H': '101 101 111 101 101', 'I': '111 010 010 010 111', 'M': '101 111 111 101 101',
    'N': '110 101 101 101 101', 'P': '110 101 110 100 100', 'S': '011 100 010 001 110',
    'T': '111 010 010 010 010',
}


class Canvas:
    def __init__(self, width, height, colour=(255, 255, 255)):
        self.width, self.height = width, height
        self.pixels = bytearray(bytes(colour) * width * height)

    def box(self, left, top, right, bottom, colour):
        left, right = max(0, min(left, right)), min(self.width, max(left, right))
        top, bottom = max(0, min(top, bottom)), min(self.height, max(top, bottom))
        if left >= right:
            return
        span = bytes(colour) * (right - left)
        for y in range(top, bottom):
            start = 3 * (y * self.width + left)
            self.pixels[start:start + len(span)] = span

    def text(self, left, top, words, colour=(0, 0, 0), scale=2):
        for index, character in enumerate(words.upper()):
            if character not in GLYPHS:
                raise ValueError(f'no glyph for "{character}"')
            for row, bits in enumerate(GLYPHS[character].split()):
                for column, bit in enumerate(bits):
                    if bit == '1':
                        x = left + (4 * index + column) * scale
                        y = top + row * scale
                        self.box(x, y, x + scale, y + scale, colour)

    def encode(self):
        stride = 3 * self.width
        raw = b''.join(b'\x00' + bytes(self.pixels[y * stride:(y + 1) * stride]) for y in range(self.height))
        header = struct.pack('>IIBBBBB', self.width, self.height, 8, 2, 0, 0, 0)
        return SIGNATURE + chunk(b'IHDR', header) + chunk(b'IDAT', zlib.compress(raw, 9)) + chunk(b'IEND', b'')


def chunk(kind, data):
    return struct.pack('>I', len(data)) + kind + data + struct.pack('>I', zlib.crc32(kind + data) & 0xffffffff)
