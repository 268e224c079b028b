# ----------------------------------------------------------------------------
# roles.py  OTA device roles and common-centroid unit orders
# ----------------------------------------------------------------------------
import re
from fractions import Fraction

from .errors import GonlayError

# ----------------------------------------------------------------------------
# roles and their units
# ----------------------------------------------------------------------------
# Each role is one kind of device drawn from equal units, and each of its
# devices carries a letter of the role's common-centroid order.
ROLES = {
    "pair":         ("nmos", {"a": "A", "b": "B"}),
    "bias":         ("nmos", {"reference": "R", "tail": "T", "pmos_reference": "P",
                              "generator": "G"}),
    "bias_cascode": ("nmos", {"reference": "R", "tail": "T", "pmos_reference": "P",
                              "generator": "G"}),
    "fold":         ("pmos", {"reference": "R", "a": "A", "b": "B"}),
    "fold_cascode": ("pmos", {"reference": "R", "a": "A", "b": "B", "replica": "V"}),
    "load":         ("nmos", {"a": "A", "b": "B"}),
    "load_cascode": ("nmos", {"a": "A", "b": "B"}),
    "generator":    ("pmos", {"triode": "T"}),
}

# ----------------------------------------------------------------------------
# common-centroid orders
# ----------------------------------------------------------------------------
RATIO = re.compile(r"^\s*(\d+)\s*:\s*(\d+)\s*$")


def parse_ratio(text):
    match = RATIO.match(str(text))
    if match is None:
        raise GonlayError(f"ratio {text!r} must be two whole numbers as M:N, for example 1:2")
    first, second = int(match.group(1)), int(match.group(2))
    if first == 0 or second == 0:
        raise GonlayError(f"ratio {text!r} has a zero part; both capacitors need at least one unit")
    return first, second


def unit_counts(ratio, first_units):
    """Units of each capacitor for a ratio, given the units of the first."""
    first, second = ratio
    if first_units < 1:
        raise GonlayError(f"C1 needs at least one unit, not {first_units}")
    second_units = Fraction(first_units * second, first)
    if second_units.denominator != 1:
        raise GonlayError(f"{first_units} units of C1 give no whole unit count of C2 at {first}:{second}")
    return first_units, int(second_units)


def array_shape(total):
    """Rows and columns of the squarest array that holds exactly total units, rows <= columns."""
    best = (1, total)
    for rows in range(1, int(total ** 0.5) + 1):
        if total % rows == 0:
            best = (rows, total // rows)
    return best


def pattern(count_a, count_b):
    """Rows of 'A' and 'B', symmetric under a half turn, so both centroids sit at the centre.

    A half turn pairs every cell with another, except the centre cell of an odd array, so at most
    one capacitor can have an odd unit count.
    """
    if count_a < 1 or count_b < 1:
        raise GonlayError("both capacitors need at least one unit")
    if count_a % 2 and count_b % 2:
        raise GonlayError(f"unit counts {count_a} and {count_b} are both odd, so they can't share a centroid")

    rows, columns = array_shape(count_a + count_b)
    grid = [[None] * columns for _ in range(rows)]
    remaining = {"A": count_a, "B": count_b}

    if (rows * columns) % 2:
        odd = "A" if count_a % 2 else "B"
        grid[rows // 2][columns // 2] = odd
        remaining[odd] -= 1

    def neighbours(row, column):
        for dr, dc in ((0, -1), (-1, 0), (0, 1), (1, 0)):
            r, c = row + dr, column + dc
            if 0 <= r < rows and 0 <= c < columns and grid[r][c] is not None:
                yield grid[r][c]

    for index in range(rows * columns):
        row, column = divmod(index, columns)
        mirror_row, mirror_column = rows - 1 - row, columns - 1 - column
        if grid[row][column] is not None or (mirror_row * columns + mirror_column) < index:
            continue
        choices = [name for name in ("A", "B") if remaining[name] >= 2]

        # interleave: prefer the capacitor least present next to this cell and its mirror
        def score(name):
            same = sum(1 for other in neighbours(row, column) if other == name)
            same += sum(1 for other in neighbours(mirror_row, mirror_column) if other == name)
            share = remaining[name] / (count_a if name == "A" else count_b)
            return (same, -share, name)

        choice = min(choices, key=score)
        grid[row][column] = grid[mirror_row][mirror_column] = choice
        remaining[choice] -= 2

    return grid


def centroid(grid, name):
    cells = [(row, column) for row, line in enumerate(grid) for column, value in enumerate(line) if value == name]
    return (sum(r for r, _ in cells) / len(cells), sum(c for _, c in cells) / len(cells))


def centroid_order(counts):
    """One row of units, mirror-symmetric, so every device shares one centroid."""
    odd = [letter for letter, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise GonlayError(f"unit counts {counts} hold more than one odd count, so no common centroid")
    slots = []
    for letter, count in counts.items():
        half = count // 2
        slots += [((index + 0.5) / half, letter) for index in range(half)]
    left = "".join(letter for _, letter in sorted(slots))
    return left + "".join(odd) + left[::-1]


def fold(counts, rows, order=None):
    """A common-centroid order cut into rows of equal length, bottom row first.

    A palindrome read row by row turns into itself under a half turn of the
    array, so every device keeps its centroid on the array's centre and the one
    odd count, if any, takes the centre cell. The order is used when it is a
    palindrome holding the counts, else one is made from the counts.
    """
    if rows < 1:
        raise GonlayError(f"a fold needs 1 or more rows, not {rows}")
    total = sum(counts.values())
    if total % rows:
        raise GonlayError(f"{total} units don't fold into {rows} rows of equal length; "
                          f"the number of rows must divide the unit count")
    odd = [letter for letter, count in counts.items() if count % 2]
    if odd and rows % 2 == 0:
        named = ", ".join(f"{letter} {counts[letter]}" for letter in odd)
        raise GonlayError(f"odd unit counts ({named}) need the centre row of an odd number of rows, "
                          f"and {rows} rows have none")
    if len(odd) > 1:
        raise GonlayError(f"unit counts {counts} hold more than one odd count, so no common centroid "
                          f"in {rows} rows")

    drawn = {letter: count for letter, count in counts.items() if count}
    if order is None or order != order[::-1] or {letter: order.count(letter) for letter in set(order)} != drawn:
        order = centroid_order(drawn)
    columns = total // rows
    return [order[row * columns:(row + 1) * columns] for row in range(rows)]
