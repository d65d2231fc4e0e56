from __future__ import annotations

from collections import Counter
from dataclasses import dataclass

# kit_cell imports this module, so its Transistor is read here by its fields, without an import
from .errors import KitError

# Refinements the search may spend on tied nets and transistors. The kit's cells that match need
# at most ten, and a search that runs out fails as undecided, so the cell is not read.
MATCH_BOUND = 256

TERMINAL = {"g": "gate", "c": "channel", "b": "bulk"}


def _terminals(transistor: Transistor) -> list[tuple[str, str]]:
    pins = [("g", transistor.gate)] + [("c", net) for net in transistor.channel]
    if transistor.bulk:
        pins.append(("b", transistor.bulk))
    return pins


def _check_floating(transistors: list[Transistor], fixed: set[str]) -> None:
    reach: dict[str, list] = {}
    for transistor in transistors:
        for terminal, net in _terminals(transistor):
            reach.setdefault(net.upper(), []).append((net, terminal, transistor.name))
    for key, pins in reach.items():
        if len(pins) == 1 and key not in fixed:
            net, terminal, name = pins[0]
            raise KitError(f"net {net} reaches only the {TERMINAL[terminal]} of {name} "
                           f"and is not a port")


# SERIES STACKS

@dataclass
class _Element:
    """A transistor, a series stack or a member of a stack, as a node of the matching graph."""
    label: str
    start: tuple
    pins: list           # (terminal, net key)


def _series_nets(transistors: list[Transistor], fixed: set[str]) -> dict[str, tuple[int, int]]:
    """Internal nets that join the channels of two transistors of one polarity and nothing else."""
    reach: dict[str, list] = {}
    for number, transistor in enumerate(transistors):
        for terminal, net in _terminals(transistor):
            reach.setdefault(net.upper(), []).append((terminal, number))

    series = {}
    for key, pins in reach.items():
        if key in fixed or len(pins) != 2:
            continue
        (first_terminal, first), (second_terminal, second) = pins
        if (first_terminal == second_terminal == "c" and first != second
                and transistors[first].polarity == transistors[second].polarity):
            series[key] = (first, second)
    return series


def _chains(transistors: list[Transistor], series: dict) -> list[tuple[list[int], list[str]]]:
    """Transistors joined through series nets, in order along each chain, with the chain's ends."""
    neighbours: dict[int, list[int]] = {}
    for first, second in series.values():
        neighbours.setdefault(first, []).append(second)
        neighbours.setdefault(second, []).append(first)

    # A ring of series nets has no end to start from, so its transistors are left as they are.
    chains = []
    seen: set[int] = set()
    for start in sorted(neighbours):
        if start in seen or len(neighbours[start]) != 1:
            continue
        chain = [start]
        while True:
            following = [number for number in neighbours[chain[-1]] if number not in chain]
            if not following:
                break
            chain.append(following[0])
        seen.update(chain)
        ends = [net for number in chain for net in transistors[number].channel
                if net.upper() not in series]
        chains.append((chain, ends))
    return chains


def _elements(transistors: list[Transistor], fixed: set[str]) -> tuple[list[_Element], dict]:
    """Every series stack is one element between its end nets, and its members hang off a net of
    their own, so they pair in any order. Other transistors stay as they are.

    Returns the elements and the label of each stack's own net.
    """
    def start(transistor: Transistor) -> tuple:
        return ("t", transistor.model, transistor.nfin, f"{transistor.l:.6g}")

    def keyed(pins: list[tuple[str, str]]) -> list[tuple[str, str]]:
        return [(terminal, net.upper()) for terminal, net in pins]

    elements = []
    hubs: dict[tuple, str] = {}
    stacked: set[int] = set()
    for chain, ends in _chains(transistors, _series_nets(transistors, fixed)):
        hub = ("stack", chain[0])
        hubs[hub] = "stack " + " ".join(transistors[number].name for number in chain)
        elements.append(_Element(hubs[hub], ("s",),
                                 keyed([("c", net) for net in ends]) + [("m", hub)]))
        for number in chain:
            member = transistors[number]
            pins = keyed([pin for pin in _terminals(member) if pin[0] != "c"])
            elements.append(_Element(f"transistor {member.name}", start(member),
                                     pins + [("m", hub)]))
        stacked.update(chain)

    for number, transistor in enumerate(transistors):
        if number not in stacked:
            elements.append(_Element(f"transistor {transistor.name}", start(transistor),
                                     keyed(_terminals(transistor))))
    return elements, hubs


class _Graph:
    """Elements and nets of one netlist, joined by their terminals."""

    def __init__(self, transistors: list[Transistor], fixed: set[str]):
        self.elements, hubs = _elements(transistors, fixed)
        self.nets: list = []
        index: dict = {}
        self.pins: list[list[tuple[str, int]]] = []
        for element in self.elements:
            pins = []
            for terminal, key in element.pins:
                if key not in index:
                    index[key] = len(self.nets)
                    self.nets.append(key)
                pins.append((terminal, index[key]))
            self.pins.append(sorted(pins))

        self.users: list[list[tuple[str, int]]] = [[] for _ in self.nets]
        for number, pins in enumerate(self.pins):
            for terminal, net in pins:
                self.users[net].append((terminal, number))

        names = {net.upper(): net for transistor in transistors
                 for _, net in _terminals(transistor)}
        self.labels = [hubs[key] if key in hubs else f"net {names[key]}" for key in self.nets]
        self.start = ([element.start for element in self.elements],
                      [("h",) if key in hubs else ("n", key if key in fixed else "")
                       for key in self.nets])

    def names(self, colours: tuple[list, list], wanted: set) -> list[str]:
        elements = [element.label for element, colour in zip(self.elements, colours[0])
                    if colour in wanted]
        nets = [label for label, colour in zip(self.labels, colours[1]) if colour in wanted]
        return list(dict.fromkeys(elements + nets))


def _differences(graphs: tuple[_Graph, _Graph], colours: list) -> tuple[list, list] | None:
    counts = [Counter(element + net) for element, net in colours]
    if counts[0] == counts[1]:
        return None
    return (graphs[0].names(colours[0], set(counts[0] - counts[1])),
            graphs[1].names(colours[1], set(counts[1] - counts[0])))


def _refine(graphs: tuple[_Graph, _Graph], colours: list) -> tuple[list | None, tuple | None]:
    """Split colour classes by the colours around them until none splits, on both graphs at once.

    Both graphs draw their colours from one table, so equal colours mean equal surroundings.
    Returns the stable colours, or the names that differ at the first round that tells the
    graphs apart.
    """
    while True:
        differ = _differences(graphs, colours)
        if differ:
            return None, differ

        table: dict[tuple, int] = {}
        refined = []
        for graph, (element_colours, net_colours) in zip(graphs, colours):
            elements = []
            for number, pins in enumerate(graph.pins):
                around = tuple(sorted((terminal, net_colours[net]) for terminal, net in pins))
                key = ("t", element_colours[number], around)
                elements.append(table.setdefault(key, len(table)))
            nets = []
            for net, users in enumerate(graph.users):
                around = tuple(sorted((terminal, element_colours[number])
                                      for terminal, number in users))
                nets.append(table.setdefault(("n", net_colours[net], around), len(table)))
            refined.append((elements, nets))

        classes = {colour for element, net in colours for colour in element + net}
        if len(table) == len(classes):
            return colours, None
        colours = refined


def _same_wiring(graphs: tuple[_Graph, _Graph], colours: list) -> bool:
    """With every colour used once, the colours pair the elements: the pairs must be wired alike."""
    partner = [{colour: number for number, colour in enumerate(colours[1][kind])}
               for kind in (0, 1)]
    for number, pins in enumerate(graphs[0].pins):
        paired = sorted((terminal, partner[1][colours[0][1][net]]) for terminal, net in pins)
        if paired != graphs[1].pins[partner[0][colours[0][0][number]]]:
            return False
    return True


def _tied(colours: tuple[list, list]) -> tuple[int, int] | None:
    """The smallest class of more than one element, as (kind, colour)."""
    sizes = [Counter(colours[kind]) for kind in (0, 1)]
    ties = [(size, kind, colour) for kind in (0, 1)
            for colour, size in sizes[kind].items() if size > 1]
    if not ties:
        return None
    _, kind, colour = min(ties)
    return kind, colour


def _match(sp: list[Transistor], cdl: list[Transistor], fixed: set[str]) -> dict[str, str]:
    """The .cdl transistor of each .sp transistor, by name, once the two are wired alike."""
    graphs = (_Graph(sp, fixed), _Graph(cdl, fixed))
    bound = MATCH_BOUND
    steps = 0

    def search(colours: list) -> list | None:
        nonlocal steps
        steps += 1
        if steps > bound:
            raise KitError(f"matching the .sp to the .cdl is undecided after {bound} refinements")
        colours, differ = _refine(graphs, colours)
        if differ:
            return None
        tie = _tied(colours[0])
        if tie is None:
            return colours if _same_wiring(graphs, colours) else None

        # pair one tied element of the .sp with each candidate of the .cdl in turn
        kind, colour = tie
        fresh = 1 + max(value for side in colours for part in side for value in part)
        chosen = colours[0][kind].index(colour)
        for candidate, other in enumerate(colours[1][kind]):
            if other != colour:
                continue
            trial = [[list(part) for part in side] for side in colours]
            trial[0][kind][chosen] = fresh
            trial[1][kind][candidate] = fresh
            found = search(trial)
            if found is not None:
                return found
        return None

    # starting colours
    table: dict[tuple, int] = {}
    colours = [[[table.setdefault(key, len(table)) for key in part] for part in graph.start]
               for graph in graphs]

    stable, differ = _refine(graphs, colours)
    if differ:
        raise KitError(f"connectivity differs from the .cdl: {', '.join(differ[0]) or 'nothing'} "
                       f"of the .sp against {', '.join(differ[1]) or 'nothing'} of the .cdl")
    paired = search(stable)
    if paired is None:
        tie = _tied(stable[0])
        if tie is None:
            raise KitError("connectivity differs from the .cdl: the elements pair by structure "
                           "but are wired differently")
        tied = graphs[0].names(stable[0], {tie[1]})
        raise KitError(f"connectivity differs from the .cdl: no pairing of the tied "
                       f"{', '.join(tied)} of the .sp gives the .cdl's wiring")

    # every colour is used once on each side now
    partner = {colour: number for number, colour in enumerate(paired[1][0])}
    out = {}
    for number, colour in enumerate(paired[0][0]):
        ours, theirs = graphs[0].elements[number].label, graphs[1].elements[partner[colour]].label
        if ours.startswith("transistor "):
            out[ours.removeprefix("transistor ")] = theirs.removeprefix("transistor ")
    return out


def check_against_cdl(transistors: list[Transistor], cdl: list[Transistor], ports: list[str],
                      cdl_ports: list[str] | None = None) -> dict[str, str]:
    """The grouping must give the .cdl's transistors, wired alike. Returns the .cdl name of each
    transistor.

    The internal nets are named differently in the two netlists (PM_ net numbers in the .sp, names
    in the .cdl), so they are matched by structure with the ports fixed by name. The transistors of
    a series stack may come in any order along it, as LVS accepts.
    """
    fixed = {port.upper() for port in ports}
    if cdl_ports is not None and fixed != {port.upper() for port in cdl_ports}:
        raise KitError(f"ports {' '.join(ports)} of the .sp differ from {' '.join(cdl_ports)} "
                       f"of the .cdl")
    if len(transistors) != len(cdl):
        raise KitError(f"grouping gives {len(transistors)} transistors, the .cdl has {len(cdl)}")
    _check_floating(transistors, fixed)
    return _match(transistors, cdl, fixed)
