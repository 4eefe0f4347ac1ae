#include "io/gds_read.hpp"

#include <boost/polygon/polygon.hpp>
#include <cmath>
#include <fstream>
#include <functional>
#include <map>
#include <set>

#include "common/diag.hpp"

namespace rotlay {

namespace gtl = boost::polygon;

namespace {

double real8(const unsigned char* p) {
  int sign = p[0] & 0x80 ? -1 : 1;
  int exp = (p[0] & 0x7F) - 64;
  uint64_t mant = 0;
  for (int i = 1; i < 8; ++i) mant = (mant << 8) | p[i];
  return sign * static_cast<double>(mant) / std::pow(2.0, 56) * std::pow(16.0, exp);
}

int16_t i16(const unsigned char* p) { return static_cast<int16_t>((p[0] << 8) | p[1]); }
int32_t i32(const unsigned char* p) {
  return static_cast<int32_t>((uint32_t(p[0]) << 24) | (uint32_t(p[1]) << 16) | (uint32_t(p[2]) << 8) | p[3]);
}

}  // namespace

std::vector<std::string> GdsLibrary::topCells() const {
  std::set<std::string> used;
  for (const auto& [n, c] : cells)
    for (const auto& r : c.refs) used.insert(r.cell);
  std::vector<std::string> tops;
  for (const auto& n : order)
    if (!used.count(n)) tops.push_back(n);
  return tops;
}

namespace {

// One record of the stream in context: which element and structure it belongs to.
class GdsParser {
 public:
  GdsParser(const std::string& path, std::vector<unsigned char> data) : path_(path), data_(std::move(data)) {
    lib_.path = path;
  }
  GdsLibrary run();

 private:
  enum Elem { None, Boundary, Path, Text, Sref, Aref, Other };
  std::string path_;
  std::vector<unsigned char> data_;
  GdsLibrary lib_;
  size_t pos_ = 0;                 // start of the current record
  double scaleToNm_ = 0;           // 0 until UNITS
  GdsCell* cell_ = nullptr;
  bool inStructure_ = false;
  Elem elem_ = None;
  long elemAt_ = 0;
  int pathType_ = 0;
  Coord pathWidth_ = 0, beginExt_ = 0, endExt_ = 0;
  int layer_ = -1, dtype_ = -1;
  std::vector<Point> xy_;
  bool hasXy_ = false;
  std::string sname_, str_;
  uint16_t strans_ = 0;
  double angle_ = 0;
  int cols_ = 0, rows_ = 0;

  [[noreturn]] void fail(const std::string& m) const { throw InputError::atByte(path_, static_cast<long>(pos_), m); }
  void need(size_t n, size_t have, const char* what) const {
    if (have < n) fail(std::string("short ") + what + " record");
  }
  std::string name(const unsigned char* p, size_t n, const char* what) const {
    std::string s(reinterpret_cast<const char*>(p), n);
    while (!s.empty() && s.back() == '\0') s.pop_back();
    if (s.empty()) fail(std::string("empty ") + what);
    for (char c : s) {
      auto u = static_cast<unsigned char>(c);
      if (u < 0x21 || u > 0x7e) fail(std::string(what) + " with a byte that is not printable ASCII");
    }
    return s;
  }
  Coord nm(int32_t v) const { return static_cast<Coord>(std::llround(v * scaleToNm_)); }
  void startElement(Elem e) {
    if (!inStructure_) fail("element outside a structure");
    if (elem_ != None) fail("element begins before the previous one ended (no ENDEL)");
    elem_ = e;
    elemAt_ = static_cast<long>(pos_);
    layer_ = dtype_ = -1;
    xy_.clear();
    hasXy_ = false;
    pathType_ = 0;
    pathWidth_ = beginExt_ = endExt_ = 0;
    sname_.clear();
    str_.clear();
    strans_ = 0;
    angle_ = 0;
    cols_ = rows_ = 0;
  }
  void inElement(const char* what) const {
    if (elem_ == None) fail(std::string(what) + " outside an element");
  }
  void endElement();
  void checkHierarchy();
};

void GdsParser::endElement() {
  if (elem_ == None) fail("ENDEL without an element");
  pos_ = static_cast<size_t>(elemAt_);   // errors of the element point at its start
  if ((elem_ == Boundary || elem_ == Path || elem_ == Text) && layer_ < 0) fail("element without LAYER");
  if (elem_ != Other && !hasXy_) fail("element without XY");
  if (elem_ == Boundary) {
    if (xy_.size() < 4) fail("boundary with fewer than four points");
    gtl::polygon_90_set_data<Coord> ps;
    std::vector<gtl::point_data<Coord>> pts;
    for (const auto& q : xy_) pts.emplace_back(q.x, q.y);
    for (size_t i = 1; i < pts.size(); ++i)
      if (pts[i].x() != pts[i - 1].x() && pts[i].y() != pts[i - 1].y())
        fail("non-Manhattan polygon on layer " + std::to_string(layer_));
    gtl::polygon_90_data<Coord> poly;
    poly.set(pts.begin(), pts.end());
    ps.insert(poly);
    std::vector<gtl::rectangle_data<Coord>> rects;
    ps.get_rectangles(rects);
    for (const auto& r : rects)
      cell_->shapes.push_back({layer_, dtype_, Box(gtl::xl(r), gtl::yl(r), gtl::xh(r), gtl::yh(r))});
  } else if (elem_ == Path) {
    // Manhattan paths (routers write wires this way): each segment a rectangle of
    // the path width; square ends (type 2) extend by half the width, type 4 by
    // the given extensions, type 0 not at all.
    if (xy_.size() < 2) fail("path with fewer than two points");
    Coord half = pathWidth_ / 2;
    for (size_t i = 1; i < xy_.size(); ++i) {
      Point a = xy_[i - 1], b = xy_[i];
      if (a.x != b.x && a.y != b.y) fail("non-Manhattan path on layer " + std::to_string(layer_));
      Coord ea = 0, eb = 0;
      if (pathType_ == 2) ea = eb = half;
      if (pathType_ == 4) { ea = i == 1 ? beginExt_ : 0; eb = i + 1 == xy_.size() ? endExt_ : 0; }
      if (pathType_ != 0 && i > 1) ea = half;                       // joints are covered
      if (pathType_ != 0 && i + 1 < xy_.size()) eb = half;
      if (pathType_ == 0) { if (i > 1) ea = half; if (i + 1 < xy_.size()) eb = half; }
      Box seg;
      if (a.y == b.y) {
        Coord x0 = std::min(a.x, b.x), x1 = std::max(a.x, b.x);
        Coord e0 = a.x < b.x ? ea : eb, e1 = a.x < b.x ? eb : ea;
        seg = Box(x0 - e0, a.y - half, x1 + e1, a.y + half);
      } else {
        Coord y0 = std::min(a.y, b.y), y1 = std::max(a.y, b.y);
        Coord e0 = a.y < b.y ? ea : eb, e1 = a.y < b.y ? eb : ea;
        seg = Box(a.x - half, y0 - e0, a.x + half, y1 + e1);
      }
      if (!seg.empty()) cell_->shapes.push_back({layer_, dtype_, seg});
    }
  } else if (elem_ == Text) {
    cell_->texts.push_back({layer_, dtype_, xy_[0], str_});
  } else if (elem_ == Sref || elem_ == Aref) {
    if (sname_.empty()) fail("reference without SNAME");
    GdsRef r;
    r.cell = sname_;
    r.origin = xy_[0];
    r.at = elemAt_;
    r.mirrorX = strans_ & 0x8000;
    if (strans_ & 0x0006) fail("absolute magnification or angle is not supported");
    if (!std::isfinite(angle_) || std::fabs(angle_) > 360 * 1024) fail("bad ANGLE");
    double quarter = angle_ / 90.0;
    if (std::fabs(quarter - std::round(quarter)) > 1e-9) fail("reference at a non-Manhattan angle");
    r.rotation = static_cast<int>((static_cast<long>(std::llround(quarter)) % 4 + 4) % 4) * 90;
    if (elem_ == Aref) {
      if (xy_.size() < 3) fail("AREF needs three points");
      if (cols_ < 1 || rows_ < 1) fail("AREF without a COLROW of at least 1 x 1");
      if (static_cast<long>(cols_) * rows_ > kMaxGdsArraySize)
        fail("AREF of " + std::to_string(cols_) + " x " + std::to_string(rows_) + " instances (at most " +
             std::to_string(kMaxGdsArraySize) + ")");
      r.cols = cols_;
      r.rows = rows_;
      r.colStep = {(xy_[1].x - xy_[0].x) / cols_, (xy_[1].y - xy_[0].y) / cols_};
      r.rowStep = {(xy_[2].x - xy_[0].x) / rows_, (xy_[2].y - xy_[0].y) / rows_};
    }
    cell_->refs.push_back(r);
  }
  elem_ = None;
}

// Every reference names a cell of the file, no cell places itself (directly or not),
// the hierarchy is at most kMaxGdsDepth deep; flattened shape counts per cell.
void GdsParser::checkHierarchy() {
  enum { White, Grey, Black };
  std::map<std::string, int> colour;
  std::function<void(GdsCell&, int)> visit = [&](GdsCell& c, int level) {
    colour[c.name] = Grey;
    long shapes = static_cast<long>(c.shapes.size());
    int depth = 0;
    for (const auto& r : c.refs) {
      auto it = lib_.cells.find(r.cell);
      if (it == lib_.cells.end())
        throw InputError::atByte(path_, r.at, "cell " + c.name + " references missing cell " + r.cell);
      GdsCell& child = it->second;
      int& col = colour[child.name];
      if (col == Grey) throw InputError::atByte(path_, r.at, "reference loop: " + c.name + " places " + child.name + ", which places " + c.name + " again");
      if (col == White) {
        if (level >= kMaxGdsDepth)   // the chain below is longer than the bound: stop descending
          throw InputError::atByte(path_, r.at, "hierarchy deeper than " + std::to_string(kMaxGdsDepth) + " levels");
        visit(child, level + 1);
      }
      depth = std::max(depth, child.depth + 1);
      if (depth > kMaxGdsDepth)
        throw InputError::atByte(path_, r.at, "hierarchy deeper than " + std::to_string(kMaxGdsDepth) + " levels");
      long n = static_cast<long>(r.cols) * r.rows;
      long add = child.flatShapes > kMaxGdsFlatShapes / n ? kMaxGdsFlatShapes + 1 : n * child.flatShapes;
      shapes = std::min(kMaxGdsFlatShapes + 1, shapes + add);
    }
    c.depth = depth;
    c.flatShapes = shapes;
    colour[c.name] = Black;
  };
  for (auto& [name, c] : lib_.cells)
    if (colour[name] == White) visit(c, 0);
}

GdsLibrary GdsParser::run() {
  bool ended = false, sawHeader = false;
  if (data_.size() < 6 || data_[0] != 0 || data_[1] != 6 || data_[2] != 0x00)
    fail("not a GDSII stream (no HEADER record first)");
  while (pos_ + 4 <= data_.size() && !ended) {
    size_t len = (data_[pos_] << 8) | data_[pos_ + 1];
    uint8_t type = data_[pos_ + 2];
    if (len < 4 || pos_ + len > data_.size()) fail("bad record length " + std::to_string(len));
    const unsigned char* p = &data_[pos_ + 4];
    size_t n = len - 4;
    if (!sawHeader && type != 0x00) fail("not a GDSII stream (no HEADER record first)");
    switch (type) {
      case 0x00: sawHeader = true; break;   // HEADER
      case 0x03: {                          // UNITS
        need(16, n, "UNITS");
        if (inStructure_) fail("UNITS inside a structure");
        double user = real8(p), meters = real8(p + 8);
        if (!(std::isfinite(meters) && meters >= kMinGdsDbu && meters <= kMaxGdsDbu))
          fail("UNITS: database unit of " + std::to_string(meters) + " m (expected 1e-12 .. 1e-6 m)");
        if (!(std::isfinite(user) && user > 0)) fail("UNITS: user unit must be positive");
        lib_.dbuInMeters = meters;
        scaleToNm_ = meters / 1e-9;
        break;
      }
      case 0x05:                            // BGNSTR
        if (inStructure_) fail("BGNSTR inside a structure (no ENDSTR)");
        if (scaleToNm_ == 0) fail("structure before UNITS");
        inStructure_ = true;
        cell_ = nullptr;
        break;
      case 0x06: {                          // STRNAME
        if (!inStructure_ || cell_) fail("STRNAME out of place");
        std::string nm = name(p, n, "structure name");
        if (lib_.cells.count(nm)) fail("structure " + nm + " defined twice");
        lib_.order.push_back(nm);
        cell_ = &lib_.cells[nm];
        cell_->name = nm;
        cell_->at = static_cast<long>(pos_);
        break;
      }
      case 0x07:                            // ENDSTR
        if (!inStructure_) fail("ENDSTR without BGNSTR");
        if (elem_ != None) fail("ENDSTR inside an element (no ENDEL)");
        inStructure_ = false;
        cell_ = nullptr;
        break;
      case 0x08: case 0x09: case 0x0A: case 0x0B: case 0x0C: case 0x2D: case 0x15:
        if (inStructure_ && !cell_) fail("element before STRNAME");
        startElement(type == 0x08 ? Boundary : type == 0x09 ? Path : type == 0x0A ? Sref
                     : type == 0x0B ? Aref : type == 0x0C ? Text : Other);
        break;
      case 0x21: inElement("PATHTYPE"); need(2, n, "PATHTYPE"); pathType_ = i16(p); break;
      case 0x0F: inElement("WIDTH"); need(4, n, "WIDTH"); pathWidth_ = std::llabs(nm(i32(p))); break;
      case 0x30: inElement("BGNEXTN"); need(4, n, "BGNEXTN"); beginExt_ = nm(i32(p)); break;
      case 0x31: inElement("ENDEXTN"); need(4, n, "ENDEXTN"); endExt_ = nm(i32(p)); break;
      case 0x0D: inElement("LAYER"); need(2, n, "LAYER"); layer_ = static_cast<uint16_t>(i16(p)); break;
      case 0x0E: case 0x16: inElement("DATATYPE"); need(2, n, "DATATYPE"); dtype_ = static_cast<uint16_t>(i16(p)); break;
      case 0x10:                            // XY
        inElement("XY");
        if (n % 8) fail("XY record of " + std::to_string(n) + " bytes (not whole points)");
        if (hasXy_) fail("second XY in one element");
        hasXy_ = true;
        for (size_t i = 0; i + 8 <= n; i += 8) xy_.push_back({nm(i32(p + i)), nm(i32(p + i + 4))});
        break;
      case 0x12: inElement("SNAME"); sname_ = name(p, n, "SNAME"); break;
      case 0x13: inElement("COLROW"); need(4, n, "COLROW"); cols_ = i16(p); rows_ = i16(p + 2); break;
      case 0x19:
        inElement("STRING");
        str_ = std::string(reinterpret_cast<const char*>(p), n);
        while (!str_.empty() && str_.back() == '\0') str_.pop_back();
        break;
      case 0x1A: inElement("STRANS"); need(2, n, "STRANS"); strans_ = static_cast<uint16_t>(i16(p)); break;
      case 0x1B:   // MAG: a text's size is harmless; a magnified reference is not supported
        inElement("MAG");
        need(8, n, "MAG");
        if ((elem_ == Sref || elem_ == Aref) && !(std::fabs(real8(p) - 1.0) <= 1e-9))
          fail("magnified references are not supported");
        break;
      case 0x1C: inElement("ANGLE"); need(8, n, "ANGLE"); angle_ = real8(p); break;
      case 0x11: {                          // ENDEL
        size_t at = pos_;
        endElement();
        pos_ = at;
        break;
      }
      case 0x04:                            // ENDLIB
        if (inStructure_) fail("ENDLIB inside a structure (no ENDSTR)");
        ended = true;
        break;
      default: break;
    }
    pos_ += len;
  }
  if (!ended) fail("no ENDLIB: truncated file");
  checkHierarchy();
  return lib_;
}

}  // namespace

GdsLibrary readGds(const std::string& path) {
  checkInputFile(path, kMaxGdsBytes);
  std::ifstream f(path, std::ios::binary);
  if (!f) throw InputError(path, 0, "cannot open GDS file");
  std::vector<unsigned char> data((std::istreambuf_iterator<char>(f)), std::istreambuf_iterator<char>());
  return GdsParser(path, std::move(data)).run();
}

namespace {

struct Transform {   // x' = a x + b y + dx, y' = c x + d y + dy
  Coord a = 1, b = 0, c = 0, d = 1, dx = 0, dy = 0;
  Point apply(Point p) const { return {a * p.x + b * p.y + dx, c * p.x + d * p.y + dy}; }
  Box apply(const Box& bx) const {
    Point p = apply({bx.x0, bx.y0}), q = apply({bx.x1, bx.y1});
    return Box(p.x, p.y, q.x, q.y);
  }
  Transform then(const Transform& outer) const {   // outer after this
    Transform t;
    t.a = outer.a * a + outer.b * c;
    t.b = outer.a * b + outer.b * d;
    t.c = outer.c * a + outer.d * c;
    t.d = outer.c * b + outer.d * d;
    Point o = outer.apply({dx, dy});
    t.dx = o.x;
    t.dy = o.y;
    return t;
  }
};

Transform refTransform(const GdsRef& r, Point origin) {
  Transform t;
  if (r.mirrorX) t.d = -1;   // mirror about x first
  for (int k = 0; k < (r.rotation / 90 + 4) % 4; ++k) {   // then rotate CCW
    Transform rot{0, -1, 1, 0, 0, 0};
    t = t.then(rot);
  }
  t.dx = origin.x;
  t.dy = origin.y;
  return t;
}

}  // namespace

std::vector<GdsShape> flatten(const GdsLibrary& lib, const std::string& top, std::vector<GdsText>* texts) {
  // Offsets stay far below the int64 range: each level adds at most ~3e17 nm (an AREF
  // of 32767 steps of 2^31 database units of 1 um), so checking every level is enough.
  constexpr Coord kFar = Coord(1000000000000000);   // 1e15 nm
  std::vector<GdsShape> out;
  std::function<void(const GdsCell&, const Transform&, int)> walk = [&](const GdsCell& c, const Transform& t, int depth) {
    if (depth > kMaxGdsDepth) throw InputError::atByte(lib.path, c.at, "hierarchy deeper than 64 levels");
    for (const auto& s : c.shapes) out.push_back({s.layer, s.datatype, t.apply(s.box)});
    if (texts && depth == 0)
      for (const auto& tx : c.texts) texts->push_back({tx.layer, tx.datatype, t.apply(tx.at), tx.text});
    for (const auto& r : c.refs)
      for (int i = 0; i < r.cols; ++i)
        for (int j = 0; j < r.rows; ++j) {
          Point o{r.origin.x + i * r.colStep.x + j * r.rowStep.x, r.origin.y + i * r.colStep.y + j * r.rowStep.y};
          Transform placed = refTransform(r, o).then(t);
          if (std::llabs(placed.dx) > kFar || std::llabs(placed.dy) > kFar)
            throw InputError::atByte(lib.path, r.at, "instance placed more than 1000 km away");
          walk(lib.cells.at(r.cell), placed, depth + 1);
        }
  };
  auto it = lib.cells.find(top);
  if (it == lib.cells.end()) throw LayoutError("no cell " + top + " in the GDS");
  if (it->second.flatShapes > kMaxGdsFlatShapes)
    throw InputError::atByte(lib.path, it->second.at,
                             "cell " + top + " holds more than " + std::to_string(kMaxGdsFlatShapes) +
                                 " shapes once flattened");
  out.reserve(static_cast<size_t>(it->second.flatShapes));
  walk(it->second, Transform(), 0);
  return out;
}

}  // namespace rotlay
