// Errors in input files carry the file and line, so a user can find the fault.
#pragma once
#include <stdexcept>
#include <string>
#include <vector>

namespace rotlay {

// A fault in the input: what() reads "FILE:LINE: message", or "FILE: byte N: message"
// for binary files (GDS). Every command reports it as such and exits 2.
struct InputError : std::runtime_error {
  std::string file;
  int line;
  long byte = -1;   // >= 0: a position in a binary file instead of a line
  InputError(const std::string& f, int l, const std::string& msg)
      : std::runtime_error(f + ":" + std::to_string(l) + ": " + msg), file(f), line(l) {}
  static InputError atByte(const std::string& f, long b, const std::string& msg) {
    return InputError(f, b, msg, 0);
  }

 private:
  InputError(const std::string& f, long b, const std::string& msg, int)
      : std::runtime_error(f + ": byte " + std::to_string(b) + ": " + msg), file(f), line(0), byte(b) {}
};

// The name under which command-line errors are reported: "<command line>:N: message",
// N the position of the offending argument (1 = the word after `rotlay`).
inline const char* kCommandLine = "<command line>";

// A generator failure: the input was well formed but no legal layout was found.
struct LayoutError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// One line of a whitespace-separated text file, with its number; '#' starts a comment.
struct TextLine {
  int number = 0;
  std::vector<std::string> words;
  std::string comment;  // text after '#', trimmed
};

// Reads a file into non-empty lines; throws InputError(file, 0) if it cannot be opened.
// Statements (the text before '#') must be printable ASCII; a file larger than
// kMaxTextFileBytes is refused before it is read.
constexpr long kMaxTextFileBytes = 4L << 20;
std::vector<TextLine> readTextLines(const std::string& path);
std::vector<std::string> splitWords(const std::string& s);
// Throws InputError unless `path` is a regular file of at most maxBytes.
void checkInputFile(const std::string& path, long maxBytes);
// The number of the last line of a file (for "missing X" errors that have no line of
// their own: they are reported at the end of the file).
int lastLineOf(const std::string& path);

}  // namespace rotlay
