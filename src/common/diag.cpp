#include "common/diag.hpp"

#include <filesystem>
#include <fstream>
#include <sstream>

namespace rotlay {

std::vector<std::string> splitWords(const std::string& s) {
  std::istringstream in(s);
  std::vector<std::string> w;
  std::string t;
  while (in >> t) w.push_back(t);
  return w;
}

void checkInputFile(const std::string& path, long maxBytes) {
  std::error_code ec;
  auto st = std::filesystem::status(path, ec);
  if (ec || !std::filesystem::exists(st)) throw InputError(path, 0, "cannot open file");
  if (std::filesystem::is_directory(st)) throw InputError(path, 0, "is a directory, not a file");
  if (!std::filesystem::is_regular_file(st)) throw InputError(path, 0, "not a regular file");
  auto size = std::filesystem::file_size(path, ec);
  if (!ec && size > static_cast<uintmax_t>(maxBytes))
    throw InputError(path, 1, "file larger than " + std::to_string(maxBytes >> 20) + " MB");
}

std::vector<TextLine> readTextLines(const std::string& path) {
  checkInputFile(path, kMaxTextFileBytes);
  std::ifstream in(path);
  if (!in) throw InputError(path, 0, "cannot open file");
  std::vector<TextLine> out;
  std::string raw;
  int n = 0;
  while (std::getline(in, raw)) {
    ++n;
    TextLine tl;
    tl.number = n;
    auto hash = raw.find('#');
    if (hash != std::string::npos) {
      std::string c = raw.substr(hash + 1);
      auto b = c.find_first_not_of(" \t");
      auto e = c.find_last_not_of(" \t\r");
      tl.comment = b == std::string::npos ? "" : c.substr(b, e - b + 1);
      raw = raw.substr(0, hash);
    }
    for (char ch : raw) {
      auto u = static_cast<unsigned char>(ch);
      if (u >= 0x80) throw InputError(path, n, "non-ASCII byte outside a comment");
      if (u < 0x20 && ch != '\t' && ch != '\r' && ch != '\v' && ch != '\f')
        throw InputError(path, n, "control character (code " + std::to_string(u) + ") outside a comment");
      if (u == 0x7f) throw InputError(path, n, "control character (code 127) outside a comment");
    }
    tl.words = splitWords(raw);
    if (!tl.words.empty() || !tl.comment.empty()) out.push_back(tl);
  }
  return out;
}

int lastLineOf(const std::string& path) {
  std::ifstream in(path);
  std::string raw;
  int n = 0;
  while (n < (1 << 24) && std::getline(in, raw)) ++n;
  return n > 0 ? n : 1;
}

}  // namespace rotlay
