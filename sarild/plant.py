import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

CODES = 16
MODULUS = 16          # MMD ratio while the calibration counts
LOOP_GAIN = 1 / 16    # share of the frequency error the loop removes each reference cycle
NO_OUTPUT_HZ = 1e6    # a free-running frequency below this stands for a code that does not oscillate


@dataclass
class Plant:
    """What the logic sees of the VCO bank, the ILFD and the closed loop."""

    band_hz: list        # 16 VCO frequencies (Hz) at the calibration hold (vctrl at vdd/2), index = band code
    kvco: float          # Hz/V near the hold point
    vctrl_low: float     # V, lowest control voltage in the pump's compliance (0.45)
    vctrl_high: float    # V, highest (vdd - 0.45)
    vdd: float
    ilfd_free_hz: list   # 16 free-running ILFD output frequencies (Hz), index = DAC code
    ilfd_lock_low_hz: list   # per DAC code, lowest VCO (input) frequency that locks (Hz)
    ilfd_lock_high_hz: list  # per DAC code, highest VCO (input) frequency that locks (Hz)
    f_ref: float = 100e6
    source: str = ""     # the run or plan the numbers came from

    def __post_init__(self):
        for name in ("band_hz", "ilfd_free_hz", "ilfd_lock_low_hz", "ilfd_lock_high_hz"):
            values = [float(value) for value in getattr(self, name)]
            if len(values) != CODES:
                raise ValueError(f"{name}: {len(values)} values, not {CODES}")
            if not all(math.isfinite(value) and value > 0 for value in values):
                raise ValueError(f"{name}: every value must be a positive frequency")
            setattr(self, name, values)
        for name in ("kvco", "vctrl_low", "vctrl_high", "vdd", "f_ref"):
            value = float(getattr(self, name))
            if not math.isfinite(value) or value <= 0:
                raise ValueError(f"{name} must be positive, not {value}")
            setattr(self, name, value)
        if not self.vctrl_low < self.vdd / 2 < self.vctrl_high < self.vdd:
            raise ValueError("the hold point vdd/2 must lie inside the control range")
        for code, (low, high) in enumerate(zip(self.ilfd_lock_low_hz, self.ilfd_lock_high_hz)):
            if low > high:
                raise ValueError(f"DAC code {code}: lock range {low:g} to {high:g} Hz is reversed")

    @classmethod
    def from_table(cls, table):
        known = set(cls.__dataclass_fields__)
        unknown = set(table) - known
        if unknown:
            raise ValueError(f"unknown plant keys {sorted(unknown)}")
        return cls(**table)

    @classmethod
    def load(cls, path):
        """The [plant] table of a TOML file."""
        table = tomllib.loads(Path(path).read_text())
        if "plant" not in table:
            raise ValueError(f"{path}: no [plant] table")
        return cls.from_table(table["plant"])

    def reach_hz(self, band, drift_hz=0.0):
        """Lowest and highest VCO frequency of BAND within the control range."""
        low = self.band_hz[band] + drift_hz + self.kvco * (self.vctrl_low - self.vdd / 2)
        high = self.band_hz[band] + drift_hz + self.kvco * (self.vctrl_high - self.vdd / 2)
        return low, high

    def ilfd_locks(self, dac, vco_hz):
        return self.ilfd_lock_low_hz[dac] <= vco_hz <= self.ilfd_lock_high_hz[dac]

    def count(self, output_hz, cycles=256, modulus=MODULUS):
        """div_clk cycles in CYCLES reference cycles for an ILFD output frequency."""
        return output_hz / modulus * cycles / self.f_ref


@dataclass
class Loop:
    """The plant around its loop, stepped in reference cycles.

    Out of hold the VCO follows the divider word through three first-order
    lags of LOOP_GAIN a reference cycle each, which stand for a loop of about
    1 MHz bandwidth and its filter poles, and keep most of the MASH's noise
    off the control voltage. The divider phase stays bounded, because the sum
    of word less tracked word is the change of each tracked value over
    LOOP_GAIN. An unlocked ILFD runs
    free, so the error no longer depends on the VCO and the control voltage
    runs to a rail.
    """

    plant: Plant
    drift_hz: float = 0.0        # VCO temperature drift, added to every band
    ilfd_shift_hz: float = 0.0   # moves the ILFD map (output side)
    frozen_hz: float = None      # VCO frequency that ignores vctrl
    dead: bool = False           # nothing reaches the MMD
    vctrl: float = field(default=None)
    tracked: list = field(default=None)   # the word after the first two lags

    def __post_init__(self):
        if self.vctrl is None:
            self.vctrl = self.plant.vdd / 2

    def hold(self):
        self.vctrl = self.plant.vdd / 2
        self.tracked = None

    def vco_hz(self, band):
        if self.frozen_hz is not None:
            return self.frozen_hz
        plant = self.plant
        return plant.band_hz[band] + self.drift_hz + plant.kvco * (self.vctrl - plant.vdd / 2)

    def ilfd_locked(self, band, dac):
        plant = self.plant
        vco = self.vco_hz(band)
        shift = 2 * self.ilfd_shift_hz
        return plant.ilfd_lock_low_hz[dac] + shift <= vco <= plant.ilfd_lock_high_hz[dac] + shift

    def output_hz(self, band, dac, vco_on=True):
        """ILFD output frequency into the MMD, 0 when none."""
        if self.dead or not vco_on:
            return 0.0
        if self.ilfd_locked(band, dac):
            return self.vco_hz(band) / 2
        free = self.plant.ilfd_free_hz[dac] + self.ilfd_shift_hz
        return free if free >= NO_OUTPUT_HZ else 0.0

    def step(self, band, dac, mean_word, cycles):
        """Advance the closed loop by CYCLES reference cycles at a mean word.

        Returns True while vctrl stays inside the control range.
        """
        if cycles <= 0 or not math.isfinite(mean_word):
            raise ValueError("need a positive cycle count and a finite word")
        plant = self.plant
        share = 1 - (1 - LOOP_GAIN) ** cycles
        if self.tracked is None:
            self.tracked = [self.output_hz(band, dac) / plant.f_ref] * 2
        self.tracked[0] += share * (mean_word - self.tracked[0])
        self.tracked[1] += share * (self.tracked[0] - self.tracked[1])
        error = 2 * plant.f_ref * self.tracked[1] - 2 * self.output_hz(band, dac)
        wanted = self.vctrl + share * error / plant.kvco
        self.vctrl = min(max(wanted, plant.vctrl_low), plant.vctrl_high)
        return self.vctrl == wanted


def locked_codes(plant, vco_hz):
    """DAC codes whose ILFD locks at VCO_HZ."""
    return [code for code in range(CODES) if plant.ilfd_locks(code, vco_hz)]
