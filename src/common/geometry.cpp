#include "common/geometry.hpp"

#include <cctype>
#include <cstdio>
#include <stdexcept>

namespace rotlay {

Coord parseMicrons(const std::string& text) {
  // Exact decimal parse: no floating point, so 0.085 is 85 nm and never 84.
  size_t i = 0;
  bool neg = false;
  if (i < text.size() && (text[i] == '-' || text[i] == '+')) neg = text[i++] == '-';
  Coord whole = 0, frac = 0;
  int fracDigits = 0;
  bool any = false;
  while (i < text.size() && std::isdigit(static_cast<unsigned char>(text[i]))) {
    whole = whole * 10 + (text[i++] - '0');
    any = true;
    if (whole > 1000000000) throw std::invalid_argument("number too large: '" + text + "'");
  }
  if (i < text.size() && text[i] == '.') {
    ++i;
    while (i < text.size() && std::isdigit(static_cast<unsigned char>(text[i]))) {
      if (fracDigits == 3) {
        if (text[i] != '0') throw std::invalid_argument("finer than 1 nm: '" + text + "'");
      } else {
        frac = frac * 10 + (text[i] - '0');
        ++fracDigits;
      }
      ++i;
      any = true;
    }
  }
  if (!any || i != text.size()) throw std::invalid_argument("not a number in um: '" + text + "'");
  while (fracDigits < 3) { frac *= 10; ++fracDigits; }
  Coord v = whole * 1000 + frac;
  return neg ? -v : v;
}

Coord parseSquareMicrons(const std::string& text) {
  // one um^2 is 1e6 nm^2: scale the decimal by six places instead of three
  if (text.find_first_of("0123456789") == std::string::npos || text.find('.') != text.rfind('.'))
    throw std::invalid_argument("not a number in um^2: '" + text + "'");
  auto dot = text.find('.');
  std::string whole = dot == std::string::npos ? text : text.substr(0, dot);
  std::string frac = dot == std::string::npos ? "" : text.substr(dot + 1);
  if (frac.size() > 6) throw std::invalid_argument("area finer than 1 nm^2: '" + text + "'");
  while (frac.size() < 6) frac += '0';
  Coord thousandths = parseMicrons(whole + "." + frac.substr(0, 3));   // whole.abc -> nm (x1e3)
  Coord rest = parseMicrons("0." + frac.substr(3));                     // 0.def -> def
  if (thousandths < 0) throw std::invalid_argument("negative area: '" + text + "'");
  return thousandths * 1000 + rest;
}

std::string formatMicrons(Coord nm) {
  char buf[40];
  Coord a = nm < 0 ? -nm : nm;
  std::snprintf(buf, sizeof buf, "%s%lld.%03lld", nm < 0 ? "-" : "", (long long)(a / 1000),
                (long long)(a % 1000));
  std::string s(buf);
  while (s.back() == '0') s.pop_back();
  if (s.back() == '.') s.pop_back();
  return s;
}

Coord snapUp(Coord v, Coord g) {
  Coord r = ((v % g) + g) % g;
  return r ? v + (g - r) : v;
}
Coord snapDown(Coord v, Coord g) {
  Coord r = ((v % g) + g) % g;
  return v - r;
}

}  // namespace rotlay
