import argparse
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import least_squares

NETLIST = Path(__file__).resolve().parent / "channel_40mm.spice"
SUBCKT = "channel_40mm"

# PER-MILLIMETRE LINE
SECTIONS = 40                # 1 mm each
R_DC = 1.0                   # ohm/mm
F_SKIN = 69e6                # Hz, sets 7.2 dB at 1 GHz
L_EXT = 0.325e-9             # H/mm, 50 ohm and 6.5 ps/mm without loss
C_SELF = 0.13e-12            # F/mm, with the neighbours grounded
TAN_DELTA = 0.02
K_L = 0.06                   # inductive coupling to each neighbour
K_C = 0.05                   # capacitive coupling to each neighbour
Z_REF = 50.0

# FIT BANDS
SKIN_BAND = (10e6, 20e9)
DIELECTRIC_BAND = (100e6, 20e9)


@dataclass
class Section:
    r0: float
    l0: float
    skin: list               # (R, L) of each parallel R-L in series with L0
    c_ground: list           # lines 1, 2, 3 to ref
    c_mutual: float
    dielectric: list         # (R, C) of each series R-C from a line to ref
    k_mutual: float

    def series_z(self, omega):
        z = self.r0 + 1j * omega * self.l0
        for r, l in self.skin:
            z = z + r * 1j * omega * l / (r + 1j * omega * l)
        return z

    def dielectric_y(self, omega):
        y = np.zeros_like(omega, dtype=complex)
        for r, c in self.dielectric:
            y = y + 1j * omega * c / (1 + 1j * omega * r * c)
        return y


# BRANCH FITS

def fit_skin(r_dc, f_skin, band=SKIN_BAND, branches=2):
    """R-L branches whose sum follows r_dc * (sqrt(1 + j f / f_skin) - 1)."""
    freq = np.geomspace(*band, 200)
    omega = 2 * np.pi * freq
    target = r_dc * np.sqrt(1 + 1j * freq / f_skin) - r_dc

    def residual(x):
        z = np.zeros_like(omega, dtype=complex)
        for r, l in zip(np.exp(x[0::2]), np.exp(x[1::2])):
            z += r * 1j * omega * l / (r + 1j * omega * l)
        error = (z - target) / np.abs(target)
        return np.concatenate([error.real, error.imag])

    start = []
    for corner in np.geomspace(f_skin, band[1] / 4, branches):
        r = r_dc * np.sqrt(corner / f_skin)
        start += [np.log(r), np.log(r / (2 * np.pi * corner))]
    x = least_squares(residual, start).x
    return sorted(zip(np.exp(x[0::2]), np.exp(x[1::2])), key=lambda rl: rl[1] / rl[0])


def fit_dielectric(c_self, tan_delta, band=DIELECTRIC_BAND, branches=2):
    """R-C branches whose conductance follows 2 pi f c_self tan_delta."""
    freq = np.geomspace(*band, 200)
    omega = 2 * np.pi * freq
    target = omega * c_self * tan_delta

    def residual(x):
        y = np.zeros_like(omega, dtype=complex)
        for r, c in zip(np.exp(x[0::2]), np.exp(x[1::2])):
            y += 1j * omega * c / (1 + 1j * omega * r * c)
        return y.real / target - 1

    start = []
    for corner in np.geomspace(band[0] * 4, band[1] / 2, branches):
        c = 2 * c_self * tan_delta
        start += [np.log(1 / (2 * np.pi * corner * c)), np.log(c)]
    x = least_squares(residual, start).x
    return sorted(zip(np.exp(x[0::2]), np.exp(x[1::2])), key=lambda rc: rc[0] * rc[1])


def build_section(r_dc=R_DC, f_skin=F_SKIN, l_ext=L_EXT, c_self=C_SELF, tan_delta=TAN_DELTA):
    skin = fit_skin(r_dc, f_skin)
    dielectric = fit_dielectric(c_self, tan_delta)
    c_mutual = K_C * c_self

    # The dielectric branches add capacitance below their corners, so the
    # ground capacitors give up what the branches hold at 1 GHz.
    omega = 2 * np.pi * 1e9
    c_branch = sum(c / (1 + (omega * r * c) ** 2) for r, c in dielectric)
    c_outer = c_self - c_mutual - c_branch
    c_middle = c_self - 2 * c_mutual - c_branch
    return Section(r_dc, l_ext, skin, [c_outer, c_middle, c_outer], c_mutual, dielectric, K_L)


# NETWORK

def chain_matrix(section, omega):
    """Chain matrix of one section (series, then shunt), shape (F, 6, 6)."""
    count = len(omega)
    unit = np.broadcast_to(np.eye(3), (count, 3, 3))
    z = np.zeros((count, 3, 3), dtype=complex)
    y = np.zeros((count, 3, 3), dtype=complex)
    z_self = section.series_z(omega)
    y_self = section.dielectric_y(omega)
    for line in range(3):
        z[:, line, line] = z_self
        y[:, line, line] = 1j * omega * section.c_ground[line] + y_self
    for a, b in ((0, 1), (1, 2)):
        z[:, a, b] = z[:, b, a] = 1j * omega * section.k_mutual * section.l0
        y_mutual = 1j * omega * section.c_mutual
        y[:, a, a] += y_mutual
        y[:, b, b] += y_mutual
        y[:, a, b] = y[:, b, a] = -y_mutual

    series = np.zeros((count, 6, 6), dtype=complex)
    shunt = np.zeros((count, 6, 6), dtype=complex)
    for matrix in (series, shunt):
        matrix[:, :3, :3] = unit
        matrix[:, 3:, 3:] = unit
    series[:, :3, 3:] = z
    shunt[:, 3:, :3] = y
    return series @ shunt


def coupled_network(freq, section=None, sections=SECTIONS):
    """Six-port with ports n1 n2 n3 f1 f2 f3, each referred to Z_REF."""
    section = section or build_section()
    freq = np.asarray(freq, dtype=float)
    one = chain_matrix(section, 2 * np.pi * freq)
    chain = np.broadcast_to(np.eye(6), one.shape).copy()
    for _ in range(sections):
        chain = chain @ one

    # Chain to admittance, with both ends' currents flowing in
    a, b = chain[:, :3, :3], chain[:, :3, 3:]
    c, d = chain[:, 3:, :3], chain[:, 3:, 3:]
    b_inv = np.linalg.inv(b)
    y = np.zeros_like(chain)
    y[:, :3, :3] = d @ b_inv
    y[:, :3, 3:] = c - d @ b_inv @ a
    y[:, 3:, :3] = -b_inv
    y[:, 3:, 3:] = b_inv @ a
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"),
                        s=skrf.network.y2s(y, z0=Z_REF), z0=Z_REF, name=SUBCKT)


def victim_network(freq, section=None):
    """Line 2 as a two-port. The neighbours' ports see Z_REF, so no renormalising is needed."""
    return coupled_network(freq, section).subnetwork([1, 4])


def victim_loss_db(freq, section=None):
    s21 = victim_network(np.atleast_1d(freq), section).s[:, 1, 0]
    return -20 * np.log10(np.abs(s21))


# NETLIST

def netlist(section=None, sections=SECTIONS):
    section = section or build_section()
    text = [
        f"* {SUBCKT}: generated by channel/ladder.py",
        "* regenerate from the project root with: python3 -m channel.ladder",
        f"* {sections} sections of 1 mm, three coupled lines, line 2 the victim",
        "",
        f".subckt {SUBCKT} n1 n2 n3 f1 f2 f3 ref",
    ]
    for index in range(sections):
        s = index + 1
        text.append(f"* SECTION {s}")
        for line in (1, 2, 3):
            left = f"n{line}" if index == 0 else f"a{line}_{index}"
            right = f"f{line}" if s == sections else f"a{line}_{s}"
            text.append(f"r0_{line}_{s} {left} b{line}_{s} {section.r0:.6g}")
            text.append(f"l0_{line}_{s} b{line}_{s} c{line}_{s}_0 {section.l0:.6g}")
            for k, (r, l) in enumerate(section.skin):
                node_in = f"c{line}_{s}_{k}"
                node_out = right if k == len(section.skin) - 1 else f"c{line}_{s}_{k + 1}"
                text.append(f"rs{k}_{line}_{s} {node_in} {node_out} {r:.6g}")
                text.append(f"ls{k}_{line}_{s} {node_in} {node_out} {l:.6g}")
            text.append(f"cg_{line}_{s} {right} ref {section.c_ground[line - 1]:.6g}")
            for k, (r, c) in enumerate(section.dielectric):
                text.append(f"rd{k}_{line}_{s} {right} d{line}_{s}_{k} {r:.6g}")
                text.append(f"cd{k}_{line}_{s} d{line}_{s}_{k} ref {c:.6g}")
        for a, b in ((1, 2), (2, 3)):
            node_a = f"f{a}" if s == sections else f"a{a}_{s}"
            node_b = f"f{b}" if s == sections else f"a{b}_{s}"
            text.append(f"cm{a}{b}_{s} {node_a} {node_b} {section.c_mutual:.6g}")
            text.append(f"k{a}{b}_{s} l0_{a}_{s} l0_{b}_{s} {section.k_mutual:.6g}")
    text += [f".ends {SUBCKT}", ""]
    return "\n".join(text)


# SUMMARY

def summary(section=None):
    section = section or build_section()
    s = coupled_network([0.0, 1e9], section).s
    omega = np.array([2 * np.pi * 1e9])
    z = section.series_z(omega)[0]
    y = (1j * omega * (section.c_ground[1] + 2 * section.c_mutual) + section.dielectric_y(omega))[0]
    return {
        "loss_dc_db": -20 * np.log10(abs(s[0, 4, 1])),
        "loss_1ghz_db": -20 * np.log10(abs(s[1, 4, 1])),
        "z0_1ghz_ohm": abs(np.sqrt(z / y)),
        "delay_1ghz_ps_per_mm": np.imag(np.sqrt(z * y)) / omega[0] * 1e12,
        "next_1ghz_pct": 100 * abs(s[1, 1, 0]),
        "fext_1ghz_pct": 100 * abs(s[1, 4, 0]),
    }


def main():
    parser = argparse.ArgumentParser(description="Write the 40 mm channel ladder.")
    parser.add_argument("--output", type=Path, default=NETLIST)
    parser.add_argument("--summary", action="store_true", help="print loss, Z0, delay and coupling")
    parser.add_argument("--touchstone", type=Path,
                        help="also write the six-port, 0 to 40 GHz in 5 MHz steps, to this stem")
    args = parser.parse_args()

    section = build_section()
    args.output.write_text(netlist(section))
    if args.summary:
        for name, value in summary(section).items():
            print(f"{name} = {value:.4g}")
    if args.touchstone:
        network = coupled_network(np.arange(0, 40e9 + 1, 5e6), section)
        network.write_touchstone(str(args.touchstone))


if __name__ == "__main__":
    main()
