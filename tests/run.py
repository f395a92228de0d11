#!/usr/bin/env python3
"""Unit tests of the project's own measurements."""
import importlib.util
import pathlib
import sys
import traceback

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))


def listed_misses():
    # Known failing cases stay in and are reported, but do not fail the run
    path = HERE / "misses"
    if not path.exists():
        return {}
    misses = {}
    for line in path.read_text().splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            name, _, reason = line.partition(" ")
            misses[name] = reason.strip()
    return misses


def main():
    misses = listed_misses()
    passed = failed = missed = 0
    for path in sorted(HERE.glob("test_*.py")):
        spec = importlib.util.spec_from_file_location(path.stem, path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        for name in sorted(dir(module)):
            if not name.startswith("test_"):
                continue
            key = f"{path.stem}.{name}"
            try:
                getattr(module, name)()
            except Exception:
                if key in misses:
                    missed += 1
                    print(f"MISS {key}: {misses[key]}")
                else:
                    failed += 1
                    print(f"FAIL {key}")
                    traceback.print_exc()
                continue
            if key in misses:
                print(f"PASS {key} (listed as a miss; remove it from tests/misses)")
                failed += 1
            else:
                passed += 1
                print(f"ok   {key}")
    if missed:
        print(f"{missed} listed misses")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
