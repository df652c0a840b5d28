"""Wire estimates between the drawn cells from their port positions."""

FF_PER_UM = 0.1

# each net between the blocks and the ports that it joins, as cells/blotrig.spice wires them
NETS = {
    "pbias": [("bias", "pbias"), ("comparator", "pbias"), ("oneshot", "pbias")],
    "nbias": [("bias", "nbias"), ("comparator", "nbias"), ("oneshot", "nbias")],
    "ready": [("bias", "ready"), ("oneshot", "ready")],
    "trip": [("comparator", "trip"), ("oneshot", "trip")],
    "empty": [("comparator", "empty"), ("oneshot", "empty")],
    "wake": [("oneshot", "wake"), ("comparator", "wake")],
    "clear": [("oneshot", "clear"), ("comparator", "clear")],
    "pulse": [("oneshot", "pulse"), ("driver", "in")],
}


def tree_length(points):
    """Length of the minimum spanning tree of points (x, y) in um, by Manhattan distance."""
    if len(points) < 2:
        raise ValueError("a net needs two or more ports")
    tree = [points[0]]
    rest = list(points[1:])
    length = 0.0
    while rest:
        distance, nearest = min(
            ((abs(a[0] - b[0]) + abs(a[1] - b[1]), b) for a in tree for b in rest), key=lambda pair: pair[0])
        length += distance
        tree.append(nearest)
        rest.remove(nearest)
    return length


def estimate(labels, nets=NETS):
    """Rows (net, cells, length in um, capacitance in fF) from labels {(cell, port): (x, y)}."""
    rows = []
    for net, ports in nets.items():
        missing = [f"{cell}.{port}" for cell, port in ports if (cell, port) not in labels]
        if missing:
            raise ValueError(f"no label for {', '.join(missing)}")
        length = tree_length([labels[port] for port in ports])
        rows.append((net, ", ".join(cell for cell, _ in ports), length, length * FF_PER_UM))
    return rows
