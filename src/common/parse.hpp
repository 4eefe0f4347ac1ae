// Strict readers of single words of a text input: the whole word, in range, or an
// InputError at the file and line. Used by every reader, so `m=2abc`, `width 8bits`
// or `cost 2147483648` stop with a message instead of reading as something else.
#pragma once
#include <string>

#include "common/geometry.hpp"

namespace rotlay {

// A decimal integer (optional '-'), the whole word, lo <= value <= hi.
long long parseInteger(const std::string& word, long long lo, long long hi, const std::string& what,
                       const std::string& file, int line);
int parseInt(const std::string& word, int lo, int hi, const std::string& what, const std::string& file, int line);

// A length in um (exact decimal, at most 1 nm resolution), lo <= nm <= hi.
Coord parseLength(const std::string& word, Coord lo, Coord hi, const std::string& what, const std::string& file,
                  int line);

// [A-Za-z_][A-Za-z0-9_]*
bool isIdentifier(const std::string& s);

// Names that end up in GDS, LEF, Liberty, SPICE, Verilog, Magic and file names: ASCII
// letters, digits and '_' (plus the characters in `extra`, e.g. "[]" for bus bits), a
// letter or '_' first, at most kMaxNameLength characters. No path separators, dots,
// spaces or control characters can get through.
constexpr size_t kMaxNameLength = 80;
bool isSafeName(const std::string& name, const char* extra = "");
void checkName(const std::string& name, const std::string& what, const std::string& file, int line,
               const char* extra = "");

}  // namespace rotlay
