import argparse
import json
import sys
from pathlib import Path

import numpy as np

from hoaser.deck import Codes
from model import eye
from model.params import Params


def read_record(path):
    try:
        record = json.loads(Path(path).read_text())
    except OSError as exc:
        raise ValueError(f"no model run record at {path} ({exc.strerror})") from None
    except json.JSONDecodeError as exc:
        raise ValueError(f"{path}: garbled model run record ({exc})") from None
    missing = [name for name in ("corner", "params", "codes", "scan", "trace", "bringup_us") if name not in record]
    if missing:
        raise ValueError(f"{path}: the record lacks {', '.join(missing)} (a run whose bring-up failed has no scan)")
    return record


def bathtub(record, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    params = Params.from_dict(record["params"])
    codes = Codes(**record["codes"])
    steps = np.array(sorted(record["scan"]), dtype=float)
    if steps.size == 0:
        raise ValueError("the record holds no scan step")
    threshold = steps[:, 0] * params.thr_step_mv
    ratio = steps[:, 2] / steps[:, 1]
    low, high = eye.pad_levels(params, codes, params.sample_phase_ui)
    floor = 0.5 / steps[:, 1].max()

    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.semilogy(threshold, np.maximum(ratio, floor), "o-", markersize=2.5, color="C0",
                  label=f"margin scan, logic on the model ({int(steps[0, 1])} samples a code)")
    axes.axvspan(high, low, color="C2", alpha=0.2,
                 label=f"model's pad eye at {params.sample_phase_ui:+.2f} UI, {low - high:.0f} mV")
    axes.axhline(floor, color="0.5", linewidth=0.8, linestyle=":")
    axes.annotate("no errors", (threshold[0], floor), xytext=(2, 4), textcoords="offset points", fontsize=8)
    axes.set_xlabel("comp1 threshold (mV)")
    axes.set_ylabel("errors per sample")
    axes.set_title(f"margin scan at {record['corner']}, model (tap {codes.tap}, duty {codes.duty})", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(loc="upper center", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def trace(record, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4.2))
    for number, (clock_duty, points) in enumerate(sorted(record["trace"].items(), reverse=True)):
        if not points:
            raise ValueError(f"the trace at clock duty {clock_duty} is empty")
        # each code holds to the end of the bring-up
        points = np.array(points + [[record["bringup_us"][clock_duty], *points[-1][1:]]], dtype=float)
        style = "-" if number == 0 else "--"
        for column, name in ((1, "trim0"), (2, "trim1"), (3, "duty"), (4, "phase")):
            axes.step(points[:, 0], points[:, column], style, where="post", color=f"C{column - 1}",
                      label=f"{name}, clock duty {float(clock_duty):.2f}")
    axes.set_xlabel("time from reset release (us)")
    axes.set_ylabel("code")
    axes.set_title(f"bring-up at {record['corner']}, logic on the model", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.18), fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.plots")
    parser.add_argument("record", help="model_run.json of a model bench run")
    parser.add_argument("folder", help="where bathtub.png and training.png go")
    args = parser.parse_args(argv)
    record = read_record(args.record)
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    bathtub(record, folder / "bathtub.png")
    trace(record, folder / "training.png")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as exc:
        sys.exit(f"model.plots: {exc}")
