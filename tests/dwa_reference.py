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
        self.sel = 0
        self.d = 0
        self.held = 0

    def window(self, therm, dwa_en):
        count = ones_count(therm)
        start = self.pointer if dwa_en else 0
        word = 0
        for step in range(count):
            word |= 1 << ((start + step) % ELEMENTS)
        return word

    def outputs(self, pd):
        if pd:
            self.reset()
        preset = 1 if pd or self.wake < WAKE_CYCLES else 0
        return {"sel": self.sel, "d": self.d, "held": self.held, "preset": preset, "preset_n": 1 - preset}

    def strobe_fall(self, therm, dwa_en, pd):
        if pd:
            self.reset()
            return
        count = ones_count(therm)
        self.sel = self.window(therm, dwa_en)
        self.d = count
        self.held = therm & 0x7F
        self.pointer = (self.pointer + count) % ELEMENTS if dwa_en else 0

    def p1_rise(self, pd):
        if pd:
            self.reset()
            return
        self.wake = min(self.wake + 1, WAKE_CYCLES)
