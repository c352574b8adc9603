import argparse
import copy
import json
import resource
import sys

from hoaser import channel, spice
from hoaser.deck import UI, Corner
from model import eye, plant

BLOCKS = ("driver", "duty", "detector", "comparators")
CLOCK_DUTIES = (0.55, 0.45)
SAMPLES = 127

# a failed bring-up never reaches done; this is far past the row's limit, so the row fails
FAILED_US = 1000.0
# a scan that did not run, or found no zero-error threshold, is 100% off the eye
FAILED_PCT = 100.0

RECORD = "model_run.json"
MONITOR_FIELDS = ("thr_step_mv", "thr_range_mv", "sample_phase_ui", "ck5_pad_delay_ps")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def characterised(corner, log):
    """The corner's parameters from its own block decks, with the monitor's threshold steps and sampling
    phase, for each clock duty; only the duty decks run again for the second sign."""
    from hoaser import characterise, monitor

    runs = []
    for clock_duty in CLOCK_DUTIES:
        folder = corner.folder / f"blocks_{round(clock_duty * 100)}"
        before = cpu_seconds()
        if not runs:
            params = characterise.params(corner, folder, BLOCKS, clock_duty=clock_duty)
            found = monitor.measure(corner, corner.folder / "monitor", lambda line: log(prefixed(line, "monitor_")))
            for name in MONITOR_FIELDS:
                if name not in found:
                    raise ValueError(f"the monitor bench gave no {name}")
                setattr(params, name, found[name])
        else:
            duty = characterise.params(corner, folder, ("duty",), clock_duty=clock_duty)
            params = copy.deepcopy(runs[0])
            params.clock_duty = clock_duty
            params.duty_raw_ps, params.duty_bit_ps = duty.need("duty_raw_ps", "duty_bit_ps")
            params.extra = {**params.extra, **duty.extra}
        params.check()
        folder.mkdir(parents=True, exist_ok=True)
        params.save(folder / "params.json")
        log(f"characterise_{round(clock_duty * 100)}_cpu_s = {cpu_seconds() - before:.4g}")
        log(f"* parameters at clock duty {clock_duty}: {json.dumps(params.__dict__)}")
        runs.append(params)
    return runs


def prefixed(line, prefix):
    """A figure line of another bench's log under a name of its own here."""
    if "=" not in line or line.startswith("*") or line.startswith(prefix):
        return line
    return prefix + line


def zero_error_span(scan):
    """Lowest and highest code of the run of zero-error thresholds around the middle code, and the run's width in codes.

    A run that reaches an end of the scanned codes has no edge there, so it fails.
    """
    steps = sorted((int(code), int(samples), int(errors)) for code, samples, errors in scan)
    if not steps:
        raise ValueError("the scan returned no threshold step")
    codes = [code for code, _, _ in steps]
    if len(set(codes)) != len(codes) or codes != list(range(codes[0], codes[-1] + 1)):
        raise ValueError("the scan's threshold codes are not one step each")
    if any(samples <= 0 for _, samples, _ in steps):
        raise ValueError("a threshold step compared no sample")
    clean = [errors == 0 for _, _, errors in steps]
    middle = min(range(len(codes)), key=lambda i: (not clean[i], abs(codes[i])))
    if not clean[middle]:
        return None
    low = high = middle
    while low > 0 and clean[low - 1]:
        low -= 1
    while high < len(codes) - 1 and clean[high + 1]:
        high += 1
    if low == 0 or high == len(codes) - 1:
        raise ValueError(f"zero errors reach the end of the scan at code {codes[0] if low == 0 else codes[-1]}")
    return codes[low], codes[high], high - low + 1


def bathtub_error_pct(span_codes, step_mv, height_mv):
    """Zero-error threshold span (one code is one step wide at each edge) against the eye height, in percent."""
    if not height_mv > 0 or not step_mv > 0:
        raise ValueError(f"eye height {height_mv} mV and threshold step {step_mv} mV must be positive")
    return abs(span_codes * step_mv - height_mv) / height_mv * 100


def tap_code():
    """The post-cursor code that cancels the channel's first post-cursor, as the lane sets it."""
    return channel.post_cursor_code(channel.pulse_response(UI, pads=True))


def bring_up(params, folder, scan, tap, log):
    from hoaser.training import train

    result = train(params, folder, pattern="prbs7", scan=scan, tap=tap, samples=SAMPLES)
    if result.done:
        log(f"* bring-up at clock duty {params.clock_duty} done in {result.bringup_us:.4g} us, codes {result.codes}")
    else:
        log(f"* bring-up at clock duty {params.clock_duty} failed after {result.bringup_us:.4g} us: "
            f"{', '.join(result.cause)}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench")
    parser.parse_args(argv)
    corner = Corner.from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)

    def log(line):
        print(line, flush=True)

    figures = {}
    record = {"corner": corner.name}

    # blocks, then the logic on the model, at both signs of the clock's duty error
    tap = tap_code()
    figures["tap_code"] = tap
    runs = []
    for number, params in enumerate(characterised(corner, log)):
        before = cpu_seconds()
        name = round(params.clock_duty * 100)
        result = bring_up(params, corner.folder / f"training_{name}", number == 0, tap, log)
        figures[f"training_{name}_cpu_s"] = cpu_seconds() - before
        runs.append((params, result))
    failed = [result for _, result in runs if not result.done]
    figures["bringup_us"] = FAILED_US if failed else max(result.bringup_us for _, result in runs)
    for params, result in runs:
        figures[f"bringup_{round(params.clock_duty * 100)}_us"] = result.bringup_us

    # margin scan against the model's pad eye where comp1 samples
    params, result = runs[0]
    before = cpu_seconds()
    figures["plant_noise_mv"] = plant.NOISE_MV
    if result.done:
        codes = result.codes
        height = eye.pad(params, codes, params.sample_phase_ui)
        figures["pad_eye_mv"] = height
        span = zero_error_span(result.scan)
        if span is None:
            log("* the margin scan found no threshold without errors")
            figures["bathtub_error_pct"] = FAILED_PCT
        else:
            low, high, width = span
            figures["scan_span_mv"] = width * params.thr_step_mv
            figures["bathtub_error_pct"] = bathtub_error_pct(width, params.thr_step_mv, height)
            log(f"* zero errors from threshold code {low} to {high}")
        far_height, far_width = eye.far_end(params, codes)
        figures["far_eye_height_mv"] = far_height
        figures["far_eye_width_ui"] = far_width
        estimate, assumed = eye.ber_log10(params, codes)
        figures["ber_log10"] = estimate
        figures.update(assumed)
        record.update({"params": params.__dict__, "codes": {name: getattr(codes, name) for name in
                                                            ("duty", "tap", "trim0", "trim1", "thr1", "phase")},
                       "scan": result.scan, "pad_eye_mv": height})
    else:
        log("* no margin scan: the bring-up at clock duty 0.55 failed")
        figures["bathtub_error_pct"] = FAILED_PCT
    figures["eye_cpu_s"] = cpu_seconds() - before
    record["trace"] = {str(params.clock_duty): result.trace for params, result in runs}
    record["bringup_us"] = {str(params.clock_duty): result.bringup_us for params, result in runs}
    (corner.folder / RECORD).write_text(json.dumps(record, indent=1) + "\n")

    figures["model_cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        log(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, RuntimeError) as exc:
        sys.exit(f"model: {exc}")
