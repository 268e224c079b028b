# ----------------------------------------------------------------------------
# ideal_integrator.py  hand model of the ideal reference integrators
# ----------------------------------------------------------------------------
import re

from deck_cases import printed
from gonlay.units import quantity


def case_params(case):
    """Every .param of an ideal case, as numbers."""
    found = {}
    for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", case.read_text(), re.MULTILINE):
        found[name] = quantity(value, name)
    return found


def readings(inputs, gain, ratio, offset=0.0, dump=0.0, c2=1e-12, dump_cycle=0):
    """vout - vcm at vout[0] and after each phase 2, for the inputs u = vin - vcm that s1 samples.

    With x = vout - vcm the OTA holds vg at vcm + offset - x / gain. Reset
    closes the loop through C2, so x = gain offset / (1 + gain) at vout[0].
    A charge q into vg after that moves x by -q / (C2 (1 + 1/gain)). In
    phase 2 the charge at vg, C1 (vg - vcm) + C2 (vg - vout), equals the one
    held before it, C1 (vcm - vin) + C2 (vg - vout), which gives

        x' = (r (u + offset) + x (1 + 1/gain)) / (1 + (1 + r) / gain)

    with r = C1/C2. A step from x = 0 falls short by (1 + r) / gain, a step
    from x falls short by less as x moves towards gain r (u + offset), and
    every cycle adds offset C1/C2 with the offset's own sign. The charge q
    lands in the gap before input number dump_cycle, 0 being the first.
    """
    held = gain * offset / (1 + gain)
    found = [held]
    level = held
    for number, value in enumerate(inputs):
        if number == dump_cycle:
            level -= dump / (c2 * (1 + 1 / gain))
        level = (ratio * (value + offset) + level * (1 + 1 / gain)) / (1 + (1 + ratio) / gain)
        found.append(level)
    return found


def swung(level, swing, gain):
    """vout - vcm while the offset is raised by swing with vg left floating on C2."""
    return level + swing * gain / (1 + gain)


def solved(function, target, low, high, count=80):
    """The value between low and high where an increasing function reaches target."""
    for _ in range(count):
        middle = (low + high) / 2
        if function(middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def rail_target(side, past, vdd, vcm):
    """vout - vcm that lies past (or, for past < 0, short of) the rail by |past|."""
    return vdd - vcm + past if side == "high" else -vcm - past


def rail_reached(text, side):
    """The extreme of vout that a deck printed when it refused a run past a rail."""
    lowest, highest = printed(text, r"vout spans (\S+) to (\S+) V")
    return highest if side == "high" else lowest
