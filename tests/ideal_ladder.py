from pathlib import Path

from cliffgm import ladder, spice

CASES = Path(__file__).parent / "cases"
GM = 32e-6


def wire(node):
    return "in" if node == ladder.INPUT else f"n{node.lower()}"


def run(prototype_, rows, folder, sweeps, gm=GM, band_edge=1e6, capacitor_gm=None, data="gain.txt"):
    """Runs the ideal gm-C ladder of a connection table in ngspice and returns the path of its wrdata file.

    Every sweep ("dec 100 1e3 1e8", "lin 301 8e5 1.1e6") is appended to the one file. The capacitors are sized for
    capacitor_gm (gm unless given) and the band edge, so that a gm apart from capacitor_gm moves the band edge.
    """
    transconductors = []
    for index, row in enumerate(rows):
        source, target = wire(row["input"]), wire(row["node"])
        # current Gm/2 (VP - VN) of the input flows into wire P of the output, out of wire N; crossed if negative
        positive, negative = (f"{target}n", f"{target}p") if row["sign"] > 0 else (f"{target}p", f"{target}n")
        transconductors.append((f"{row['transconductor']}_{index}", positive, negative, f"{source}p", f"{source}n",
                                gm / 2))
    capacitors = []
    for row in ladder.capacitors(prototype_, capacitor_gm or gm, band_edge):
        if row["kind"] == "node":
            capacitors += [(f"{row['name']}p", f"{wire(row['nodes'][0])}p", "0", row["target"]),
                           (f"{row['name']}n", f"{wire(row['nodes'][0])}n", "0", row["target"])]
        else:
            first, second = (wire(node) for node in row["nodes"])
            capacitors += [(f"{row['name']}p", f"{first}p", f"{second}p", row["target"]),
                           (f"{row['name']}n", f"{first}n", f"{second}n", row["target"])]
    nodes = ladder.node_names(prototype_.order)
    wires = [f"{wire(node)}{side}" for node in nodes for side in "pn"]
    deck = spice.render((CASES / "ladder_ideal.sp").read_text(), transconductors=transconductors,
                        capacitors=capacitors, wires=wires, leak=1e7 / gm, sweeps=sweeps, output=wire(nodes[-1]),
                        data=data)
    spice.run(deck, folder)
    return Path(folder) / data
