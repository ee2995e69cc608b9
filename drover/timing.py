# Timing table of sar10_cdac
from dataclasses import dataclass

CYCLES = 16
SAMPLE_CYCLES = 4
DECISIONS = 10
WEIGHTED_BITS = 9


@dataclass(frozen=True)
class Table:
    """Edges of one conversion in seconds from its start, as the SAR controller produces them.

    The controller runs at 16 clock cycles a conversion. SAMPLE and SAMPLE_TOP rise together at the start.
    SAMPLE_TOP falls on the clock edge that ends the third cycle, so the top plates and ladder nodes float before
    the bottom plates leave the input, and SAMPLE falls half a cycle later. The hold step then has half a cycle to
    settle before the comparator takes the first decision at the start of cycle 4. In decision cycle d the comparator
    decides in the first half, and UP or DN of bit 8 - d is set at the middle of the cycle, which leaves the second
    half for the DAC. UP and DN are cleared half a cycle before the next conversion starts.
    """
    fs_hz: float

    @property
    def clock(self):
        return 1.0 / (self.fs_hz * CYCLES)

    @property
    def sample_top_fall(self):
        return (SAMPLE_CYCLES - 1) * self.clock

    @property
    def sample_fall(self):
        return (SAMPLE_CYCLES - 0.5) * self.clock

    def decision(self, index):
        """Comparator clock edge of decision index (0 decides bit 9)."""
        return (SAMPLE_CYCLES + index) * self.clock

    def bit_step(self, bit):
        """Edge of UP[bit] or DN[bit], in the middle of the cycle whose decision it follows."""
        if not 0 <= bit < WEIGHTED_BITS:
            raise ValueError(f"no weighted bit {bit}")
        return self.decision(WEIGHTED_BITS - 1 - bit) + self.clock / 2

    @property
    def settle(self):
        """Time that a bit step or the hold step has before the next decision: half a cycle."""
        return self.clock / 2

    @property
    def clear(self):
        return (CYCLES - 0.5) * self.clock

    @property
    def period(self):
        return CYCLES * self.clock

    def rows(self):
        """The table as (edge, time in ns) for the README."""
        rows = [("SAMPLE and SAMPLE_TOP rise", 0.0),
                ("SAMPLE_TOP falls", self.sample_top_fall),
                ("SAMPLE falls (hold step)", self.sample_fall),
                ("first decision (bit 9)", self.decision(0))]
        for bit in range(WEIGHTED_BITS - 1, -1, -1):
            rows.append((f"UP[{bit}] or DN[{bit}] set", self.bit_step(bit)))
        rows += [("last decision (bit 0)", self.decision(DECISIONS - 1)),
                 ("UP and DN cleared", self.clear),
                 ("next conversion starts", self.period)]
        return [(name, time * 1e9) for name, time in rows]


def table(fs_msps):
    if not fs_msps > 0:
        raise ValueError(f"sample rate {fs_msps} MS/s is not positive")
    return Table(fs_msps * 1e6)
