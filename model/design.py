"""The whole trimmed filter of one corner, built from its parameters."""

from dataclasses import dataclass

from . import cell as cells
from . import parameters
from . import replica as replicas
from .network import Bank, Buffer, Filter, ModelError, Node, damped_topology

LINEAR_SWING = 1.5


@dataclass(frozen=True)
class Trim:
    code: int
    f3db_hz: float


@dataclass(frozen=True)
class Design:
    corner: dict
    filter: Filter
    replica: replicas.Replica
    threshold: float
    replica_fit_error: float

    @property
    def threshold_ratio(self):
        return self.threshold / self.replica.vin

    def trim(self, comparator_offset=0.0):
        code = replicas.trim_code(self.replica, self.threshold, comparator_offset)
        return Trim(code, self.filter.f3db(code))


def banks(values, reference_hz):
    """The bank of each node, from a parameter set."""
    return {name: Bank(tuple(node["bank_f"]), tuple(node["bank_loss_s"]), reference_hz)
            for name, node in values["nodes"].items()}


def build(values):
    """Build the design from a checked parameter set (model.parameters.validate)."""
    reference = values["reference_hz"]
    cell = cells.from_parameters(values["cell"], reference)
    bank = banks(values, reference)
    nodes = {name: Node(bank[name], node["extra_f"], node["extra_s"], damping_s=node.get("damping_s", 0.0))
             for name, node in values["nodes"].items()}
    topology = damped_topology(values.get("damped", []))
    filter_model = Filter(cells={entry[0]: cell for entry in topology}, nodes=nodes,
                          buffer=Buffer(values["buffer"]["gain"], values["buffer"]["pole_hz"]),
                          source_ohm=values["source_ohm"], topology=topology)

    divider = values["divider"]
    vin = divider["vinp_v"] - divider["vinn_v"]
    threshold = divider["vthp_v"] - divider["vthn_v"]

    # Fit the replica on the swings inside its linear range only. Beyond it the cell compresses,
    # by 3% at code 0 at ff_cold, which would bend the fit at the threshold.
    simulated = values["replica"]
    kept = [(code, swing) for code, swing in zip(simulated["codes"], simulated["swing_v"])
            if swing <= LINEAR_SWING * threshold]
    if len(kept) < 3:
        raise ModelError(f"only {len(kept)} replica swings lie within {LINEAR_SWING} times the threshold")
    replica, error = replicas.fit([code for code, _ in kept], [swing for _, swing in kept], cell.gm, cell.go,
                                  simulated["bank_f"], simulated["window_s"], vin)
    return Design(values["corner"], filter_model, replica, threshold, error)


def load(path):
    return build(parameters.load(path))
