#include "io/gds.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <set>
#include <stdexcept>

#include "common/diag.hpp"
#include "common/output.hpp"

namespace rotlay {

namespace {

// GDSII record types (type byte, data type byte)
enum : uint16_t {
  HEADER = 0x0002, BGNLIB = 0x0102, LIBNAME = 0x0206, UNITS = 0x0305, ENDLIB = 0x0400,
  BGNSTR = 0x0502, STRNAME = 0x0606, ENDSTR = 0x0700, BOUNDARY = 0x0800, SREF = 0x0A00,
  TEXT = 0x0C00, LAYER = 0x0D02, DATATYPE = 0x0E02, XY = 0x1003, ENDEL = 0x1100,
  SNAME = 0x1206, TEXTTYPE = 0x1602, PRESENTATION = 0x1701, STRING = 0x1906,
  STRANS = 0x1A01, MAG = 0x1B05, ANGLE = 0x1C05,
};

class Stream {
 public:
  std::string bytes;
  void record(uint16_t type, const std::string& payload = "") {
    size_t len = payload.size() + 4;
    if (len > 0xFFFF) throw LayoutError("GDS record too long");
    put16(static_cast<uint16_t>(len));
    put16(type);
    bytes += payload;
  }
  void put16(uint16_t v) {
    bytes.push_back(static_cast<char>(v >> 8));
    bytes.push_back(static_cast<char>(v & 0xFF));
  }
  static std::string i16(std::initializer_list<int> vs) {
    std::string s;
    for (int v : vs) {
      uint16_t u = static_cast<uint16_t>(static_cast<int16_t>(v));
      s.push_back(static_cast<char>(u >> 8));
      s.push_back(static_cast<char>(u & 0xFF));
    }
    return s;
  }
  static std::string i32(const std::vector<Coord>& vs) {
    std::string s;
    for (Coord v : vs) {
      if (v > INT32_MAX || v < INT32_MIN) throw LayoutError("coordinate out of GDS range");
      uint32_t u = static_cast<uint32_t>(static_cast<int32_t>(v));
      for (int sh = 24; sh >= 0; sh -= 8) s.push_back(static_cast<char>((u >> sh) & 0xFF));
    }
    return s;
  }
  // GDSII 8-byte real: sign, 7-bit excess-64 base-16 exponent, 56-bit mantissa.
  static std::string real8(double v) {
    std::string s(8, '\0');
    if (v == 0) return s;
    bool neg = v < 0;
    double m = std::fabs(v);
    int exp = 64;
    while (m >= 1.0) { m /= 16.0; ++exp; }
    while (m < 1.0 / 16.0) { m *= 16.0; --exp; }
    uint64_t mant = static_cast<uint64_t>(std::llround(m * std::pow(2.0, 56)));
    if (mant >> 56) { mant >>= 4; ++exp; }
    s[0] = static_cast<char>((neg ? 0x80 : 0) | (exp & 0x7F));
    for (int i = 1; i < 8; ++i) s[i] = static_cast<char>((mant >> (8 * (7 - i))) & 0xFF);
    return s;
  }
  static std::string str(const std::string& t) {
    std::string s = t;
    if (s.size() % 2) s.push_back('\0');
    return s;
  }
};

void box(Stream& out, GdsLayer l, const Box& b) {
  out.record(BOUNDARY);
  out.record(LAYER, Stream::i16({l.layer}));
  out.record(DATATYPE, Stream::i16({l.datatype}));
  out.record(XY, Stream::i32({b.x0, b.y0, b.x1, b.y0, b.x1, b.y1, b.x0, b.y1, b.x0, b.y0}));
  out.record(ENDEL);
}

void text(Stream& out, GdsLayer l, Point p, const std::string& s) {
  out.record(TEXT);
  out.record(LAYER, Stream::i16({l.layer}));
  out.record(TEXTTYPE, Stream::i16({l.datatype}));
  out.record(PRESENTATION, Stream::i16({0x0005}));  // centre, middle
  out.record(XY, Stream::i32({p.x, p.y}));
  out.record(STRING, Stream::str(s));
  out.record(ENDEL);
}

}  // namespace

std::string gdsBytes(const Library& lib, const LayerMap& layers) {
  Stream out;
  // Fixed date (1 Jan 2000) so identical layouts give identical bytes.
  std::string date = Stream::i16({2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0});
  out.record(HEADER, Stream::i16({600}));
  out.record(BGNLIB, date);
  out.record(LIBNAME, Stream::str(lib.name.empty() ? "rotlay" : lib.name));
  out.record(UNITS, Stream::real8(1e-3) + Stream::real8(1e-9));
  std::set<std::string> written;
  for (const auto& cell : lib.cells) {
    if (!written.insert(cell.name).second) throw LayoutError("cell " + cell.name + " appears twice");
    out.record(BGNSTR, date);
    out.record(STRNAME, Stream::str(cell.name));
    if (!cell.boundary.empty()) box(out, layers.gds("prBoundary"), cell.boundary);
    for (const auto& r : cell.rects) box(out, layers.gds(r.layer), r.box);
    for (const auto& p : cell.pins) {
      if (p.shapes.empty()) throw LayoutError("pin " + p.name + " of " + cell.name + " has no shape");
      GdsLayer pinLayer = layers.gds(p.layer + ".pin");
      for (const auto& s : p.shapes) box(out, pinLayer, s);
      if (p.labels.empty()) text(out, layers.gds(p.layer + ".label"), p.shapes.front().center(), p.name);
      for (const auto& at : p.labels) text(out, layers.gds(p.layer + ".label"), at, p.name);
    }
    for (const auto& t : cell.texts) text(out, layers.gds(t.layer), t.at, t.text);
    for (const auto& inst : cell.instances) {
      if (!written.count(inst.cell))
        throw LayoutError("cell " + cell.name + " places " + inst.cell + " before it is defined");
      out.record(SREF);
      out.record(SNAME, Stream::str(inst.cell));
      if (inst.mirrorX || inst.rotation) {
        out.record(STRANS, Stream::i16({inst.mirrorX ? 0x8000 : 0}));
        if (inst.rotation) out.record(ANGLE, Stream::real8(inst.rotation));
      }
      out.record(XY, Stream::i32({inst.origin.x, inst.origin.y}));
      out.record(ENDEL);
    }
    out.record(ENDSTR);
  }
  out.record(ENDLIB);
  return out.bytes;
}

void writeGds(const Library& lib, const LayerMap& layers, const std::string& path) {
  writeFileAtomically(path, gdsBytes(lib, layers));
}

}  // namespace rotlay
