import numpy as np

# The kit's 7-point delay axes are geometric series, regenerated here from their ends.
DELAY_SLEWS = tuple(float(f"{value:.6g}") for value in np.geomspace(0.01, 1.5, 7))
DELAY_LOADS = tuple(float(f"{value:.6g}") for value in np.geomspace(0.0005, 0.1620583, 7))

# The kit's constraint points, always kept so tables can be compared entry by entry.
KIT_CONSTRAINT_SLEWS = (0.01, 0.5, 1.5)

# Nine slews for the curvature run, denser at low slew.
CURVATURE_SLEWS = (0.01, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.5)


def linear_miss(index, slews, values):
    """Largest distance between measured values and the straight lines through the chosen index points."""
    chosen = np.array(sorted(index))
    picked = np.array([values[list(slews).index(point)] for point in chosen])
    estimate = np.interp(slews, chosen, picked)
    return float(np.max(np.abs(estimate - np.asarray(values))))


def choose_index(slews, values, share_ps, keep=KIT_CONSTRAINT_SLEWS):
    """The kit's points plus, one at a time, the measured slew that most lowers the largest interpolation
    miss, until the miss is within share_ps or every measured slew is in."""
    index = set(keep)
    missing = [point for point in keep if point not in slews]
    if missing:
        raise ValueError(f"the curvature run lacks the kit points {missing}")
    while linear_miss(index, slews, values) > share_ps:
        candidates = [point for point in slews if point not in index]
        if not candidates:
            break
        best = min(candidates, key=lambda point: linear_miss(index | {point}, slews, values))
        index.add(best)
    return tuple(sorted(index))


def thirds(index):
    """Points one third into each interval of an index, the last interval included."""
    return [float(f"{low + (high - low) / 3:.6g}") for low, high in zip(index, index[1:])]


def unseen_points(data_index, clock_index):
    """A fixed set of (data, clock) points off the grid: the diagonal and the anti-diagonal of the thirds,
    so every interval of both axes is visited at least once."""
    data, clock = thirds(data_index), thirds(clock_index)
    count = max(len(data), len(clock))
    points = set()
    for k in range(count):
        i, j = k * len(data) // count, k * len(clock) // count
        points.add((data[i], clock[j]))
        points.add((data[len(data) - 1 - i], clock[j]))
    return sorted(points)


def midpoints(index):
    return [float(f"{(low + high) / 2:.6g}") for low, high in zip(index, index[1:])]
