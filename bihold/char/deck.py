import re
from pathlib import Path

DECKS = Path(__file__).resolve().parents[2] / "decks"

# <<name>> collides with nothing in ngspice: not with {expr}, $var, $&vec or @dev[param].
FIELD = re.compile(r"<<(\w+)>>")


class DeckError(Exception):
    pass


def template(name):
    path = DECKS / name
    if not path.is_file():
        raise DeckError(f"no deck template {path}")
    return path.read_text()


def fields(text):
    return set(FIELD.findall(text))


def compose(text, **parts):
    """The template with whole parts put in at their fields, before the values are filled."""
    wanted = fields(text)
    for name, part in parts.items():
        if name not in wanted:
            raise DeckError(f"the template has no field {name} for a part")
        text = text.replace(f"<<{name}>>", part.rstrip("\n"))
    return text


def render(text, values):
    """The template with every field filled. A field left unfilled or a value the template lacks is an error."""
    wanted = fields(text)
    missing = sorted(wanted - set(values))
    if missing:
        raise DeckError(f"fields left unfilled: {', '.join(missing)}")
    extra = sorted(set(values) - wanted)
    if extra:
        raise DeckError(f"values for fields the template lacks: {', '.join(extra)}")
    out = FIELD.sub(lambda match: str(values[match[1]]), text)
    if "<<" in out or ">>" in out:
        raise DeckError("a field marker is left in the rendered deck")
    return out


def check_pwl(points, where="pwl"):
    """Times must rise strictly, because ngspice only warns about a PWL that goes back in time."""
    if len(points) < 2:
        raise DeckError(f"{where}: a PWL needs at least two points")
    times = [time for time, _ in points]
    if times[0] < 0:
        raise DeckError(f"{where}: negative first time {times[0]!r}")
    for before, after in zip(times, times[1:]):
        if not after > before:
            raise DeckError(f"{where}: time {after!r} does not follow {before!r}")
    return points


def pwl_text(points, where="pwl"):
    check_pwl(points, where)
    return " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)


def ps(value):
    """A number in ps as ngspice reads it in the control script."""
    return f"{value:.6f}".rstrip("0").rstrip(".") or "0"
