// Where a second cut fits beside a single one: one geometric test for the assembler
// (which then draws the cut and its landings) and for `rotlay audit --fits` (which
// counts the single cuts between leaves that could have had a second one), so both
// sides of a comparison are judged alike.
#pragma once
#include <functional>
#include <optional>
#include <string>

#include "common/geometry.hpp"
#include "rules/rules.hpp"

namespace rotlay {

// The rules of one cut layer and its two landing layers, at the kit's minimum (what
// DRC allows) or relaxed.
struct CutFitRules {
  Coord cutWidth = 0, cutSpace = 0;
  Coord enc[2] = {0, 0}, encEnd[2] = {0, 0};   // landing enclosure: [0] lower, [1] upper
  Coord space[2] = {0, 0};                     // landing layer spacing
  // cutRule: rule prefix of the cut ("mcon", "via", "via2"); a missing *.end rule is the
  // plain enclosure.
  static CutFitRules of(const RuleTable& r, const std::string& cutRule, const std::string& lower,
                        const std::string& upper, bool minimum);
};

struct SecondCut {
  Box cut;
  Box landing[2];   // lower, upper: each holds both cuts with the enclosures
};

// Layers of the test: 0 lower landing, 1 upper landing, 2 the cut layer.
// clear(layer, box, spacing): no shape of another node lies closer than `spacing`, and no
// shape of the node itself lies closer without touching (a notch).
using FitClear = std::function<bool(int, const Box&, Coord)>;

// The first position (right, left, up, down of `cut`, at the cut pitch) where a second
// cut and landings holding both cuts keep every spacing; nothing if none does.
std::optional<SecondCut> secondCutFit(const Box& cut, const CutFitRules& r, const FitClear& clear);

// Rule prefix of a cut layer of layers.txt ("licon1" -> "licon").
std::string cutRuleOf(const std::string& cutLayer);

}  // namespace rotlay
