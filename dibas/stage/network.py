"""A small-signal nodal network at one frequency: admittance stamps, correlated noise current
sources, and the figures that DIBAS predicts from it (transfer, port impedance, noise).

Node 0 is the AC ground (VSS, and every supply and ideally driven node). Each element adds its
admittance to Y; each noise source is a set of current injections with their correlation
matrix (A^2/Hz). The noise at an output is found with one adjoint solve, Y^T z = e_out, which
gives the transimpedance from every node to the output at once.
"""

import math

import numpy as np

K_B = 1.380649e-23
T_REF = 290.0


class Network:
    def __init__(self, f_hz):
        self.f = f_hz
        self.w = 2 * math.pi * f_hz
        self.names = {"0": 0}
        self.stamps = []
        self._y = None           # the built matrix; every solve of the network shares it
        self.noise = []          # (injections as (into, out of), correlation, label)

    def node(self, name):
        if name in ("0", "vss", "gnd"):
            return 0
        return self.names.setdefault(name, len(self.names))

    def _stamp(self, idx, y):
        self.stamps.append((idx, y))
        self._y = None

    def admittance(self, a, b, y):
        """y between nodes a and b."""
        self._stamp([self.node(a), self.node(b)], np.array([[y, -y], [-y, y]]))

    def resistor(self, a, b, ohm, temp_k=None, label=""):
        """A resistor; with temp_k its thermal noise 4 k T / R."""
        self.admittance(a, b, 1 / ohm)
        if temp_k is not None:
            self.noise.append(([(a, b)], np.array([[4 * K_B * temp_k / ohm]]), label))

    def capacitor(self, a, b, farad):
        self.admittance(a, b, 1j * self.w * farad)

    def matrix(self, nodes, y, temp_k=None, label=""):
        """A multi-terminal element given by its nodal admittance matrix over `nodes` (ground
        may be among them). With temp_k it is passive at that temperature, and its noise is
        2 k T (Y + Y^H) (Twiss)."""
        idx = [self.node(n) for n in nodes]
        self._stamp(idx, np.asarray(y, dtype=complex))
        if temp_k is not None:
            herm = 2 * K_B * temp_k * (y + np.conj(y).T)
            self.noise.append(([(n, "0") for n in nodes], herm, label))

    def vccs(self, out_p, out_n, in_p, in_n, g):
        """A current g v(in_p, in_n) flowing from out_p through the element to out_n."""
        op, on, ip, in_ = (self.node(n) for n in (out_p, out_n, in_p, in_n))
        y = np.zeros((4, 4), dtype=complex)
        y[0, 2], y[0, 3], y[1, 2], y[1, 3] = g, -g, -g, g
        self._stamp([op, on, ip, in_], y)

    def noise_currents(self, pairs, corr, label=""):
        """Correlated noise currents, each flowing into its first node from its second."""
        self.noise.append((list(pairs), np.asarray(corr, dtype=complex), label))

    def build(self):
        if self._y is not None:
            return self._y
        n = len(self.names)
        y = np.zeros((n, n), dtype=complex)
        for idx, s in self.stamps:
            for i, a in enumerate(idx):
                for j, b in enumerate(idx):
                    y[a, b] += s[i, j]
        self._y = y[1:, 1:]
        return self._y

    def _vector(self, entries):
        v = np.zeros(len(self.names) - 1, dtype=complex)
        for name, value in entries:
            k = self.node(name)
            if k:
                v[k - 1] += value
        return v

    def solve(self, injections):
        """Node voltages for currents injected into nodes: {name: A}."""
        v = np.linalg.solve(self.build(), self._vector(injections.items()))
        return lambda name: 0j if self.node(name) == 0 else v[self.node(name) - 1]

    def output_noise(self, out_p, out_n):
        """Noise voltage density (V^2/Hz) at v(out_p) - v(out_n), and each source's part as
        (label, V^2/Hz)."""
        y = self.build()
        z = np.linalg.solve(y.T, self._vector([(out_p, 1.0), (out_n, -1.0)]))
        zf = lambda name: 0j if self.node(name) == 0 else z[self.node(name) - 1]
        parts = []
        for pairs, corr, label in self.noise:
            t = np.array([zf(a) - zf(b) for a, b in pairs])
            parts.append((label, float(np.real(t @ corr @ np.conj(t)))))
        return sum(p for _, p in parts), parts


def two_port_s(z, z0=50.0):
    """S of a 2 x 2 impedance matrix against z0 on each port."""
    one = np.eye(2)
    return (z - z0 * one) @ np.linalg.inv(z + z0 * one)


def s_dd11(z, z0=50.0):
    """The differential-mode input reflection of a two-port (ports P and N against ground)."""
    s = two_port_s(z, z0)
    return (s[0, 0] - s[0, 1] - s[1, 0] + s[1, 1]) / 2


def db20(x):
    return 20 * math.log10(abs(x))


def db10(x):
    return 10 * math.log10(x)


def worst(values, larger_is_worse=True):
    """(index, value) of the worst of a sequence; ties keep the first."""
    values = list(values)
    if not values:
        raise ValueError("dibas: nothing to pick a worst from")
    best = 0
    for i, v in enumerate(values):
        if (v > values[best]) if larger_is_worse else (v < values[best]):
            best = i
    return best, values[best]
