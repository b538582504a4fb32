"""ILFD alone: lock span of the drawn divider at its calibrated DAC code, around 3.2 GHz."""

import sys
from concurrent.futures import ThreadPoolExecutor

from benches.duty import preset
from benches.duty import CpuParts
from benches.ilfd import Bench, cpu_seconds
from sarild.measure import MeasureError
from sarild.spice import SimulationError, corner, schematic_lines

# SETUP
CENTRE_HZ = 3.2e9
REACH_HZ = 0.2e9  # sweeps end this far from the centre
AROUND = ("bias", "vco", "vco_buf", "cml2cmos")  # never drawn here, so always their schematics


class AloneBench(Bench):
    """The ilfd bench's decks with the blocks round the divider from their schematics.

    The span is the hold range of a sweep out of the centre, since the row asks
    how far the divider stays locked. In a schematic run at tt the swept low
    edge read 3.0197 GHz and fixed-frequency probes locked down to 3.031 GHz.
    """

    def deck(self, text, name):
        return super().deck("\n".join([*schematic_lines(AROUND), text]), name)


def lock_span(low, high, centre=CENTRE_HZ):
    """Span between two edges that enclose the centre, in Hz."""
    if not low <= centre <= high:
        raise MeasureError(f"edges {low / 1e9:.4f} and {high / 1e9:.4f} GHz do not enclose "
                           f"{centre / 1e9:.4f} GHz")
    return high - low


def main(cpu):
    spot = corner()
    band, code, made_by = preset(spot["name"])
    print(f"ilfd_alone at corner {spot['name']}: VCO band {band}, DAC code {code} ({made_by})",
          file=sys.stderr)
    bench = AloneBench(spot["vdd"])

    # VCO SWING AT THE PRESET BAND
    with cpu.part("vco"):
        f_vco, swing, common = bench.vco(band)
    bench.amplitude = swing / 2
    bench.common = common
    print(f"vco_band = {band}")
    print(f"dac_code = {code}")
    print(f"vco_freq_ghz = {f_vco / 1e9:.4f}")
    print(f"vco_swing_v = {swing:.4f}")

    # LOCK AT THE CENTRE
    with cpu.part("lock_probes"):
        centred = bench.locks(code, CENTRE_HZ)
    if not centred:
        print("lock_span_mhz = 0")
        print(f"DAC code {code} does not lock at {CENTRE_HZ / 1e9:.3f} GHz", file=sys.stderr)
        return

    # EDGES
    with cpu.part("sweeps"), ThreadPoolExecutor(2) as pool:
        low = pool.submit(bench.sweep, code, CENTRE_HZ, CENTRE_HZ - REACH_HZ)
        high = pool.submit(bench.sweep, code, CENTRE_HZ, CENTRE_HZ + REACH_HZ)
        low, high = low.result(), high.result()
    print(f"lock_low_ghz = {low / 1e9:.4f}")
    print(f"lock_high_ghz = {high / 1e9:.4f}")
    print(f"lock_span_mhz = {lock_span(low, high) / 1e6:.1f}")
    print(f"{bench.runs} simulations", file=sys.stderr)


if __name__ == "__main__":
    parts = CpuParts()
    try:
        main(parts)
    except (SimulationError, MeasureError) as error:
        parts.report(cpu_seconds())
        print(f"ilfd_alone bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    parts.report(cpu_seconds())
