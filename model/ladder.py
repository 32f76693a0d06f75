# State equations of the two-input OTA ladder

from dataclasses import dataclass, field

import numpy as np

from . import harmonic

BOLTZMANN = 1.380649e-23

# state order: input node after the source resistors, then nodes 1, 4 and 3
NODES = ("in", "1", "4", "3")
IN, N1, N4, N3 = range(4)


@dataclass
class OtaInput:
    """One input of a slice, as seen from the ladder (differential quantities)."""

    g: float                  # transconductance, S
    tau: float = 0.0          # excess delay of the transconductance, s
    c_in: float = 0.0         # input capacitance per side, F
    g_in: float = 0.0         # input conductance per side, S
    a3: float = 0.0           # third-order coefficient, i = g (v + a3 v^3), 1/V^2
    noise: object = None      # input noise density, V/sqrt(Hz): a number or a function of frequency

    def noise_density(self, freq):
        if self.noise is None:
            return np.zeros_like(np.asarray(freq, dtype=float))
        if callable(self.noise):
            return np.asarray(self.noise(freq), dtype=float)
        return np.full_like(np.asarray(freq, dtype=float), float(self.noise))


@dataclass
class Slice:
    a: OtaInput
    b: OtaInput
    g_out: float = 0.0        # output conductance per side, S
    c_out: float = 0.0        # output capacitance per side, F
    c21: float = 0.0          # cross terms of the cubic, i3 = ... + c21 va^2 vb + c12 va vb^2, A/V^3
    c12: float = 0.0

    def noise_current_psd(self, freq):
        """Differential output noise current, A^2/Hz, as the mean of its two input referrals."""
        psd_a = (self.a.g * self.a.noise_density(freq)) ** 2
        psd_b = (self.b.g * self.b.noise_density(freq)) ** 2
        return 0.5 * (psd_a + psd_b)


@dataclass
class NodeCaps:
    """Capacitance per side at each ladder node, outside the slices, in F."""

    c1: float
    c4: float
    c3: float
    c2: float                 # floating, between nodes 1 and 3
    c_in: float = 0.0         # at the input node, after the source resistors
    r_source: float = 0.0     # source resistance per side, ohm; zero drives the input node directly


@dataclass
class Ladder:
    slices: dict              # "A" to "D"
    caps: NodeCaps
    temp_c: float = 27.0
    connections: list = field(init=False)

    def __post_init__(self):
        # which node drives each OTA input and with which sign, and where each output goes
        self.connections = [
            # slice, input, driving node, sign, output node
            ("A", "a", IN, +1, N1),
            ("A", "b", IN, +1, N1),
            ("B", "a", N1, -1, N1),
            ("B", "b", N4, -1, N1),
            ("C", "a", N1, +1, N4),
            ("C", "b", N3, -1, N4),
            ("D", "a", N4, +1, N3),
            ("D", "b", N3, -1, N3),
        ]
        self.outputs = {"A": N1, "B": N1, "C": N4, "D": N3}

    def matrices(self):
        """C, G and b of C dx/dt + G x = b vs, with x = (v_in, v1, v4, v3)."""
        caps = self.caps
        size = len(NODES)
        cmat = np.zeros((size, size))
        gmat = np.zeros((size, size))
        bvec = np.zeros(size)

        # source resistors into the input node
        if caps.r_source > 0:
            gmat[IN, IN] += 1 / caps.r_source
            bvec[IN] = 1 / caps.r_source
        else:
            # an ideal source: the input node follows vs through a large conductance
            gmat[IN, IN] += 1e3
            bvec[IN] = 1e3
        cmat[IN, IN] += caps.c_in

        # node capacitors, with C2 floating between nodes 1 and 3
        cmat[N1, N1] += caps.c1 + caps.c2
        cmat[N3, N3] += caps.c3 + caps.c2
        cmat[N1, N3] -= caps.c2
        cmat[N3, N1] -= caps.c2
        cmat[N4, N4] += caps.c4

        # slice outputs load their node
        for name, node in self.outputs.items():
            unit = self.slices[name]
            gmat[node, node] += unit.g_out
            cmat[node, node] += unit.c_out

        # OTA inputs load the node that drives them, and push i = g (v - tau dv/dt) into their output
        for name, port, source, sign, output in self.connections:
            ota = getattr(self.slices[name], port)
            gmat[source, source] += ota.g_in
            cmat[source, source] += ota.c_in
            gmat[output, source] -= sign * ota.g
            cmat[output, source] += sign * ota.g * ota.tau
        return cmat, gmat, bvec

    def solve(self, freq, rhs):
        """Node voltages for right-hand side RHS (one vector or one per frequency)."""
        cmat, gmat, _ = self.matrices()
        freq = np.atleast_1d(np.asarray(freq, dtype=float))
        rhs = np.asarray(rhs, dtype=complex)
        result = np.empty((freq.size, len(NODES)), dtype=complex)
        for index, frequency in enumerate(freq):
            system = gmat + 2j * np.pi * frequency * cmat
            vector = rhs if rhs.ndim == 1 else rhs[index]
            result[index] = np.linalg.solve(system, vector)
        return result

    def response(self, freq):
        """v3 over vs."""
        _, _, bvec = self.matrices()
        return self.solve(freq, bvec)[:, N3]

    def node_response(self, freq):
        _, _, bvec = self.matrices()
        return self.solve(freq, bvec)

    def output_noise_psd(self, freq):
        """Differential output noise, V^2/Hz: the four slices and the two source resistors."""
        freq = np.atleast_1d(np.asarray(freq, dtype=float))
        kelvin = self.temp_c + 273.15
        total = np.zeros(freq.size)
        for name, node in self.outputs.items():
            unit = np.zeros(len(NODES))
            unit[node] = 1.0
            transfer = self.solve(freq, unit)[:, N3]
            total += np.abs(transfer) ** 2 * self.slices[name].noise_current_psd(freq)
        if self.caps.r_source > 0:
            # each side's resistor adds 4kTR, so the differential source sees 4kT(2R)
            source_psd = 4 * BOLTZMANN * kelvin * 2 * self.caps.r_source
            total += np.abs(self.response(freq)) ** 2 * source_psd
        return total

    def input_noise_psd(self, freq):
        return self.output_noise_psd(freq) / np.abs(self.response(freq)) ** 2

    def cubic_terms(self):
        """Third-order currents as (output node, three driving nodes, coefficient)."""
        terms = []
        inputs = {}
        for name, port, source, sign, output in self.connections:
            inputs[name, port] = (source, sign, output)
        for name, unit in self.slices.items():
            node_a, sign_a, output = inputs[name, "a"]
            node_b, sign_b, _ = inputs[name, "b"]
            # each driven input v = sign x, so the sign of a cubic term is the product of its three signs
            terms.append((output, (node_a,) * 3, sign_a * unit.a.g * unit.a.a3))
            terms.append((output, (node_b,) * 3, sign_b * unit.b.g * unit.b.a3))
            terms.append((output, (node_a, node_a, node_b), sign_b * unit.c21))
            terms.append((output, (node_a, node_b, node_b), sign_a * unit.c12))
        return [term for term in terms if term[2] != 0]

    def harmonics(self, f0, amplitude, orders=(1, 3, 5, 7)):
        cmat, gmat, bvec = self.matrices()
        return harmonic.balance(cmat, gmat, bvec, self.cubic_terms(), f0, amplitude, orders)
