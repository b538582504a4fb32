import numpy as np

WIDTH = 20
MODULUS = 1 << WIDTH

# Reference cycles from a register write in sarild_ctrl to its effect on the
# divider word: the registered spread word, then two cycles of mash3 for the
# fraction, which the whole part matches with registers of its own.
CTRL_LATENCY = 3


class Mash3:
    """Register state of the MASH 1-1-1, stepped once a reference cycle."""

    def __init__(self, width=WIDTH):
        self.width = width
        self.modulus = 1 << width
        self.clear()

    def clear(self):
        self.acc = [0, 0, 0]
        self.carry1 = self.carry2 = self.carry3 = 0
        self.carry2_d = self.carry3_d = self.carry3_dd = 0

    @property
    def offset(self):
        return (self.carry1 + self.carry2 - self.carry2_d
                + self.carry3 - 2 * self.carry3_d + self.carry3_dd)

    def step(self, frac):
        """One rising edge with enable high; returns the offset after it."""
        if not 0 <= frac < self.modulus:
            raise ValueError(f"fraction {frac} outside 0..{self.modulus - 1}")
        mask = self.modulus - 1
        sum1 = self.acc[0] + frac
        sum2 = self.acc[1] + (sum1 & mask)
        sum3 = self.acc[2] + (sum2 & mask)
        self.carry2_d, self.carry3_dd, self.carry3_d = self.carry2, self.carry3_d, self.carry3
        self.carry1, self.carry2, self.carry3 = sum1 >> self.width, sum2 >> self.width, sum3 >> self.width
        self.acc = [sum1 & mask, sum2 & mask, sum3 & mask]
        return self.offset


def offsets(frac, cycles, width=WIDTH):
    """Offsets after each of CYCLES rising edges from the cleared state."""
    mash = Mash3(width)
    return np.array([mash.step(frac) for _ in range(cycles)], dtype=int)


class Triangle:
    """The down-spread offset of spread.sv, stepped once a reference cycle."""

    def __init__(self, depth, step):
        self.depth = depth
        self.step_size = step
        self.offset = 0
        self.rising = True

    def step(self, enable):
        """One rising edge; returns the offset after it."""
        if not enable:
            self.offset, self.rising = 0, True
        elif self.rising:
            raised = self.offset + self.step_size
            if raised >= self.depth:
                self.offset, self.rising = self.depth, False
            else:
                self.offset = raised
        elif self.offset <= self.step_size:
            self.offset, self.rising = 0, True
        else:
            self.offset -= self.step_size
        return self.offset


def spread_words(word, depth, step, enables, width=WIDTH):
    """Divider words of the whole word less the triangle, through the MASH from its cleared state.

    WORD is the fixed-point word {ratio_int, ratio_frac}. Word k is the
    integer part of WORD less the triangle's offset before step k, plus the
    MASH offset of that same spread word, clamped to 0..31. ENABLES[k] is the
    triangle's enable at step k.
    """
    modulus = 1 << width
    triangle = Triangle(depth, step)
    modulator = Mash3(width)
    words = []
    for enable in enables:
        spread = max(word - triangle.offset, 0)
        whole = (spread >> width) + modulator.step(spread & (modulus - 1))
        words.append(min(max(whole, 0), 31))
        triangle.step(enable)
    return np.array(words, dtype=int)


def fraction_word(value, width=WIDTH):
    """The ratio_frac word nearest to a fraction in [0, 1)."""
    word = int(round(value * (1 << width)))
    if not 0 <= word < (1 << width):
        raise ValueError(f"fraction {value} does not fit {width} bits")
    return word


def quantisation_phase(offset_sequence, frac, period, width=WIDTH):
    """Phase of the divider edges that the MASH alone causes, in seconds.

    Element k is the accumulated deviation of the first k divider periods from
    the mean word, times PERIOD (the divider's input period). A positive value
    means a late divider edge.
    """
    deviation = np.asarray(offset_sequence, dtype=float) - frac / (1 << width)
    return period * np.concatenate(([0.0], np.cumsum(deviation)))
