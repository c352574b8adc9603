import json
import math
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

DUTY_BITS = 7
TRIM_BITS = 6


@dataclass
class Params:
    """One corner's figures for the bit-by-bit model, each measured on transistors in the run that uses it.

    A field left at None was not characterised; whatever needs it must fail rather than guess.
    Codes are those of the lane's pins: duty and trim two's complement, tap unsigned.

    Signs: duty_raw_ps is even minus odd at the pad at duty code 0, and duty_bit_ps[b] the change of
    even minus odd with bit b alone set (bit 6, the sign bit, stands for code -64). A comparator's
    offset is the voltage that adds to its input (it decides high on in_p - in_n + offset > trip), and
    trim_bit_mv[b] and thr_step_mv are the rise of its trip point for bit b alone (bit 5 for code
    -32) and for one threshold code. det_mv_per_ps is the detector's differential output per ps of
    even minus odd on an alternating pattern with the tap off. sample_phase_ui is comp1's sampling
    instant from the bit centre, late positive.
    """

    corner: str
    clock_duty: float = 0.55
    source: str = ""

    # pad, with channel and far-end termination as load, tap off; rise_ps is 20 to 80%, and
    # tap_step_ratio the post-cursor current of one tap code over the main current
    swing_mvppd: float | None = None
    rise_ps: float | None = None
    tap_step_ratio: float | None = None
    pad_offset_mv: float | None = None

    # duty dac, even minus odd at the pad
    duty_raw_ps: float | None = None
    duty_bit_ps: list[float] | None = None

    # duty detector
    det_mv_per_ps: float | None = None
    det_ripple_mv: float | None = None
    det_tau_ns: float | None = None

    # comparators, input referred at trim 0 and threshold 0
    comp0_offset_mv: float | None = None
    comp1_offset_mv: float | None = None
    trim_bit_mv: list[float] | None = None
    thr_step_mv: float | None = None
    thr_range_mv: float | None = None

    # margin comparator against the pad
    sample_phase_ui: float | None = None
    ck5_pad_delay_ps: float | None = None

    extra: dict = field(default_factory=dict)

    def need(self, *names):
        """The named figures, or a failure that lists every one not characterised."""
        missing = [name for name in names if getattr(self, name) is None]
        if missing:
            raise ValueError(f"parameters at {self.corner} lack {', '.join(missing)}")
        values = [getattr(self, name) for name in names]
        return values[0] if len(values) == 1 else values

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except json.JSONDecodeError as exc:
            raise ValueError(f"{path}: not a parameter file ({exc})") from None
        return cls.from_dict(data, str(path))

    @classmethod
    def from_dict(cls, data, origin="parameters"):
        if not isinstance(data, dict):
            raise ValueError(f"{origin}: not a parameter set")
        known = {item.name for item in fields(cls)}
        unknown = sorted(set(data) - known)
        if unknown:
            raise ValueError(f"{origin}: unknown parameters {', '.join(unknown)}")
        if "corner" not in data:
            raise ValueError(f"{origin}: no corner named")
        params = cls(**data)
        params.check()
        return params

    def check(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name in ("corner", "source", "extra") or value is None:
                continue
            values = value if isinstance(value, list) else [value]
            if not all(isinstance(number, (int, float)) and math.isfinite(number) for number in values):
                raise ValueError(f"{self.corner}: {item.name} is not a finite number: {value!r}")
        for name, width in (("duty_bit_ps", DUTY_BITS), ("trim_bit_mv", TRIM_BITS)):
            value = getattr(self, name)
            if value is not None and len(value) != width:
                raise ValueError(f"{self.corner}: {name} has {len(value)} bits, not {width}")
        if not 0 < self.clock_duty < 1:
            raise ValueError(f"{self.corner}: clock duty {self.clock_duty} is not a fraction")
