"""pi bench: rx_pi stepped live through every code and the wrap, in both directions."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sim import deck, run  # noqa: E402
from sim import pi_live as live, pi_steps as steps  # noqa: E402

# A cycle that moves against the code by less than this is solver noise, not a step.
TOLERANCE = 1e-12
DIRECTIONS = {"up": 1, "down": -1}


def sweep(env, name, direction):
    vdd = float(env["SIGNOFF_VDD"])
    codes = live.schedule(0, direction)
    folder = Path(env["SIGNOFF_DIR"]) / name
    table, found, result = live.run(env, codes, folder)
    first = found[1][0] - deck.CLOCK_PERIOD
    reference = live.edges(table, "v(ck_i)", vdd)
    figures = {}
    for clock in ("clk_even", "clk_odd"):
        edges = live.edges(table, f"v({clock})", vdd)
        edges = edges[edges > first]
        moves = steps.edge_moves(edges, deck.CLOCK_PERIOD)
        total = float(np.sum(moves))
        # Sixty-four steps through the wrap move the edge by exactly one period.
        if abs(abs(total) - deck.CLOCK_PERIOD) > 0.05 * deck.CLOCK_PERIOD:
            raise steps.StepError(f"{name} {clock}: the sweep moved the edge by "
                                  f"{total * 1e12:.1f} ps, not one period")
        largest, backward, judged = steps.code_steps(edges, found, reference, deck.CLOCK_PERIOD,
                                                     live.EDGE_LAG, direction, TOLERANCE)
        if judged != len(codes) - 1:
            raise steps.StepError(f"{name} {clock}: {judged} code steps judged of "
                                  f"{len(codes) - 1} sent")
        cycle_largest, cycles_back = steps.step_figures(moves, direction, TOLERANCE)
        against = float(np.max(-moves * direction))
        figures[clock] = (largest, backward, total, cycle_largest, cycles_back, against)
    window = table["time"] > first
    power = -float(np.mean(table["i(vdd_rx_pi)"][window])) * vdd
    return figures, power, result.cpu_s


def main():
    try:
        env = run.environment()
        # one sweep at a time, to keep memory beside the lane benches' windows
        results = {name: sweep(env, name, direction) for name, direction in DIRECTIONS.items()}
    except (run.SimError, steps.StepError, OSError) as error:
        print(f"pi bench failed: {error}", file=sys.stderr)
        return 1

    step_max, backward, rebound = 0.0, 0, 0.0
    for name, (figures, power, cpu) in results.items():
        for clock, (largest, back, total, cycle_largest, cycles_back, against) in figures.items():
            print(f"{name} {clock}: largest step {largest * 1e12:.1f} ps, {back} steps backward, "
                  f"net {total * 1e12:.1f} ps; cycle to cycle largest {cycle_largest * 1e12:.1f} "
                  f"ps, {cycles_back} cycles against the code, by up to {against * 1e12:.1f} ps")
            step_max = max(step_max, largest)
            backward += back
            rebound = max(rebound, against)
        print(f"{name}: rx_pi {power * 1e3:.2f} mW, {cpu:.0f} CPU s")
    print(f"backward_steps = {backward}")
    print(f"cycle_rebound_ps = {rebound * 1e12:.2f}")
    print(f"step_max_ps = {step_max * 1e12:.2f}")
    print(f"power_mw = {np.mean([r[1] for r in results.values()]) * 1e3:.3f}")
    print(f"cpu_s = {sum(r[2] for r in results.values()):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
