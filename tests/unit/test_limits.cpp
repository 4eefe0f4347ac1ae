// The bounds of the router and its case reader: the work limit stops the router with
// a message naming it, and a case with too many nets stops at the first net too many.
#include <filesystem>
#include <fstream>
#include <unistd.h>

#include "check.hpp"
#include "common/diag.hpp"
#include "route/route.hpp"

using namespace rotlay;
using namespace rotlay::route;
namespace fs = std::filesystem;

namespace {

// The work limit stops the router: the nets left over fail and name the limit.
void testWorkLimit() {
  GridCase gc = parseGridCase((fs::path(testing::sourceDir()) / "tests/cases/route/ripup.grid").string());
  Options tight;
  tight.maxWaveSteps = 10;
  Result r = routeNets(gc.grid, gc.nets, tight);
  CHECK(r.routedCount() < 2);
  int named = 0;
  for (const auto& n : r.nets)
    if (!n.routed && n.failure.find("work limit of 10 wave steps") != std::string::npos) ++named;
  CHECK_EQ(named, 2 - r.routedCount());
  CHECK(verify(gc.grid, gc.nets, r).empty());
  Result full = routeNets(gc.grid, gc.nets, Options{});
  CHECK_EQ(full.routedCount(), 2);
}

// A case with more nets than the reader's bound stops at the line of the first net too many.
void testNetLimit() {
  fs::path file = fs::temp_directory_path() / ("rotlay_nets_" + std::to_string(::getpid()) + ".grid");
  {
    std::ofstream f(file);
    f << "grid 200 200 layers li1 met1\n";
    for (int n = 0; n <= kMaxGridNets; ++n) f << "pin n" << n << " li1 " << n % 200 << " " << n / 200 << "\n";
  }
  bool threw = false;
  try {
    parseGridCase(file.string());
  } catch (const InputError& e) {
    threw = true;
    CHECK(std::string(e.what()).find(":" + std::to_string(kMaxGridNets + 2) + ": more than " +
                                     std::to_string(kMaxGridNets) + " nets") != std::string::npos);
  }
  CHECK(threw);
  fs::remove(file);
}

}  // namespace

TEST_MAIN({
  testWorkLimit();
  testNetLimit();
})
