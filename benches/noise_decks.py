"""DCO noise decks"""

from spice import ROOT

FIXTURE = ROOT / "benches/dco_fixture.spice"

# The kick source sits across the tank, and the noise decks take it as their input
KICK = "Ikick"

# Far above any impedance of the circuit from 1 kHz up, and a short at DC
HOLD_HENRY = 1e6


def fixture(bank, fine):
    """The dco bench's hook-up at one code, with the kick source across the tank"""
    return [f".include \"{FIXTURE}\"", f".param bank={bank} fine={fine}"]


def kick_source(kicks, charge_c, width_s):
    """Triangular current pulses into tank_p, each carrying charge_c"""
    if not kicks:
        return f"{KICK} tank_n tank_p dc 0 ac 1"
    peak = 2 * charge_c / width_s
    points = []
    for when in sorted(kicks):
        points += [(when - width_s / 2, 0.0), (when, peak), (when + width_s / 2, 0.0)]
    text = " ".join(f"{time:.6e} {current:.6e}" for time, current in points)
    return f"{KICK} tank_n tank_p dc 0 ac 1 pwl(0 0 {text})"


def nodes_deck(bank, fine, raw):
    """Operating point only, to list the circuit's nodes"""
    lines = fixture(bank, fine) + [kick_source([], 0, 1), ".control", "set num_threads=1", "op", f"write {raw}",
                                   ".endc"]
    return "\n".join(lines)


def transient_deck(bank, fine, kicks, charge_c, width_s, step_s, stop_s, start_s, saved, raw):
    """Free-running transient at 1 step a step_s, kicked or not, saving the listed nodes from start_s"""
    names = " ".join(saved)
    lines = fixture(bank, fine) + [kick_source(kicks, charge_c, width_s), ".control", "set num_threads=1",
                                   f"save {names}", f"tran {step_s:.4e} {stop_s:.4e} {start_s:.4e} {step_s:.4e}",
                                   f"write {raw}", ".endc"]
    return "\n".join(lines)


def noise_deck(bank, fine, nodes, snapshots, low_hz, carrier_hz, harmonics, raw_stem):
    """.noise at frozen bias points, one after another

    Each node is held at its voltage of the snapshot by a DC source through a large inductor, so the
    operating point is the tank's instant of the cycle while every node stays free at the noise frequencies.
    """
    lines = fixture(bank, fine) + [kick_source([], 0, 1)]

    # hold every node
    for index, node in enumerate(nodes):
        lines.append(f"Vhold{index} hold{index} 0 dc {snapshots[0][index]:.9e}")
        lines.append(f"Lhold{index} hold{index} {node} {HOLD_HENRY:g}")
    lines += [".control", "set num_threads=1"]
    low, high, count = low_hz
    for point, values in enumerate(snapshots):
        # move the holds to this bias point
        if point:
            lines += [f"alter vhold{index} dc = {value:.9e}" for index, value in enumerate(values)]

        # sweep near the offsets and near each harmonic
        lines += [
            f"noise v(tank_p,tank_n) {KICK.lower()} dec {count} {low:.6e} {high:.6e}",
            "setplot noise1", f"write {raw_stem}_{point}_low.raw frequency inoise_spectrum", "destroy all",
            f"noise v(tank_p,tank_n) {KICK.lower()} lin {harmonics} {carrier_hz:.9e} {harmonics * carrier_hz:.9e}",
            "setplot noise1", f"write {raw_stem}_{point}_high.raw frequency inoise_spectrum", "destroy all",
        ]
    lines.append(".endc")
    return "\n".join(lines)
