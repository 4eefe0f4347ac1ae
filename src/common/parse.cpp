#include "common/parse.hpp"

#include <cstring>
#include <stdexcept>

#include "common/diag.hpp"

namespace rotlay {

namespace {

std::string range(long long lo, long long hi) { return std::to_string(lo) + ".." + std::to_string(hi); }

}  // namespace

long long parseInteger(const std::string& word, long long lo, long long hi, const std::string& what,
                       const std::string& file, int line) {
  auto bad = [&]() {
    return InputError(file, line, what + " must be an integer " + range(lo, hi) + ", not '" + word + "'");
  };
  size_t i = 0;
  bool neg = false;
  if (i < word.size() && word[i] == '-') {
    neg = true;
    ++i;
  }
  if (i == word.size()) throw bad();
  long long v = 0;
  for (; i < word.size(); ++i) {
    char c = word[i];
    if (c < '0' || c > '9') throw bad();
    if (v > 100000000000000LL) throw bad();   // far beyond every range here; no overflow
    v = v * 10 + (c - '0');
  }
  if (neg) v = -v;
  if (v < lo || v > hi) throw bad();
  return v;
}

int parseInt(const std::string& word, int lo, int hi, const std::string& what, const std::string& file, int line) {
  return static_cast<int>(parseInteger(word, lo, hi, what, file, line));
}

Coord parseLength(const std::string& word, Coord lo, Coord hi, const std::string& what, const std::string& file,
                  int line) {
  Coord v = 0;
  try {
    v = parseMicrons(word);
  } catch (const std::invalid_argument& e) {
    throw InputError(file, line, what + ": " + e.what());
  }
  if (v < lo || v > hi)
    throw InputError(file, line, what + " must be " + formatMicrons(lo) + ".." + formatMicrons(hi) + " um, not " +
                                     word);
  return v;
}

bool isIdentifier(const std::string& s) { return isSafeName(s) && s.size() <= kMaxNameLength; }

bool isSafeName(const std::string& name, const char* extra) {
  if (name.empty() || name.size() > kMaxNameLength) return false;
  auto alpha = [](char c) { return (c >= 'a' && c <= 'z') || (c >= 'A' && c <= 'Z') || c == '_'; };
  if (!alpha(name[0])) return false;
  for (char c : name)
    if (!(alpha(c) || (c >= '0' && c <= '9') || (c != '\0' && std::strchr(extra, c)))) return false;
  return true;
}

void checkName(const std::string& name, const std::string& what, const std::string& file, int line,
               const char* extra) {
  if (isSafeName(name, extra)) return;
  std::string shown;
  for (char c : name.substr(0, kMaxNameLength + 1)) {
    auto u = static_cast<unsigned char>(c);
    shown += u >= 0x20 && u < 0x7f ? std::string(1, c) : "\\x" + std::string(1, "0123456789abcdef"[u >> 4]) +
                                                             "0123456789abcdef"[u & 15];
  }
  std::string allowed = std::string("letters, digits and '_'") + (*extra ? std::string(" and ") + extra : "") +
                        ", starting with a letter or '_', at most " + std::to_string(kMaxNameLength) + " characters";
  throw InputError(file, line, "bad " + what + " '" + shown + "' (" + allowed + ")");
}

}  // namespace rotlay
