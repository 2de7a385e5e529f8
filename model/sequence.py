"""Sinpa logic sequence, cycle by cycle."""

from dataclasses import dataclass, field

import numpy as np

from model import logic

SETTING_SAMPLES = logic.CONVERSIONS + logic.FLUSHED
CALIBRATION_SAMPLES = logic.LEVELS * logic.SETTINGS * SETTING_SAMPLES
RELEASE_EDGES = 2


@dataclass
class Outputs:
    """Logic outputs seen after a rising edge of clkq, and the force1 group after the falling edge."""

    force1: int
    f1p: int
    f1m: int
    force2: int
    f2p: int
    f2m: int
    cal_level: int
    cal_done: int
    w1: int
    w2: int
    dout: int
    force1_fall: int
    f1p_fall: int
    f1m_fall: int


def forced_code(plus, minus):
    """Forced stage code: +1 on plus (which wins), -1 on minus, else 0."""
    return 1 if plus else (-1 if minus else 0)


def free_code(upper, lower):
    return int(logic.stage_code(upper, lower))


@dataclass
class LogicSequence:
    """Clock-cycle model of the logic.

    A sample is the conversion that stage 1 takes as clk rises, 25 ns before a rising edge of clkq.
    That edge reads its stage 1 code, and the next edge reads its stage 2 code and back-end code.
    During calibration, sample n after reset release is calibration sample n: setting n // 6 in
    order (+0.1 V settings 0 to 3, then -0.1 V settings 0 to 3), of which the first 2 of each 6 are
    flushed. Stage 2's force applies to the sample that the same edge reads, and stage 1's force,
    set on the falling edge, to the next sample.
    """

    release: int = 0
    position: int = 0
    sampling: bool = True
    force1: tuple = (1, 0, 0)
    force2: tuple = (1, 0, 0)
    pending: tuple = None
    code1_delayed: int = 0
    summed_dbe: np.ndarray = field(default_factory=lambda: np.zeros((2, 4, 4), dtype=int))
    summed_code2: np.ndarray = field(default_factory=lambda: np.zeros((2, 4, 4), dtype=int))
    finish: bool = False
    cal_done: bool = False
    w1: int = logic.NOMINAL_W1
    w2: int = logic.NOMINAL_W2
    dout: int = logic.MID_CODE

    def reset(self):
        self.__init__()

    @property
    def running(self):
        return self.release >= RELEASE_EDGES

    def cal_level(self):
        """Input level that the logic asks for the next sample: 1 for +0.1 V."""
        return int(self.sampling and self.position < CALIBRATION_SAMPLES // 2)

    def calibration_setting(self, position):
        group = position // SETTING_SAMPLES
        return group // logic.SETTINGS, group % logic.SETTINGS, position % SETTING_SAMPLES

    def stage1_force(self):
        """Stage 1 force for the next sample: held at 0, and at the level's sign in setting 3."""
        if not self.sampling:
            return (0, 0, 0)
        level, setting, _ = self.calibration_setting(self.position)
        sign = setting == 3
        return (1, int(sign and level == 0), int(sign and level == 1))

    def stage2_force(self):
        """Stage 2 force for the sample now read: held at 0, and at the level's sign in setting 1."""
        if not self.sampling:
            return (0, 0, 0)
        level, setting, _ = self.calibration_setting(self.position)
        sign = setting == 1
        return (int(setting < 2), int(sign and level == 0), int(sign and level == 1))

    def rising_edge(self, hi1, lo1, hi2, lo2, dbe):
        if not self.running:
            self.release += 1
            return

        # decode both codes with the forces that their encoders latched
        code1 = forced_code(*self.force1[1:]) if self.force1[0] else free_code(hi1, lo1)
        code2 = forced_code(*self.force2[1:]) if self.force2[0] else free_code(hi2, lo2)

        # correct the sample whose stage 2 and back-end codes arrive now
        self.dout = int(logic.correct(dbe, self.code1_delayed, code2, self.w1, self.w2))
        self.code1_delayed = code1

        # store the weights one edge after the last summed conversion
        if self.finish and not self.cal_done:
            self.w1, self.w2 = logic.weights(self.summed_dbe, self.summed_code2)
            self.cal_done = True
        self.finish = False

        # keep the summed conversions of the pending calibration sample
        if self.pending is not None:
            level, setting, slot = self.calibration_setting(self.pending)
            if slot >= logic.FLUSHED and not self.cal_done:
                self.summed_dbe[level, setting, slot - logic.FLUSHED] = dbe
                self.summed_code2[level, setting, slot - logic.FLUSHED] = code2
            self.finish = self.pending == CALIBRATION_SAMPLES - 1

        # step to the next sample
        self.force2 = self.stage2_force()
        self.pending = self.position if self.sampling else None
        if self.sampling:
            self.position += 1
            self.sampling = self.position < CALIBRATION_SAMPLES

    def falling_edge(self):
        if self.running:
            self.force1 = self.stage1_force()

    def cycle(self, rst_n, hi1, lo1, hi2, lo2, dbe):
        """One clkq cycle: inputs set before the rising edge, outputs after each edge."""
        if not rst_n:
            self.reset()
        else:
            self.rising_edge(hi1, lo1, hi2, lo2, dbe)
        risen = (*self.force1, *self.force2, self.cal_level(), int(self.cal_done),
                 self.w1, self.w2, self.dout)
        self.falling_edge()
        return Outputs(*risen, *self.force1)
