from dataclasses import dataclass

from bihold.char import logic

# TIMING OF THE PRIOR STATE, IN CLOCK-TO-Q GUESSES
# The stack node of a clocked feedback inverter keeps drifting for microseconds while CLK is high, and its level
# at the falling edge sets how fast the master is written at the next rising edge. The operating point with CLK
# high gives the level a long high phase leaves. A minimum hvt input inverter takes about 500 ps to settle after
# a pin moves, and the master keeps settling for over a nanosecond after it opens, so both phases below are long
# enough for the written values to stop depending on them.
SETTLE_CLOCK_TO_Q = 4.0     # CLK stays high this long after the pins have moved
LOW_CLOCK_TO_Q = 8.0        # CLK low before the tested edges are placed
MOVE_RAMP_PS = 20.0         # a pin moving to its starting level while CLK is high


class PriorError(Exception):
    pass


@dataclass(frozen=True)
class Prior:
    """The clocked state every bench starts from. The operating point is solved with CLK high, both latches set
    to Q's old level by .ic, the data pin at that level and the held pins at theirs, as after a capture of the old
    level. Pins whose starting level differs then move while CLK is high, CLK falls, and the tested edges follow
    a low phase. Times are in ps."""
    levels: dict            # input pin -> level in the operating point
    moves: dict             # input pin -> (level in the operating point, starting level)
    lead_ps: float
    settle_ps: float
    low_ps: float
    ramp_ps: float = MOVE_RAMP_PS

    @property
    def fall_ps(self):
        """Where CLK starts to fall: at the lead, or once the moved pins have settled."""
        return self.lead_ps + (self.ramp_ps + self.settle_ps if self.moves else 0.0)

    def begin_ps(self, clock_ramp_ps):
        """The earliest start of a tested edge: after CLK's fall and the low phase."""
        return self.fall_ps + clock_ramp_ps + self.low_ps

    def clock_points(self, clock_ramp_ps, vdd):
        """(ps, volts) of CLK up to the end of its fall."""
        return [(0.0, vdd), (self.fall_ps, vdd), (self.fall_ps + clock_ramp_ps, 0.0)]

    def pin_points(self, pin, vdd):
        """(ps, volts) of a pin up to its starting level: its operating-point level, and its move if it has one."""
        if pin not in self.moves:
            return [(0.0, self.levels[pin] * vdd)]
        before, after = self.moves[pin]
        return [(0.0, before * vdd), (self.lead_ps, before * vdd), (self.lead_ps + self.ramp_ps, after * vdd)]


def of(cell, q_old, starting, lead_ps):
    """The prior state of a bench whose inputs start at starting ({pin: 0 or 1}, every input but the clock that
    the bench drives or holds) with Q at q_old. The data pin that the clock-to-Q bench drives stands at q_old and
    the held pins at their levels, so next_state shows the stored level; any other pin stands at its starting
    level."""
    unknown = sorted(pin for pin in starting if pin not in cell.inputs or pin == cell.clock)
    if unknown:
        raise PriorError(f"{cell.name}: the prior state is asked for {', '.join(unknown)}, which is no data input")
    levels = dict(starting)
    levels.update({pin: level for pin, level in cell.held.items() if pin in levels})
    if cell.data_pin in levels:
        levels[cell.data_pin] = q_old
    tree = logic.parse(cell.ff["next_state"])
    unset = logic.names(tree) - set(levels) - {"IQ"}
    if unset:
        raise PriorError(f"{cell.name}: the prior state leaves {', '.join(sorted(unset))} of next_state unset")
    shown = logic.evaluate(tree, {**levels, "IQ": q_old})
    if shown != q_old:
        raise PriorError(f"{cell.name}: with {_text(levels)} next_state gives {shown}, not the stored level {q_old}")
    moves = {pin: (levels[pin], level) for pin, level in starting.items() if levels[pin] != level}
    guess = cell.clock_to_q_guess_ps
    return Prior(levels=levels, moves=moves, lead_ps=lead_ps, settle_ps=SETTLE_CLOCK_TO_Q * guess,
                 low_ps=LOW_CLOCK_TO_Q * guess)


def _text(levels):
    return " ".join(f"{pin}={level}" for pin, level in sorted(levels.items()))

