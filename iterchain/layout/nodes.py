# =============================================================================
# nodes.py          storage node diffusions and their spacing
# =============================================================================

from iterchain.geometry import pair_spacings
from iterchain.layout.plan import PlanError


def node_diffusions(canvas, nodes):
    islands = canvas.region("Activ") - canvas.region("GatPoly")
    diffusions = {}
    for node in nodes:
        contacts = canvas.region("Cont", net=node)
        diffusions[node] = islands.interacting(contacts)
    return diffusions


def node_pairs(cell, canvas, groups):
    nodes = [node for group in groups for node in group]
    diffusions = node_diffusions(canvas, nodes)
    empty = [node for node in nodes if diffusions[node].is_empty()]
    if empty:
        raise PlanError(f"{cell}: storage node {' '.join(empty)} has no drain diffusion")
    return pair_spacings(diffusions, groups, 0.001)


def pair_report(cell, pairs):
    listed = ", ".join(f"{first}-{second} {distance:.3f}" for first, second, distance in pairs)
    first, second, distance = pairs[0]
    return f"{cell}: node pairs {listed} um, least {first}-{second} {distance:.3f} um"
