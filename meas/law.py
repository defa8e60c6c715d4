"""Detector law: the level vrep - vdet above the zero reading against the
power delivered into the 50 ohm rfout load, and its inversion."""
import math
import os


class LawError(Exception):
    pass


class Law:
    """Interpolates linearly between the points in log(level) against dBm,
    so a power law level = a P^n is inverted exactly."""

    def __init__(self, power_dbm, level_mv):
        if len(power_dbm) != len(level_mv):
            raise LawError("power and level columns differ in length")
        if len(power_dbm) < 2:
            raise LawError("a law needs at least two points")
        for power, level in zip(power_dbm, level_mv):
            if not (math.isfinite(power) and math.isfinite(level)):
                raise LawError("nan or inf in the law")
            if level <= 0:
                raise LawError(f"level {level:g} mV at {power:g} dBm is not above the zero reading")
        for index in range(1, len(power_dbm)):
            if power_dbm[index] <= power_dbm[index - 1]:
                raise LawError(f"power does not rise at {power_dbm[index]:g} dBm")
            if level_mv[index] <= level_mv[index - 1]:
                raise LawError(f"law is not monotonic: {level_mv[index]:g} mV at {power_dbm[index]:g} dBm "
                               f"after {level_mv[index - 1]:g} mV at {power_dbm[index - 1]:g} dBm")
        self.power_dbm = list(power_dbm)
        self.level_mv = list(level_mv)

    @property
    def min_mv(self):
        return self.level_mv[0]

    @property
    def max_mv(self):
        return self.level_mv[-1]

    def covers(self, level):
        return self.min_mv <= level <= self.max_mv

    def power(self, level):
        """Delivered rfout power in dBm for a level in mV."""
        if not math.isfinite(level) or not self.covers(level):
            raise LawError(f"level {level:g} mV lies outside the law, {self.min_mv:g} to {self.max_mv:g} mV")
        logs = [math.log10(v) for v in self.level_mv]
        target = math.log10(level)
        for index in range(len(logs) - 1):
            if logs[index] <= target <= logs[index + 1]:
                share = (target - logs[index]) / (logs[index + 1] - logs[index])
                low, high = self.power_dbm[index], self.power_dbm[index + 1]
                return low + share * (high - low)
        return self.power_dbm[-1]

    def level(self, power):
        """Level in mV at a power in dBm, along the end segments beyond the table, for a first
        guess."""
        if not math.isfinite(power):
            raise LawError("power is not a number")
        index = 0
        while index < len(self.power_dbm) - 2 and power > self.power_dbm[index + 1]:
            index += 1
        low, high = math.log10(self.level_mv[index]), math.log10(self.level_mv[index + 1])
        share = (power - self.power_dbm[index]) / (self.power_dbm[index + 1] - self.power_dbm[index])
        return 10 ** (low + share * (high - low))


def write_law(path, law):
    with open(path, "w") as handle:
        handle.write("p_rfout_dbm level_mv\n")
        for power, level in zip(law.power_dbm, law.level_mv):
            handle.write(f"{power:.6f} {level:.6f}\n")


def read_law(path):
    if not os.path.isfile(path):
        raise LawError(f"no law table {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != ["p_rfout_dbm", "level_mv"]:
        raise LawError(f"{path}: header is not 'p_rfout_dbm level_mv'")
    power, level = [], []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 2:
            raise LawError(f"{path}:{number}: {len(fields)} fields, expected 2")
        try:
            power.append(float(fields[0]))
            level.append(float(fields[1]))
        except ValueError:
            raise LawError(f"{path}:{number}: not a number in {' '.join(fields)}")
    return Law(power, level)
