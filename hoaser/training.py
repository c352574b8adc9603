"""Bring-up of the logic on the model in Icarus, for the benches that use the codes it finds."""
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from hoaser import icarus
from hoaser.deck import Codes

RESULT = "training.json"
PARAMS = "training_params.json"
OPTIONS = "training_options.json"
CODE_FIELDS = ("trim0", "trim1", "duty", "tap", "thr1", "phase")
CAUSES = ("bias", "clock", "trim0", "trim1", "duty_timeout", "duty_range", "scan_lock")


@dataclass
class Training:
    done: bool
    fail: bool
    cause: list
    bringup_us: float
    codes: Codes
    trace: list = field(default_factory=list)
    scan: list = field(default_factory=list)
    strobes: int = 0


def train(params, folder, pattern="prbs7", scan=False, tap=5, phase=0, samples=127,
          plant="model.plant:Plant", seed=1):
    """Compiles the logic into folder, brings it up on the plant there, and reads what it found.

    Raises on a compile failure, a crash, a simulated time-out or a missing or garbled result.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / RESULT).unlink(missing_ok=True)
    params.save(folder / PARAMS)
    options = {"pattern": pattern, "scan": bool(scan), "tap": int(tap), "phase": int(phase),
               "samples": int(samples), "plant": plant, "seed": int(seed)}
    (folder / OPTIONS).write_text(json.dumps(options) + "\n")
    sim = icarus.build(folder)
    env = {"HOASER_TRAINING": str(folder)}
    results = icarus.run(sim, folder, "hoaser.training_case", [], env, results="training.xml",
                         log="training.log")
    failed = failures(results)
    if failed:
        raise RuntimeError(f"the training run failed ({', '.join(failed)}), see {folder / 'training.log'}")
    return read_result(folder / RESULT)


def cases(results):
    """Cases run and names of those failed in a cocotb results file; an empty or unreadable file is a failure."""
    import xml.etree.ElementTree as tree

    try:
        root = tree.parse(results).getroot()
    except (OSError, tree.ParseError) as exc:
        raise RuntimeError(f"{results}: unreadable results ({exc})") from None
    found = root.findall(".//testcase")
    if not found:
        raise RuntimeError(f"{results}: no test case ran")
    return len(found), [case.get("name", "?") for case in found
                        if case.find("failure") is not None or case.find("error") is not None]


def failures(results):
    """Names of failed cases in a cocotb results file."""
    return cases(results)[1]


def read_result(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as exc:
        raise RuntimeError(f"no training result at {path} ({exc.strerror})") from None
    except json.JSONDecodeError as exc:
        raise RuntimeError(f"{path}: garbled training result ({exc})") from None
    if not isinstance(data, dict):
        raise RuntimeError(f"{path}: training result is not a table")
    missing = [name for name in ("done", "fail", "cause", "bringup_us", "codes", "trace", "scan")
               if name not in data]
    if missing:
        raise RuntimeError(f"{path}: training result lacks {', '.join(missing)}")
    if not isinstance(data["done"], bool) or not isinstance(data["fail"], bool) or data["done"] == data["fail"]:
        raise RuntimeError(f"{path}: training result must be exactly one of done and fail")
    unknown = [cause for cause in data["cause"] if cause not in CAUSES]
    if not isinstance(data["cause"], list) or unknown:
        raise RuntimeError(f"{path}: unknown causes {unknown}")
    if data["fail"] and not data["cause"]:
        raise RuntimeError(f"{path}: a failed bring-up with no cause")
    bringup = data["bringup_us"]
    if not isinstance(bringup, (int, float)) or not math.isfinite(bringup) or bringup <= 0:
        raise RuntimeError(f"{path}: bring-up time {bringup!r} is not a positive number")
    codes = data["codes"]
    if not isinstance(codes, dict) or sorted(codes) != sorted(CODE_FIELDS) \
            or not all(isinstance(codes[name], int) for name in CODE_FIELDS):
        raise RuntimeError(f"{path}: codes must be integers for {', '.join(CODE_FIELDS)}")
    for name, row in (("trace", 5), ("scan", 3)):
        if not isinstance(data[name], list) or any(not isinstance(item, list) or len(item) != row
                                                   for item in data[name]):
            raise RuntimeError(f"{path}: every {name} entry must hold {row} numbers")
    return Training(done=data["done"], fail=data["fail"], cause=list(data["cause"]),
                    bringup_us=float(bringup), codes=Codes(**codes),
                    trace=[tuple(item) for item in data["trace"]],
                    scan=[tuple(item) for item in data["scan"]], strobes=int(data.get("strobes", 0)))
