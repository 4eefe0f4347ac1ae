// The output batch: everything of a run lands, or nothing does (no file, no temporary,
// no folder made for it).
#include <filesystem>
#include <fstream>
#include <unistd.h>

#include "check.hpp"
#include "common/output.hpp"

using namespace rotlay;
namespace fs = std::filesystem;

static std::string slurp(const fs::path& p) {
  std::ifstream f(p);
  return std::string((std::istreambuf_iterator<char>(f)), std::istreambuf_iterator<char>());
}

static size_t entries(const fs::path& dir) {
  size_t n = 0;
  for (auto it = fs::recursive_directory_iterator(dir); it != fs::recursive_directory_iterator(); ++it) ++n;
  return n;
}

TEST_MAIN({
  fs::path work = fs::temp_directory_path() / ("rotlay_test_output_" + std::to_string(::getpid()));
  fs::remove_all(work);
  fs::create_directories(work);

  // A good batch: new folders made, every file in place, no temporary left.
  {
    OutputBatch b;
    b.add((work / "a/b/one.txt").string(), "one\n");
    b.add((work / "a/two.txt").string(), "two\n");
    b.commit();
    CHECK_EQ(slurp(work / "a/b/one.txt"), std::string("one\n"));
    CHECK_EQ(slurp(work / "a/two.txt"), std::string("two\n"));
    CHECK_EQ(entries(work), size_t(4));   // a, a/b, two files
  }
  // A batch whose last target cannot be written (it is a folder): nothing of it stays,
  // not the first file, not the folder made for it, not a temporary.
  {
    fs::create_directories(work / "blocked");
    size_t before = entries(work);
    OutputBatch b;
    b.add((work / "new/dir/first.txt").string(), "first\n");
    b.add((work / "blocked").string(), "cannot\n");
    bool threw = false;
    try {
      b.commit();
    } catch (const std::runtime_error& e) {
      threw = true;
      CHECK(std::string(e.what()).find("blocked") != std::string::npos);
    }
    CHECK(threw);
    CHECK(!fs::exists(work / "new"));
    CHECK_EQ(entries(work), before);
  }
  // A file under a path whose parent is a file: refused, nothing made.
  {
    size_t before = entries(work);
    OutputBatch b;
    b.add((work / "a/two.txt/x.txt").string(), "x\n");
    bool threw = false;
    try { b.commit(); } catch (const std::runtime_error&) { threw = true; }
    CHECK(threw);
    CHECK_EQ(entries(work), before);
    CHECK_EQ(slurp(work / "a/two.txt"), std::string("two\n"));
  }
  // The same target twice in one run is a bug of the caller.
  {
    OutputBatch b;
    b.add((work / "twice.txt").string(), "1");
    b.add((work / "twice.txt").string(), "2");
    bool threw = false;
    try { b.commit(); } catch (const std::runtime_error&) { threw = true; }
    CHECK(threw);
    CHECK(!fs::exists(work / "twice.txt"));
  }
  fs::remove_all(work);
})
