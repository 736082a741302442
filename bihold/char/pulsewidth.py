from dataclasses import dataclass, field
from pathlib import Path

from bihold.char import constraint, deck, grids, prior
from bihold.char.runner import Job, JobError

# Liberty keeps the high pulse in rise_constraint and the low pulse in fall_constraint.
PULSES = {"high": "rise", "low": "fall"}
TIMING_TYPE = "min_pulse_width"
CLOCK_SLEWS = grids.CURVATURE_SLEWS     # the starting CLK-slew index, the kit's constraint points among them
TIGHT_SHARE = 0.25                      # the tight end in ramps: a pulse reaching a quarter of the swing


@dataclass(frozen=True)
class Pulse:
    """One search of a min_pulse_width table: the clock pin, the pulse's edge (rise for a high pulse), and the data
    pin with the level it carries, which is Q's new level. Both levels are searched and the larger value is written."""
    pin: str
    edge: str
    data: str
    level: int
    side: dict = field(default_factory=dict)
    timing_type: str = TIMING_TYPE
    outcome: str = "switch"

    kind = "pulse"

    @property
    def high(self):
        return self.edge == "rise"

    @property
    def table(self):
        return f"{self.edge}_constraint"

    @property
    def table_name(self):
        return f"{self.pin}_{self.timing_type}_{self.edge}"

    @property
    def state(self):
        return f"{self.data}{self.level}"

    @property
    def name(self):
        return f"{self.table_name}_{self.state}"

    @property
    def q_levels(self):
        return 1 - self.level, self.level

    @property
    def data_levels(self):
        """(from, to) of the data pin through the pulse: at the new level, to which it moved in the prior state."""
        return self.level, self.level


def pulses_of(cell, names):
    """The searches of the pulses named ("high", "low"): each with the data pin at 1 and at 0."""
    found = []
    for name in names:
        if name not in PULSES:
            raise ValueError(f"{cell.name}: unknown pulse {name!r}, not one of {', '.join(PULSES)}")
        for level in (1, 0):
            found.append(Pulse(pin=cell.clock, edge=PULSES[name], data=cell.data_pin, level=level))
    return found


def bounds(clock_ramp, guess):
    """(relaxed, tight) widths in ps: a full swing with two clock-to-Q times to spare, and a pulse that reaches only
    a quarter of the swing."""
    return clock_ramp + 2 * guess, TIGHT_SHARE * clock_ramp


def job(cell, corner, pulse, clock_slews, folder, settings=constraint.Settings(), guesses=None, title=None):
    """The job for one pulse-width table in one state: every CLK slew, in order, in one session."""
    if not clock_slews:
        raise JobError(f"{cell.name} {pulse.name}: no clock slews")
    guess = cell.clock_to_q_guess_ps
    clock_ramps = [corner.ramp(slew, "rise") * 1e12 for slew in clock_slews]
    data_ramps = [prior.MOVE_RAMP_PS] * len(clock_slews)
    relaxed, tight = zip(*(bounds(ramp, guess) for ramp in clock_ramps))

    # Neighbours run along the clock axis, so a width is extrapolated from the two slews before it.
    chained = constraint.chain([(slew, 0.0) for slew in clock_slews], settings)
    fields = constraint.search_fields(cell, corner, pulse, settings, guesses, title, data_ramps, clock_ramps, relaxed,
                                      tight, chained)
    fields.update({"pulse_high": int(pulse.high), "capture_trigger": "trig at=$&tcap_s"})
    text = deck.render(deck.compose(deck.template("constraint.sp"), placement=deck.template("place_pulse.sp")), fields)
    meta = {"cell": cell.name, "corner": corner.name, "pin": pulse.pin, "timing_type": pulse.timing_type,
            "edge": pulse.edge, "outcome": pulse.outcome, "table": pulse.table,
            "pairs": [[None, slew] for slew in clock_slews], "settings": settings.__dict__}
    return Job(name=f"{cell.name}.{pulse.name}.{Path(folder).name}", folder=Path(folder), deck=text, meta=meta)
