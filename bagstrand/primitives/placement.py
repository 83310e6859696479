"""Unit placement of matched devices"""

from fractions import Fraction

from bagstrand.primitives.parameters import ParameterError

PATTERNS = ("interdigitated", "common_centroid")


def check_counts(counts, name="units"):
    """Unit counts as a tuple of whole numbers of at least 1"""
    if not isinstance(counts, (tuple, list)) or len(counts) < 2:
        raise ParameterError(f"{name} = {counts!r} must give at least two devices")
    for count in counts:
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise ParameterError(f"{name} = {tuple(counts)!r} holds {count!r}: every count must be "
                                 f"a whole number of at least 1")
    return tuple(counts)


def centrable(counts):
    """A row can be a palindrome when at most one count is odd"""
    return sum(count % 2 for count in counts) <= 1


def spread(counts, lead=0):
    """Units spread evenly along a row, each device as early as its share allows

    Ties go to the device lead places after the first, so a second row can start on another device.
    """
    total = sum(counts)
    placed = [0] * len(counts)
    order = []
    for step in range(total):
        def behind(device):
            return Fraction((step + 1) * counts[device], total) - placed[device]

        devices = sorted(range(len(counts)), key=lambda d: (d - lead) % len(counts))
        device = max((d for d in devices if placed[d] < counts[d]), key=behind)
        placed[device] += 1
        order.append(device)
    return order


def row(counts, lead=0):
    """One row, mirror-symmetric wherever the counts allow"""
    if not centrable(counts):
        return spread(counts, lead)
    middle = [device for device, count in enumerate(counts) if count % 2]
    halves = [count // 2 for count in counts]
    if not any(halves):
        return middle
    half = row(halves, lead)
    return half + middle + half[::-1]


def place(counts, pattern):
    """Rows of device indices, bottom row first

    interdigitated puts every unit in one row. common_centroid splits every device evenly over two
    rows, so it needs an even count for each.
    """
    counts = check_counts(counts)
    if pattern == "interdigitated":
        return (tuple(row(counts)),)
    if pattern != "common_centroid":
        raise ParameterError(f"pattern {pattern!r} is unknown: use one of {', '.join(PATTERNS)}")
    odd = [count for count in counts if count % 2]
    if odd:
        raise ParameterError(f"common_centroid needs an even unit count for every device, "
                             f"and {tuple(counts)!r} holds {odd[0]}")

    # Start the top row on the next device, or mirror it through the centre
    halves = [count // 2 for count in counts]
    bottom = row(halves)
    top = row(halves, lead=1) if centrable(halves) else bottom[::-1]
    return (tuple(bottom), tuple(top))


def centroids(rows, devices):
    """Centroid (x, y) of each device in unit pitches, taken from the middle of the array"""
    found = []
    for device in range(devices):
        points = [(column - (len(units) - 1) / 2, index - (len(rows) - 1) / 2)
                  for index, units in enumerate(rows) for column, unit in enumerate(units) if unit == device]
        found.append((sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)))
    return found
