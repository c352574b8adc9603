import argparse
import os
import resource
import sys
from pathlib import Path

from hoaser import icarus, training
from hoaser.deck import ROOT

CASES = ROOT / "tests" / "logic"
MODULE = "logic_cases"
PLANT = "model.plant:Plant"


def count(results):
    """Cases run and cases failed in a cocotb results file; a file with no case is a failure."""
    return training.cases(results)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the logic's cocotb bench on the model")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    parser.add_argument("--plant", default=PLANT)
    parser.add_argument("--cases", default=None, help="comma-separated case names")
    args = parser.parse_args(argv)

    folder = Path(args.folder).resolve()
    try:
        sim = icarus.build(folder / "sim")
        env = {"HOASER_PLANT": args.plant}
        if args.cases:
            env["COCOTB_TEST_FILTER"] = "|".join(f".*{name}" for name in args.cases.split(","))
        results = icarus.run(sim, folder / "sim", MODULE, [CASES], env)
        tests, failed = count(results)
    except RuntimeError as exc:
        print(f"logic: {exc}", file=sys.stderr)
        return 1

    for name in failed:
        print(f"* failed: {name}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"* cpu_seconds {cpu.ru_utime + cpu.ru_stime:.1f}")
    print(f"tests = {tests}")
    print(f"failures = {len(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
