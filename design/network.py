from dataclasses import dataclass

import numpy as np
from scipy import optimize

STATES = ("x1", "x2", "x3")
OUTPUTS = ("y_p1", "y_p2", "x1", "x2", "x3")
CHARGES = ("term_p1", "term_p2", "sec1", "sec2", "sec3")
RATIO_NAMES = ("y_x1", "x2_x1", "x3_x2", "y_x2", "y_x3", "gin")


@dataclass(frozen=True)
class Branch:
    name: str
    source: str          # vin, y or a state; None for feedback and integrating capacitors
    amplifier: str
    phase: int           # phase in which the charge enters the amplifier
    sampled: bool        # charged from a held output in the other phase
    sign: int
    role: str = "input"  # input, feedback (reset in the other phase) or integrating


# BRANCH TABLE
BRANCHES = (
    Branch("term_a_in", "vin", "term", 1, False, +1),
    Branch("term_a_x1", "x1", "term", 1, True, -1),
    Branch("term_a_x2", "x2", "term", 1, False, -1),
    Branch("term_a_x3", "x3", "term", 1, True, -1),
    Branch("term_a_f", None, "term", 1, False, +1, "feedback"),
    Branch("term_b_in", "vin", "term", 2, False, +1),
    Branch("term_b_x1", "x1", "term", 2, False, -1),
    Branch("term_b_x2", "x2", "term", 2, True, -1),
    Branch("term_b_x3", "x3", "term", 2, False, -1),
    Branch("term_b_f", None, "term", 2, False, +1, "feedback"),
    Branch("sec1_y", "y", "sec1", 1, False, +1),
    Branch("sec1_x2", "x2", "sec1", 1, False, +1),
    Branch("sec1_int", None, "sec1", 1, False, +1, "integrating"),
    Branch("sec3_y", "y", "sec3", 1, False, +1),
    Branch("sec3_int", None, "sec3", 1, False, +1, "integrating"),
    Branch("sec2_x3", "x3", "sec2", 2, False, +1),
    Branch("sec2_y", "y", "sec2", 2, False, +1),
    Branch("sec2_int", None, "sec2", 2, False, +1, "integrating"),
)
BRANCH = {branch.name: branch for branch in BRANCHES}
AMPLIFIER_OF_OUTPUT = {"y": "term", "x1": "sec1", "x2": "sec2", "x3": "sec3"}
GROUPS = {
    "term_a": ("term_a_f", ("term_a_in", "term_a_x1", "term_a_x2", "term_a_x3")),
    "term_b": ("term_b_f", ("term_b_in", "term_b_x1", "term_b_x2", "term_b_x3")),
    "sec1": ("sec1_int", ("sec1_y", "sec1_x2")),
    "sec2": ("sec2_int", ("sec2_x3", "sec2_y")),
    "sec3": ("sec3_int", ("sec3_y",)),
}


class Network:
    """Charge equations of the network as wired, one side of the differential circuit."""

    states = STATES
    state_rows = (2, 3, 4)      # where each state's new value sits among the outputs

    def __init__(self, caps, period, branches=BRANCHES):
        self.caps = {branch.name: float(caps.get(branch.name, 0.0)) for branch in branches}
        self.branches = {branch.name: branch for branch in branches}
        self.period = period
        self._matrix = None

    def signed(self, name):
        return self.branches[name].sign * self.caps[name]

    def phase_b_used(self):
        return self.caps["term_b_f"] > 0

    def step(self, state, vin_p1, vin_p2, charges=None):
        q = dict.fromkeys(CHARGES, 0.0)
        q.update(charges or {})
        c = self.signed
        x1, x2, x3 = state

        # P1: TERMINATION AND X1, X3 INTEGRATE
        y_p1 = (c("term_a_in") * vin_p1 + c("term_a_x1") * x1 + c("term_a_x2") * x2
                + c("term_a_x3") * x3 + q["term_p1"]) / self.caps["term_a_f"]
        x1_new = x1 + (c("sec1_y") * y_p1 + c("sec1_x2") * x2 + q["sec1"]) / self.caps["sec1_int"]
        x3_new = x3 + (c("sec3_y") * y_p1 + q["sec3"]) / self.caps["sec3_int"]

        # P2: TERMINATION AND X2 INTEGRATES
        y_p2 = 0.0
        if self.phase_b_used():
            y_p2 = (c("term_b_in") * vin_p2 + c("term_b_x1") * x1_new + c("term_b_x2") * x2
                    + c("term_b_x3") * x3_new + q["term_p2"]) / self.caps["term_b_f"]
        x2_new = x2 + (c("sec2_x3") * x3_new + c("sec2_y") * y_p2 + q["sec2"]) / self.caps["sec2_int"]

        return np.array([y_p1, y_p2, x1_new, x2_new, x3_new])

    def columns(self):
        return self.states + ("vin_p1", "vin_p2") + CHARGES

    def matrix(self):
        # The step is linear, so its matrix is read off one unit input at a time.
        if self._matrix is None:
            columns = []
            for column in self.columns():
                inputs = dict.fromkeys(self.columns(), 0.0)
                inputs[column] = 1.0
                state = [inputs[name] for name in self.states]
                charges = {name: inputs[name] for name in CHARGES}
                columns.append(self.step(state, inputs["vin_p1"], inputs["vin_p2"], charges))
            self._matrix = np.column_stack(columns)
        return self._matrix

    def state_update(self):
        n = len(self.states)
        return self.matrix()[list(self.state_rows), :n]

    def poles(self):
        return np.linalg.eigvals(self.state_update())

    def transfer(self, f, source="vin", output="y_p1"):
        """Response of one output, sampled at the end of its phase, to an input tone or a per-period charge."""
        f = np.atleast_1d(np.asarray(f, dtype=float))
        m = self.matrix()
        n = len(self.states)
        rows = list(self.state_rows)
        row = OUTPUTS.index(output)
        z = np.exp(2j * np.pi * f * self.period)
        vin = self.columns().index("vin_p1")
        if source == "vin":
            half = np.exp(1j * np.pi * f * self.period)
            b = m[rows, vin][None, :] + m[rows, vin + 1][None, :] * half[:, None]
            d = m[row, vin] + m[row, vin + 1] * half
        else:
            k = self.columns().index(source)
            b = np.repeat(m[rows, k][None, :], f.size, axis=0)
            d = np.full(f.size, m[row, k], dtype=complex)
        resolvent = z[:, None, None] * np.eye(n)[None] - self.state_update()[None]
        states = np.linalg.solve(resolvent, b[:, :, None])[:, :, 0]
        return states @ m[row, :n] + d

    def simulate(self, vin_p1, vin_p2):
        state = np.zeros(len(self.states))
        out = np.zeros((len(vin_p1), len(OUTPUTS)))
        for n, (u1, u2) in enumerate(zip(vin_p1, vin_p2)):
            out[n] = self.step(state, u1, u2)
            state = out[n, list(self.state_rows)]
        return out


# RATIOS TO CAPACITORS

def normalised_caps(ratios, weights, scaling=(1.0, 1.0, 1.0), groups=None):
    """Capacitors for the given ratio multipliers, states stored as k_i x_i, each group's own capacitor scaled."""
    r = dict(zip(RATIO_NAMES, ratios))
    a1, a2, a3 = weights
    k1, k2, k3 = scaling
    size = {"term_a": 1.0, "term_b": 1.0, "sec1": 1.0, "sec2": 1.0, "sec3": 1.0}
    size.update(groups or {})
    caps = {
        "term_a_f": 1.0, "term_a_in": r["gin"], "term_a_x1": 1 / k1, "term_a_x2": 1 / k2, "term_a_x3": 1 / k3,
        "term_b_f": 1.0, "term_b_in": r["gin"], "term_b_x1": 1 / k1, "term_b_x2": 1 / k2, "term_b_x3": 1 / k3,
        "sec1_int": 1.0, "sec1_y": k1 * r["y_x1"] * a1 / 2, "sec1_x2": k1 / k2 * r["x2_x1"] * a1,
        "sec3_int": 1.0, "sec3_y": k3 * r["y_x3"] * a3 / 2,
        "sec2_int": 1.0, "sec2_x3": k2 / k3 * r["x3_x2"] * a2, "sec2_y": k2 * r["y_x2"] * a2 / 2,
    }
    if r["y_x2"] == 0:
        for name in GROUPS["term_b"][1] + ("term_b_f",):
            caps[name] = 0.0
    for group, (own, others) in GROUPS.items():
        for name in (own,) + others:
            caps[name] *= size[group]
    return caps


def ratio_network(ratios, reference, scaling=(1.0, 1.0, 1.0)):
    return Network(normalised_caps(ratios, reference.weights, scaling), reference.period)


# POLE PLACEMENT AND FIT

FIT_BAND = (20e3, 1e6)


def place_poles(reference, y_x2, y_x3, guess=(1.0, 1.0, 1.0)):
    """Solve y/2 into x1, x2 into x1 and x3 into x2 so the network poles are the reference poles."""
    target = np.real(np.poly(reference.poles()))[1:]

    def mismatch(x):
        ratios = (x[0], x[1], x[2], y_x2, y_x3, 1.0)
        return np.real(np.poly(ratio_network(ratios, reference).state_update()))[1:] - target

    solution, info, flag, message = optimize.fsolve(mismatch, guess, full_output=True, xtol=1e-14)
    if flag != 1 or np.max(np.abs(mismatch(solution))) > 1e-10:
        raise ArithmeticError("pole placement did not converge: " + message)
    return solution


def magnitude_error_db(network, reference, f):
    return 20 * np.log10(np.abs(network.transfer(f))) - reference.gain_db(f)


def centre_gain(ratios, reference, f):
    error = magnitude_error_db(ratio_network(ratios, reference), reference, f)
    ratios = list(ratios)
    ratios[5] *= 10 ** (-(error.max() + error.min()) / 40)
    return tuple(ratios)


def fit_ratios(reference, y_x2=None, points=400):
    """Poles on the reference poles, then the remaining ratios fitted to the reference magnitude.

    The fit returns a one-parameter family of exact solutions (y/2 into x1 plus y/2 into x3 is
    constant along it), so the member closest to the element mapping is taken.
    """
    f = np.geomspace(*FIT_BAND, points)

    def ratios_for(free, guess=(1.0, 1.0, 1.0)):
        placed = place_poles(reference, free[0], free[1], guess)
        return centre_gain((*placed, free[0], free[1], 1.0), reference, f)

    def squared_error(free):
        try:
            error = magnitude_error_db(ratio_network(ratios_for(free), reference), reference, f)
        except ArithmeticError:
            return 1e3
        return float(np.sum(error ** 2))

    if y_x2 is None:
        start = optimize.minimize(squared_error, (0.5, 1.0), method="Nelder-Mead",
                                  options={"xatol": 1e-10, "fatol": 1e-20, "maxiter": 4000})
        y_x2 = start.x[0]
        # A y/2-into-x2 weight that fits to zero is dropped, so the p2 input set is not placed.
        if abs(y_x2) < 1e-4:
            y_x2 = 0.0

    def distance(y_x3):
        try:
            ratios = ratios_for((y_x2, y_x3))
        except ArithmeticError:
            return 1e3
        error = magnitude_error_db(ratio_network(ratios, reference), reference, f)
        positive = np.array([value for value in ratios if value > 0])
        return float(np.sum(np.log(positive) ** 2) + 1e4 * np.max(np.abs(error)))

    best = optimize.minimize_scalar(distance, bounds=(0.3, 2.0), method="bounded", options={"xatol": 1e-7})
    return ratios_for((y_x2, best.x))


# PHASE LOOPS

def moving_outputs(network, phase):
    moving = {"x1": 1, "x3": 1, "x2": 2}
    outputs = {name for name, active in moving.items() if active == phase}
    if phase == 1 or network.phase_b_used():
        outputs.add("y")
    return outputs


def phase_graph(network, phase):
    """Edges between amplifiers that close inside one phase: direct branches from an output that moves."""
    edges = []
    for branch in network.branches.values():
        if branch.role != "input" or network.caps[branch.name] == 0 or branch.source == "vin":
            continue
        if branch.phase == phase and not branch.sampled and branch.source in moving_outputs(network, phase):
            edges.append((AMPLIFIER_OF_OUTPUT[branch.source], branch.amplifier, branch.name))
    return edges


def find_cycle(edges):
    graph = {}
    for source, target, _ in edges:
        graph.setdefault(source, []).append(target)
    state = {}

    def visit(node, path):
        state[node] = "open"
        for nxt in graph.get(node, []):
            if state.get(nxt) == "open":
                return path + [node, nxt]
            if nxt not in state:
                found = visit(nxt, path + [node])
                if found:
                    return found
        state[node] = "done"
        return None

    for node in list(graph):
        if node not in state:
            found = visit(node, [])
            if found:
                return found
    return None
