"""DWA reference model."""

ELEMENTS = 7
WAKE_CYCLES = 4


def ones_count(therm):
    return bin(therm & 0x7F).count("1")


class DwaReference:
    def __init__(self):
        self.reset()

    def reset(self):
        self.pointer = 0
        self.wake = 0

    def selects(self, therm, dwa_en):
        count = ones_count(therm)
        start = self.pointer if dwa_en else 0
        word = 0
        for step in range(count):
            word |= 1 << ((start + step) % ELEMENTS)
        return word

    def outputs(self, therm, dwa_en, pd):
        preset = 1 if pd or self.wake < WAKE_CYCLES else 0
        return {
            "sel": self.selects(therm, dwa_en),
            "d": ones_count(therm),
            "preset": preset,
            "preset_n": 1 - preset,
        }

    def p1_rise(self, therm, dwa_en, pd):
        if pd:
            self.reset()
            return
        if dwa_en:
            self.pointer = (self.pointer + ones_count(therm)) % ELEMENTS
        else:
            self.pointer = 0
        self.wake = min(self.wake + 1, WAKE_CYCLES)
