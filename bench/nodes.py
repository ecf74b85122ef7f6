import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from krel import ngspice, synthesis  # noqa: E402


def main():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"nodes: {', '.join(missing)} not set")
    header = f'.include "{os.environ["SIGNOFF_HEADER"]}"\n.include "{os.environ["SIGNOFF_NETLIST"]}"\n'

    # NODES WITH THEIR CAPACITORS
    otas, negres, wires = synthesis.built_cells()
    nodes = synthesis.node_instances(otas, negres, wires)
    side = synthesis.read_sides()
    for node in synthesis.STATES:
        nodes[node].append({"kind": "cmim", "side": side[node]})
    nodes["replica"] = [{"kind": "replica", "side": side["replica"]}]

    # MEASURE
    # The fixture biases the DAC from an ideal 10 uA, since only capacitance is read here.
    capacitance = synthesis.measure_capacitance(nodes, pathlib.Path(os.environ["SIGNOFF_DIR"]),
                                                models=header)
    unit = capacitance["replica"] / synthesis.REPLICA_UNITS
    print(f"node_replica_unit_ff = {unit * 1e15:.2f}")
    worst = 0.0
    for node in synthesis.STATES:
        error = 100 * (capacitance[node] / unit - 1)
        worst = max(worst, abs(error))
        print(f"node_{node}_ff = {capacitance[node] * 1e15:.2f}")
        print(f"node_{node}_pct = {error:.3f}")
    print(f"node_cap_error_pct = {worst:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, synthesis.SynthesisError, ValueError) as error:
        print(f"nodes: {error}", file=sys.stderr)
        sys.exit(1)
