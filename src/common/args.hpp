// Command-line arguments read strictly: an unknown option, a missing value or a value
// that is not what the option takes stops with "<command line>:N: message", N the
// position of the word (1 = the command after `rotlay`).
#pragma once
#include <filesystem>
#include <string>
#include <vector>

#include "common/diag.hpp"
#include "common/output.hpp"
#include "common/parse.hpp"

namespace rotlay {

class Args {
 public:
  // `args` are the words after the command, which stands at position 1.
  explicit Args(const std::vector<std::string>& args) : args_(args) {}
  bool done() const { return next_ >= args_.size(); }
  // The next word (an option or an operand); an empty word is an error.
  const std::string& next() {
    last_ = next_++;
    if (args_[last_].empty()) fail("empty argument");
    return args_[last_];
  }
  // The value of the option just read.
  std::string value() {
    const std::string option = args_[last_];
    if (done()) fail(option + " needs a value");
    return next();
  }
  int integer(int lo, int hi) {
    const std::string option = args_[last_];
    std::string v = value();
    return parseInt(v, lo, hi, option, kCommandLine, position());
  }
  // One of `choices`.
  std::string choice(const std::vector<std::string>& choices) {
    const std::string option = args_[last_];
    std::string v = value();
    std::string all;
    for (const auto& c : choices) {
      if (v == c) return v;
      all += (all.empty() ? "" : ", ") + c;
    }
    fail(option + " takes " + all + ", not '" + v + "'");
  }
  [[noreturn]] void fail(const std::string& msg) const { throw InputError(kCommandLine, position(), msg); }
  [[noreturn]] void unknown() const {
    fail(args_[last_].size() > 1 && args_[last_][0] == '-' ? "unknown option " + args_[last_]
                                                            : "unexpected argument '" + args_[last_] + "'");
  }
  int position() const { return static_cast<int>(last_) + 2; }

 private:
  const std::vector<std::string>& args_;
  size_t next_ = 0, last_ = 0;
};

// An output folder named on the command line must be a folder if it exists; an output
// file must not be a folder.
inline void checkFolderOption(const Args& a, const std::string& dir) {
  std::error_code ec;
  if (dir.empty()) a.fail("empty folder name");
  if (std::filesystem::exists(dir, ec) && !std::filesystem::is_directory(dir, ec))
    a.fail(dir + " exists and is not a folder");
}
inline void checkFileOption(const Args& a, const std::string& file) {
  std::error_code ec;
  if (file.empty()) a.fail("empty file name");
  if (std::filesystem::is_directory(file, ec)) a.fail(file + " is a folder");
}

// Writes a run's outputs; a path that cannot be written is the command line's fault.
inline void commitOutputs(OutputBatch& batch) {
  try {
    batch.commit();
  } catch (const std::runtime_error& e) {
    throw InputError(kCommandLine, 1, std::string("cannot write the outputs: ") + e.what());
  }
}

}  // namespace rotlay
