"""Table index, Liberty thresholds and the tables that the characteriser fills and Liberty writes."""

from dataclasses import dataclass


class CharacteriseError(Exception):
    """A characterisation that cannot be trusted."""


# table index: 20-80 % input slew (ns) and output load (pF)
SLEWS = (0.01, 0.03, 0.06, 0.12, 0.24)
LOADS = (0.001, 0.0026, 0.005, 0.01, 0.02)

# Index values must stay inside these, since the settling window and time step are sized for them.
SLEW_RANGE = (0.005, 0.3)
LOAD_RANGE = (0.0005, 0.1)

# library thresholds (per cent of the swing)
DELAY_PCT = 50
SLEW_LOWER_PCT = 20
SLEW_UPPER_PCT = 80

# Constraint tables are indexed by three of the table slews, since each entry is a bisection.
CONSTRAINT_SLEWS = (SLEWS[0], SLEWS[2], SLEWS[4])


@dataclass(frozen=True)
class Grid:
    slews: tuple = SLEWS
    loads: tuple = LOADS

    def __post_init__(self):
        for name, index, (low, high) in (("slew", self.slews, SLEW_RANGE), ("load", self.loads, LOAD_RANGE)):
            if len(index) < 2 or any(later <= earlier for earlier, later in zip(index, index[1:])):
                raise CharacteriseError(f"the {name} index {index} must rise, with two or more points")
            outside = [value for value in index if not low <= value <= high]
            if outside:
                raise CharacteriseError(f"the {name} index holds {outside[0]:g}, outside {low:g} to {high:g}")

    @property
    def points(self):
        return [(slew, load) for slew in self.slews for load in self.loads]


@dataclass
class Table:
    """Values over the grid, indexed [slew][load], in ns or pJ."""

    grid: Grid
    values: list

    def at(self, slew, load):
        """Interpolate inside the index. A point outside it is refused, not extrapolated."""
        for name, value, index in (("slew", slew, self.grid.slews), ("load", load, self.grid.loads)):
            if not index[0] <= value <= index[-1]:
                raise CharacteriseError(f"{name} {value:g} lies outside the table's "
                                        f"{index[0]:g} to {index[-1]:g}")

        def bracket(index, value):
            if value == index[-1]:
                return len(index) - 2, 1.0
            low = max(k for k in range(len(index) - 1) if index[k] <= value)
            return low, (value - index[low]) / (index[low + 1] - index[low])

        (row, across), (column, down) = bracket(self.grid.slews, slew), bracket(self.grid.loads, load)
        corners = [[self.values[row + i][column + j] for j in (0, 1)] for i in (0, 1)]
        upper = corners[0][0] + (corners[0][1] - corners[0][0]) * down
        lower = corners[1][0] + (corners[1][1] - corners[1][0]) * down
        return upper + (lower - upper) * across
