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
# The settling sweep goes up, holding each code until it can be extrapolated, and is judged live
# as well; the sweep down steps every 1.2 periods.
SETTLE_DIRECTION = 1
LIVE_DIRECTION = -1
NAMES = {1: "up", -1: "down"}
# How each run's live figures join over the runs of one sweep: largest step, backward steps, net
# move, cycle-to-cycle largest, cycles against the code, largest move against the code
COMBINE = (max, sum, sum, max, sum, max)


def judge(env, name, table, found, codes, direction):
    """Live figures of one sweep for each clock."""
    vdd = float(env["SIGNOFF_VDD"])
    first = found[1][0] - deck.CLOCK_PERIOD
    reference = live.edges(table, "v(ck_i)", vdd)
    figures = {}
    for clock in live.CLOCKS:
        edges = live.edges(table, f"v({clock})", vdd)
        edges = edges[edges > first]
        moves = steps.edge_moves(edges, deck.CLOCK_PERIOD)
        total = float(np.sum(moves))
        # Sixty-four steps through the wrap move the edge by exactly one period.
        expected = deck.CLOCK_PERIOD * (len(codes) - 1) / 64
        if abs(abs(total) - expected) > 0.05 * deck.CLOCK_PERIOD:
            raise steps.StepError(f"{name} {clock}: the sweep moved the edge by "
                                  f"{total * 1e12:.1f} ps, not {expected * 1e12:.1f}")
        largest, backward, judged = steps.code_steps(edges, found, reference, deck.CLOCK_PERIOD,
                                                     live.EDGE_LAG, direction, TOLERANCE)
        if judged != len(codes) - 1:
            raise steps.StepError(f"{name} {clock}: {judged} code steps judged of "
                                  f"{len(codes) - 1} sent")
        cycle_largest, cycles_back = steps.step_figures(moves, direction, TOLERANCE)
        against = float(np.max(-moves * direction))
        figures[clock] = (largest, backward, total, cycle_largest, cycles_back, against)
    power = -float(np.mean(table["i(vdd_rx_pi)"][table["time"] > first])) * vdd
    return figures, power


def live_sweep(env, direction):
    name = NAMES[direction]
    codes = live.schedule(0, direction)
    table, found, result = live.run(env, codes, Path(env["SIGNOFF_DIR"]) / name)
    figures, power = judge(env, name, table, found, codes, direction)
    return figures, power, result.cpu_s, None


def settling_sweep(env, direction):
    """The settling sweep's runs judged live one by one, then taken together."""
    name = NAMES[direction]
    sweep = live.settle(env, Path(env["SIGNOFF_DIR"]) / name, direction)
    judged = [judge(env, f"{name} run {index}", piece.table, piece.found, piece.codes, direction)
              for index, piece in enumerate(sweep.pieces)]
    figures = {clock: tuple(combine(values) for combine, values in
                            zip(COMBINE, zip(*(part[clock] for part, _ in judged))))
               for clock in live.CLOCKS}
    power = float(np.mean([power for _, power in judged]))
    cpu = sum(piece.result.cpu_s for piece in sweep.pieces)
    return figures, power, cpu, sweep


def main():
    try:
        env = run.environment()
        # the settling sweep's runs side by side, then the live sweep, to keep memory beside the
        # lane benches' windows
        results = {SETTLE_DIRECTION: settling_sweep(env, SETTLE_DIRECTION),
                   LIVE_DIRECTION: live_sweep(env, LIVE_DIRECTION)}
        sweep = results[SETTLE_DIRECTION][3]
        settled = {clock: steps.settled_steps({code: fit[0] for code, fit in
                                               sweep.settled[clock].items()}, deck.CLOCK_PERIOD)
                   for clock in live.CLOCKS}
    except (run.SimError, steps.StepError, OSError) as error:
        print(f"pi bench failed: {error}", file=sys.stderr)
        return 1

    # LIVE SWEEPS
    live_max, backward, rebound = 0.0, 0, 0.0
    for direction, (figures, power, cpu, _) in results.items():
        name = NAMES[direction]
        for clock, (largest, back, total, cycle_largest, cycles_back, against) in figures.items():
            print(f"{name} {clock}: largest step {largest * 1e12:.1f} ps, {back} steps backward, "
                  f"net {total * 1e12:.1f} ps; cycle to cycle largest {cycle_largest * 1e12:.1f} "
                  f"ps, {cycles_back} cycles against the code, by up to {against * 1e12:.1f} ps")
            live_max = max(live_max, largest)
            backward += back
            rebound = max(rebound, against)
        print(f"{name}: rx_pi {power * 1e3:.2f} mW, {cpu:.0f} CPU s")

    # SETTLED EDGES
    print(f"settling: decay {sweep.decay * 1e9:.2f} ns")
    step_max, worst = 0.0, None
    for clock in live.CLOCKS:
        fitted = [count for _, count, _ in sweep.settled[clock].values()]
        misfit = max(error for _, _, error in sweep.settled[clock].values())
        print(f"{clock} settled steps (ps), codes 0 to 1 first, 63 to 0 last; each code fitted "
              f"on {min(fitted)} to {max(fitted)} edges, missed by up to {misfit * 1e12:.2f} ps:")
        values = [settled[clock][code, (code + 1) % 64] * 1e12 for code in range(64)]
        for row in range(0, 64, 16):
            print("  " + " ".join(f"{value:5.1f}" for value in values[row:row + 16]))
        largest, pair = steps.largest_step(settled[clock])
        print(f"{clock}: largest settled step {largest * 1e12:.2f} ps, codes {pair[0]} to "
              f"{pair[1]}")
        if largest > step_max:
            step_max, worst = largest, (clock, pair)
    print(f"largest settled step on {worst[0]}, codes {worst[1][0]} to {worst[1][1]}")

    print(f"backward_steps = {backward}")
    print(f"cycle_rebound_ps = {rebound * 1e12:.2f}")
    print(f"step_live_max_ps = {live_max * 1e12:.2f}")
    print(f"step_max_ps = {step_max * 1e12:.2f}")
    print(f"settle_decay_ns = {sweep.decay * 1e9:.3f}")
    print(f"power_mw = {np.mean([r[1] for r in results.values()]) * 1e3:.3f}")
    print(f"cpu_s = {sum(r[2] for r in results.values()):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
