"""The loop rules of the logic (rtl/tarn_spin_loops.sv), one update at a time."""

from dataclasses import dataclass

FINE = 3
COARSE_STEP = 1
SETTLE_STEP = 2
SETTLE = 2
NET = 2
LIMIT = 127

PAIRS, DIFFERENCE, COMMON = "pairs", "difference", "common"
COARSE, SETTLING, LOCKED = "coarse", "settling", "locked"


def saturate(count):
    return max(-LIMIT, min(LIMIT, count))


def step(up, shift):
    size = 8 >> shift
    return size if up else -size


def shift_after(shift, reversal):
    return shift + 1 if reversal and shift != FINE else shift


def phase_code(phase, c1, c2, c3):
    """Code of phase index 0 to 3 before the chopper sign."""
    return (-(c1 + c3), c1 - c3, -c2 + c3, c2 + c3)[phase]


@dataclass
class Gear:
    shift: int = 0
    last: bool = False
    primed: bool = False

    def take(self, up):
        """Step for a decision, halved at a reversal of the gear's own decision."""
        reversal = self.primed and up != self.last
        self.shift = shift_after(self.shift, reversal)
        self.last, self.primed = up, True
        return step(up, self.shift)


class Logic:
    """Counters c1 to c3 and the state that moves them.

    Decisions are booleans (True for a positive held difference). update_pair takes the
    phase-1 decisions of a cycle (first: s2, d or the common decision on window F; second: s1),
    update_quad the phase-2 decision (third: s3, or the common decision on window R).
    """

    def __init__(self):
        self.c1 = self.c2 = self.c3 = 0
        self.stage = COARSE
        self.common = False
        self.gear1, self.gear2, self.gear3 = Gear(), Gear(), Gear()
        self.gear_d, self.gear_c = Gear(), Gear()
        self.settled = 0
        self.pending = 0
        self.toggle = False
        self.net_d = self.net_3 = 0
        self.first = False

    @property
    def plan(self):
        if self.stage == SETTLING:
            return COMMON if self.common else DIFFERENCE
        return PAIRS

    @property
    def locked(self):
        return self.stage == LOCKED

    @property
    def counters(self):
        return self.c1, self.c2, self.c3

    def update_pair(self, first, second=False):
        self.first = first
        s1, s2 = second, first
        if self.stage == COARSE:
            self.gear1.shift = shift_after(self.gear1.shift, self.gear1.primed and s1 != self.gear1.last)
            self.gear2.shift = shift_after(self.gear2.shift, self.gear1.primed and s2 != self.gear2.last)
            self.c1 = saturate(self.c1 + step(s1, self.gear1.shift))
            self.c2 = saturate(self.c2 + step(s2, self.gear2.shift))
            self.gear1.last, self.gear2.last = s1, s2
            self.gear1.primed = self.gear2.primed = True
        elif self.stage == SETTLING:
            if not self.common:
                move = self.gear_d.take(first)
                add1 = add2 = self.pending
                if abs(self.pending) == 1:
                    add1, add2 = (0, self.pending) if self.toggle else (self.pending, 0)
                    self.toggle = not self.toggle
                self.c1 = saturate(self.c1 + add1 + move)
                self.c2 = saturate(self.c2 + add2 - move)
                self.pending = 0
        elif s1 != s2:
            net = self.net_d + (1 if s1 else -1)
            room = (self.c1 != LIMIT and self.c2 != -LIMIT) if s1 else (self.c1 != -LIMIT and self.c2 != LIMIT)
            if abs(net) == NET:
                self.net_d = 0
                if room:
                    self.c1 += 1 if s1 else -1
                    self.c2 -= 1 if s1 else -1
            else:
                self.net_d = net

    def update_quad(self, third):
        if self.stage == SETTLING and self.common:
            agree = third == self.first
            fine = self.gear_c.shift == FINE and self.gear_d.shift == FINE
            reversal = self.gear_c.primed and third != self.gear_c.last
            if agree:
                self.pending = self.gear_c.take(third)
            self.common = False
            if fine:
                if self.settled == SETTLE and agree and reversal:
                    self.stage, self.pending = LOCKED, 0
                elif self.settled != SETTLE:
                    self.settled += 1
        elif self.stage == LOCKED:
            net = self.net_3 + (1 if third else -1)
            if abs(net) == NET:
                self.net_3 = 0
                self.c3 = saturate(self.c3 + (1 if third else -1))
            else:
                self.net_3 = net
        else:
            self.c3 = saturate(self.c3 + self.gear3.take(third))
            if self.stage == SETTLING:
                self.common = True
            elif self.gear1.shift >= COARSE_STEP and self.gear2.shift >= COARSE_STEP:
                self.stage, self.common = SETTLING, False
                self.gear_d = Gear(shift=SETTLE_STEP)
                self.gear_c = Gear(shift=SETTLE_STEP)
