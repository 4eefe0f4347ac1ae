#include "common/output.hpp"

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <set>
#include <stdexcept>
#include <unistd.h>

namespace rotlay {

namespace fs = std::filesystem;

namespace {

// Folders that do not exist yet, outermost first.
std::vector<fs::path> missingFolders(const fs::path& dir) {
  std::vector<fs::path> missing;
  std::error_code ec;
  for (fs::path p = dir; !p.empty() && !fs::exists(p, ec); p = p.parent_path()) {
    missing.insert(missing.begin(), p);
    if (p == p.parent_path()) break;
  }
  return missing;
}

}  // namespace

void OutputBatch::commit() {
  std::vector<fs::path> made;      // folders this commit created, outermost first
  std::vector<std::string> temps;  // temporaries written so far
  std::set<std::string> targets;
  auto undo = [&]() {
    std::error_code ec;
    for (const auto& t : temps) fs::remove(t, ec);
    for (auto it = made.rbegin(); it != made.rend(); ++it) fs::remove(*it, ec);   // only if empty
  };
  try {
    for (const auto& [path, bytes] : files_) {
      if (!targets.insert(path).second) throw std::runtime_error(path + ": written twice in one run");
      fs::path dir = fs::path(path).parent_path();
      if (!dir.empty()) {
        for (const auto& m : missingFolders(dir)) {
          std::error_code ec;
          if (!fs::create_directory(m, ec) || ec)
            throw std::runtime_error(m.string() + ": cannot create folder" + (ec ? ": " + ec.message() : ""));
          made.push_back(m);
        }
        std::error_code ec;
        if (!fs::is_directory(dir, ec)) throw std::runtime_error(dir.string() + ": not a folder");
      }
      std::error_code ec;
      if (fs::is_directory(path, ec)) throw std::runtime_error(path + ": is a folder, cannot write a file there");
      std::string tmp = path + ".tmp" + std::to_string(::getpid());
      temps.push_back(tmp);
      std::ofstream f(tmp, std::ios::binary);
      if (!f) throw std::runtime_error(path + ": cannot write");
      f.write(bytes.data(), static_cast<std::streamsize>(bytes.size()));
      f.close();
      if (!f) throw std::runtime_error(path + ": write failed");
    }
  } catch (...) {
    undo();
    throw;
  }
  for (size_t i = 0; i < files_.size(); ++i) {
    if (std::rename(temps[i].c_str(), files_[i].first.c_str()) != 0) {
      // Only a vanished folder or a full disk gets here; undo what is not yet in place.
      temps.erase(temps.begin(), temps.begin() + static_cast<long>(i));
      made.clear();
      undo();
      throw std::runtime_error(files_[i].first + ": cannot rename the temporary into place");
    }
  }
}

void writeFileAtomically(const std::string& path, const std::string& bytes) {
  OutputBatch b;
  b.add(path, bytes);
  b.commit();
}

}  // namespace rotlay
