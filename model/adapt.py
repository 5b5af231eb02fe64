"""Gain adaptation"""

from model.trim import active_gain

LFSR_MASK = 0x7FFF
BLOCK = 1024
GOAL = 40


class GainAdapt:
    """pll_gain_adapt bit for bit, loaded with the trimmed scale.

    Call perturb() and read kp_active and ki_active before the filter steps on an edge, then clock() with that
    edge's decision and the filter's gear before it. The sequencer enters TRACK one edge after the gear shift, so
    tracking lags the gear by one edge, as in the logic.
    """

    def __init__(self, kp, ki, scale_trim, goal=GOAL, enabled=True, scale=None):
        if not (0 < kp < 1 << 16 and 0 < ki < 1 << 16):
            raise ValueError("kp and ki are non-zero 16-bit words")
        if not 0 < scale_trim < 1 << 16:
            raise ValueError(f"trimmed scale {scale_trim} outside 1..65535")
        if not 0 < goal < 1 << 11:
            raise ValueError(f"goal {goal} outside 1..2047")
        self.kp, self.ki, self.goal, self.enabled = kp, ki, goal, bool(enabled)
        self.scale_trim = scale_trim
        self.scale_low = scale_trim >> 2
        self.scale_high = min(scale_trim << 2, 0xFFFF)
        self.scale_adapt = scale_trim if scale is None else min(max(scale, self.scale_low), self.scale_high)
        self.lfsr = 1
        self.applied = 0
        self.applied_valid = False
        self.cycle = 0
        self.correlation = 0
        self.tracking = False
        self.second = False
        self.kp_active = active_gain(kp, self.scale)
        self.ki_active = active_gain(ki, self.scale)
        self.scales = []

    @property
    def scale(self):
        return self.scale_adapt if self.enabled else self.scale_trim

    @property
    def running(self):
        return self.enabled and self.tracking

    def perturb(self):
        """Signed step added to the filter's sum before the delta-sigma, 12 fraction bits."""
        if not self.running:
            return 0
        half = self.kp_active >> 1
        return half if self.lfsr & 1 else -half

    def clock(self, early, gear):
        # Multiply KP and KI on alternate edges with the scale before this edge
        rounded = active_gain(self.ki if self.second else self.kp, self.scale)
        if self.second:
            self.ki_active = rounded
        else:
            self.kp_active = rounded
        self.second = not self.second

        # Correlate the decision with the sign applied on the edge before
        if not self.running:
            self.applied_valid, self.cycle, self.correlation = False, 0, 0
        else:
            push = self.lfsr & 1
            following = self.correlation + (1 if int(early) == self.applied else -1)
            if self.applied_valid:
                if self.cycle == BLOCK - 1:
                    self.correlation = 0
                    self.step_scale(following)
                else:
                    self.correlation = following
                self.cycle = (self.cycle + 1) % BLOCK
            self.lfsr = ((self.lfsr << 1) & LFSR_MASK) | (((self.lfsr >> 14) ^ (self.lfsr >> 13)) & 1)
            self.applied = push
            self.applied_valid = True

        self.tracking = bool(gear)

    def step_scale(self, correlation):
        """Move the scale by 1/32 toward the goal after a block of 1024 decisions."""
        scale = self.scale_adapt
        if correlation > self.goal:
            scale = max(scale - (scale >> 5), self.scale_low)
        elif correlation < self.goal:
            scale = min(scale + (scale >> 5), self.scale_high)
        self.scale_adapt = scale
        self.scales.append(scale)
