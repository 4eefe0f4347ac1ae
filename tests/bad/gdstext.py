"""GDSII streams written as text, so malformed GDS test inputs stay reviewable (and no
GDS is committed). One record a line; '#' starts a comment:

    HEADER 600              BGNLIB / BGNSTR (12 zero date words)    LIBNAME name
    UNITS 0.001 1e-9        STRNAME name      ENDSTR   ENDLIB
    BOUNDARY | PATH | SREF | AREF | TEXT      ENDEL
    LAYER n   DATATYPE n   TEXTTYPE n   WIDTH n   PATHTYPE n
    XY x y [x y ...]        SNAME name        STRING text
    COLROW cols rows        STRANS 0x8000     MAG 2.0   ANGLE 90
    RAW <hex bytes>         (written as they are: broken records)
    TRUNCATE <n>            (cut the stream to n bytes)
    REPEAT <n> ... END      (the lines between, n times; {i}, {i+1} the iteration)
"""
import math
import struct
import sys

TYPES = {  # name: (record type, data type)
    'HEADER': (0x00, 2), 'BGNLIB': (0x01, 2), 'LIBNAME': (0x02, 6), 'UNITS': (0x03, 5),
    'ENDLIB': (0x04, 0), 'BGNSTR': (0x05, 2), 'STRNAME': (0x06, 6), 'ENDSTR': (0x07, 0),
    'BOUNDARY': (0x08, 0), 'PATH': (0x09, 0), 'SREF': (0x0A, 0), 'AREF': (0x0B, 0),
    'TEXT': (0x0C, 0), 'LAYER': (0x0D, 2), 'DATATYPE': (0x0E, 2), 'WIDTH': (0x0F, 3),
    'XY': (0x10, 3), 'ENDEL': (0x11, 0), 'SNAME': (0x12, 6), 'COLROW': (0x13, 2),
    'TEXTTYPE': (0x16, 2), 'STRING': (0x19, 6), 'STRANS': (0x1A, 1), 'MAG': (0x1B, 5),
    'ANGLE': (0x1C, 5), 'PATHTYPE': (0x21, 2),
}


def real8(v):
    """GDSII 8-byte real: sign, excess-64 base-16 exponent, 56-bit mantissa."""
    if v == 0:
        return bytes(8)
    sign = 0x80 if v < 0 else 0
    m, e = abs(v), 64
    while m >= 1:
        m, e = m / 16, e + 1
    while m < 1 / 16:
        m, e = m * 16, e - 1
    mant = int(round(m * 2 ** 56))
    if mant >> 56:
        mant, e = mant >> 4, e + 1
    return bytes([sign | (e & 0x7F)]) + mant.to_bytes(8, 'big')[1:]


def record(name, args):
    rtype, dtype = TYPES[name]
    if name in ('BGNLIB', 'BGNSTR') and not args:
        args = ['0'] * 12
    if dtype == 2:
        payload = b''.join(struct.pack('>h', int(a, 0)) for a in args)
    elif dtype == 1:
        payload = b''.join(struct.pack('>H', int(a, 0)) for a in args)
    elif dtype == 3:
        payload = b''.join(struct.pack('>i', int(a, 0)) for a in args)
    elif dtype == 5:
        payload = b''.join(real8(float(a)) for a in args)
    elif dtype == 6:
        payload = ' '.join(args).encode()
        if len(payload) % 2:
            payload += b'\0'
    else:
        payload = b''
    return struct.pack('>HBB', len(payload) + 4, rtype, dtype) + payload


def expand(lines):
    out, i = [], 0
    while i < len(lines):
        words = lines[i].split()
        if words and words[0] == 'REPEAT':
            depth, j = 1, i + 1
            while depth:
                w = lines[j].split()
                depth += (w[:1] == ['REPEAT']) - (w[:1] == ['END'])
                j += 1
            body = lines[i + 1:j - 1]
            for k in range(int(words[1])):
                out += expand([l.replace('{i}', str(k)).replace('{i+1}', str(k + 1)) for l in body])
            i = j
        else:
            out.append(lines[i])
            i += 1
    return out


def assemble(text):
    data = b''
    lines = [l.split('#', 1)[0] for l in text.splitlines()]
    for line in expand(lines):
        w = line.split()
        if not w:
            continue
        if w[0] == 'RAW':
            data += bytes.fromhex(''.join(w[1:]))
        elif w[0] == 'TRUNCATE':
            data = data[:int(w[1])]
        else:
            data += record(w[0], w[1:])
    return data


if __name__ == '__main__':
    sys.stdout.buffer.write(assemble(open(sys.argv[1]).read()))
