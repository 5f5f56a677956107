#!/usr/bin/env python3
"""Unit tests of the project's own measurements."""

import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))


def main():
    print("running the measurement tests in tests/")
    suite = unittest.defaultTestLoader.discover(HERE, pattern="test_*.py", top_level_dir=HERE)
    result = unittest.TextTestRunner(verbosity=2).run(suite)
    failed = len(result.failures) + len(result.errors) + len(result.unexpectedSuccesses)
    misses = len(result.expectedFailures)
    passed = result.testsRun - failed - misses - len(result.skipped)
    for case, _ in result.expectedFailures:
        print(f"listed miss: {case.id()}")
    if result.skipped:
        print("skipped tests are not allowed here")
        failed += len(result.skipped)
    print(f"{passed} passed, {failed} failed")
    return 1 if failed or result.testsRun == 0 else 0


if __name__ == "__main__":
    sys.exit(main())
