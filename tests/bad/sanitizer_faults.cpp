// Deliberate faults for flow/sanitize: it builds this with the sanitizer flags and
// requires a report from each, so a silent sanitizer build cannot pass the stage.
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <vector>

int main(int argc, char**) {
  volatile int64_t bucket = -argc;   // a negative bucket index, as common/spatial.hpp had
#ifdef FAULT_shift
  int64_t key = (bucket << 32) ^ 7;  // left shift of a negative value: undefined
  std::printf("%lld\n", static_cast<long long>(key));
#endif
#ifdef FAULT_overflow
  std::vector<int> v(4, 0);
  int* p = v.data();
  std::printf("%d\n", p[4 - static_cast<int>(bucket) - 1]);   // one past the end
#endif
  return 0;
}
