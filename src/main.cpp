// rotlay: stick descriptions to signed-off SKY130 layout.
#include <iostream>
#include <new>
#include <string>
#include <vector>

#include "common/args.hpp"
#include "common/diag.hpp"
#include "euler/euler.hpp"
#include "route/route.hpp"

namespace rotlay {
int cellCommand(const std::vector<std::string>& args);    // expand/cell_command.cpp
int rulesCommand(const std::vector<std::string>& args);   // expand/cell_command.cpp
int assembleCommand(const std::vector<std::string>& args);   // assemble/
int auditCommand(const std::vector<std::string>& args);      // audit/cuts.cpp
}  // namespace rotlay

static void usage() {
  std::cerr <<
      "usage: rotlay <command> [args]\n"
      "  cell STICK... [--with STICK] [--rules min|relaxed] [--tech DIR] [--out DIR] [--reports DIR]\n"
      "                                                                 generate leaf cells\n"
      "  cell STICK... --lef FILE [--lef-obs LAYER,...]                 write the LEF abstract of the cells\n"
      "  euler FILE                                                     gate order of a .graph case\n"
      "  route FILE [-v]                                                route a .grid case\n"
      "  rules [--tech DIR] [--rules min|relaxed]                       check and print the rule table\n"
      "  assemble SLICE [--width N] [--library L] [--macro NAME] [--out DIR] [--lef F] [--verilog F] [--stats F]\n"
      "           [--tech DIR] [--cells DIR]\n"
      "                                                                 build a slice and the macro\n"
      "  audit GDS [--top CELL] [--expect-singles N] [--list] [--tech DIR]\n"
      "                                                                 count cuts per contact/via node\n"
      "Bad input stops with FILE:LINE: message (FILE: byte N: for GDS), exit 2, nothing written.\n";
}

int main(int argc, char** argv) {
  if (argc < 2) {
    usage();
    return 2;
  }
  std::string cmd = argv[1];
  std::vector<std::string> args(argv + 2, argv + argc);
  try {
    if (cmd == "euler" || cmd == "route") {
      rotlay::Args a(args);
      std::string file;
      bool verbose = false;
      while (!a.done()) {
        const std::string& w = a.next();
        if (cmd == "route" && w == "-v") verbose = true;
        else if (!w.empty() && w[0] != '-' && file.empty()) file = w;
        else a.unknown();
      }
      if (file.empty()) throw rotlay::InputError(rotlay::kCommandLine, 1, "rotlay " + cmd + " needs a FILE");
      return cmd == "euler" ? rotlay::euler::eulerCommand(file) : rotlay::route::routeCommand(file, verbose);
    }
    if (cmd == "cell") return rotlay::cellCommand(args);
    if (cmd == "rules") return rotlay::rulesCommand(args);
    if (cmd == "assemble") return rotlay::assembleCommand(args);
    if (cmd == "audit") return rotlay::auditCommand(args);
    if (cmd == "-h" || cmd == "--help" || cmd == "help") {
      usage();
      return 0;
    }
    std::cerr << rotlay::kCommandLine << ":1: unknown command '" << cmd << "'\n";
    usage();
    return 2;
  } catch (const rotlay::InputError& e) {
    std::cerr << e.what() << "\n";
    return 2;
  } catch (const std::bad_alloc&) {
    std::cerr << "rotlay " << cmd << ": out of memory\n";
    return 2;
  } catch (const std::exception& e) {
    // Not a fault of the input that a reader caught: a generator failure without a
    // place in the input, or a bug. Still exit 2 (nothing was written).
    std::cerr << "rotlay " << cmd << ": error: " << e.what() << "\n";
    return 2;
  }
}
