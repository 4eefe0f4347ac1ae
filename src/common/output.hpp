// All files of one run, written together at the end: each to a temporary name beside
// its target, then renamed into place. A run that fails before commit() writes
// nothing; one whose commit fails removes its temporaries and the folders it made.
#pragma once
#include <string>
#include <utility>
#include <vector>

namespace rotlay {

class OutputBatch {
 public:
  void add(const std::string& path, std::string bytes) { files_.emplace_back(path, std::move(bytes)); }
  bool empty() const { return files_.empty(); }
  // Throws std::runtime_error("PATH: cannot ...") after undoing what it did.
  void commit();

 private:
  std::vector<std::pair<std::string, std::string>> files_;
};

// One file, the same way (a temporary beside it, then a rename).
void writeFileAtomically(const std::string& path, const std::string& bytes);

}  // namespace rotlay
