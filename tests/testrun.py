"""Runs a test file's test_* functions without pytest (the gate's Python test stages):
one PASS line each, FAIL and exit 1 on the first failing assertion."""
import sys
import time


def run(namespace, name):
    tests = [(n, f) for n, f in sorted(namespace.items()) if n.startswith("test_") and callable(f)]
    t0 = time.time()
    for n, f in tests:
        try:
            f()
        except AssertionError as e:
            print("FAIL %s: %s" % (n, e))
            return 1
        print("PASS %s" % n)
    print("PASS %s: %d tests (%.1f s)" % (name, len(tests), time.time() - t0))
    return 0


if __name__ == "__main__":
    sys.exit("tests/testrun.py is imported by the test files, not run")
