"""Duty cycle of a settled clock."""

from sarild.measure import MeasureError, crossings, duty_cycle


def settled_duty(time, value, level, cycles):
    """Duty cycle over the last CYCLES whole cycles of the waveform."""
    rises = crossings(time, value, level, "rise")
    if rises.size < cycles + 1:
        raise MeasureError(f"only {rises.size} rising crossings, {cycles + 1} needed")
    return duty_cycle(time, value, level, start=rises[-cycles - 1], minimum_cycles=cycles)
