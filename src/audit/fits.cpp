#include "audit/fits.hpp"

namespace rotlay {

std::string cutRuleOf(const std::string& cutLayer) { return cutLayer == "licon1" ? "licon" : cutLayer; }

CutFitRules CutFitRules::of(const RuleTable& r, const std::string& cutRule, const std::string& lower,
                            const std::string& upper, bool minimum) {
  auto get = [&](const std::string& name) { return minimum ? r.min(name) : r.relaxed(name); };
  CutFitRules f;
  f.cutWidth = get(cutRule + ".width");
  f.cutSpace = get(cutRule + ".spacing");
  const std::string land[2] = {lower, upper};
  for (int k = 0; k < 2; ++k) {
    std::string e = land[k] + ".enclosure." + cutRule;
    f.enc[k] = get(e);
    f.encEnd[k] = r.has(e + ".end") ? get(e + ".end") : f.enc[k];
    f.space[k] = get(land[k] + ".spacing");
  }
  return f;
}

std::optional<SecondCut> secondCutFit(const Box& cut, const CutFitRules& r, const FitClear& clear) {
  const Coord pitch = cut.width() + r.cutSpace;
  const Coord steps[4][2] = {{pitch, 0}, {-pitch, 0}, {0, pitch}, {0, -pitch}};
  for (const auto& s : steps) {
    Box second(cut.x0 + s[0], cut.y0 + s[1], cut.x1 + s[0], cut.y1 + s[1]);
    if (!clear(2, second, r.cutSpace)) continue;
    Box pair = cut.united(second);
    SecondCut fit{second, {}};
    bool ok = true;
    for (int k = 0; k < 2 && ok; ++k) {
      // Either way round: the end enclosure on the pair's ends, or on its sides.
      Box a = pair.grown(r.encEnd[k], r.enc[k]), b = pair.grown(r.enc[k], r.encEnd[k]);
      if (s[0] == 0) std::swap(a, b);   // a vertical pair: its ends are the top and bottom
      if (clear(k, a, r.space[k])) fit.landing[k] = a;
      else if (clear(k, b, r.space[k])) fit.landing[k] = b;
      else ok = false;
    }
    if (ok) return fit;
  }
  return std::nullopt;
}

}  // namespace rotlay
