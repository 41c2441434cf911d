# ------------------------------------------------------------------------------
# test_study_crosscheck.py: bench figures against second simulations at tt
# ------------------------------------------------------------------------------

import pytest

from decks import NETLISTS, PLAIN, run_bench, run_case

# bounds
# The ramps of the benches lag the static solutions by under 1 mV at tt, so the margins
# must agree within 2 % and each threshold within 3 mV. A factor of 2, a lobe measured
# from the wrong side or a swapped sweep direction is far outside both.
MARGIN_AGREEMENT    = 0.02
THRESHOLD_AGREEMENT = 3.0
HYSTERESIS_SHARE    = 0.05

# inputs of the inverter that drives the other node, by cell: devices gated by Q that
# do not touch the Q-side stack nodes belong to the inverter that drives QB
STACK_NODES = {"rf_stcell": ({"vxq", "vyq"}, {"vxb", "vyb"}), "rf_6tcell": (set(), set())}
INPUT_GATES = {"rf_stcell": 4, "rf_6tcell": 2}


# ------------------------------------------------------------------------------
# netlists
# ------------------------------------------------------------------------------

def noisy_netlist(cell, path):
    """The extracted cell with the inverter inputs split from Q and QB onto two new ports."""
    q_stack, qb_stack = STACK_NODES[cell]
    lines, moved = [], {"qgate": 0, "qbgate": 0}
    for line in (NETLISTS / f"{cell}.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            line = line.replace(f".subckt {cell} ", f".subckt {cell}_noisy ") + " qgate qbgate"
        elif fields and fields[0].lower() == ".ends":
            line = f".ends {cell}_noisy"
        elif fields and fields[0][0] in "Xx" and len(fields) > 5:
            drain, gate, source = fields[1:4]
            if gate == "Q" and not {drain, source} & q_stack:
                fields[2] = "qgate"
            elif gate == "QB" and not {drain, source} & qb_stack:
                fields[2] = "qbgate"
            if fields[2] in moved:
                moved[fields[2]] += 1
            line = " ".join(fields)
        lines.append(line)
    assert moved == {"qgate": INPUT_GATES[cell], "qbgate": INPUT_GATES[cell]}, moved
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# butterfly against series noise sources
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def butterfly(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("butterfly"), "butterfly",
                     ("rf_stcell", "rf_6tcell", "rf_rport"))


@pytest.mark.parametrize("cell, suffix", [("rf_stcell", ""), ("rf_6tcell", "_6t")])
@pytest.mark.parametrize("state, sense, q_start", [("s0", "1", "0"), ("s1", "-1", "0.40")])
def test_hold_margin_matches_noise_sources(butterfly, tmp_path, cell, suffix, state, sense,
                                           q_start):
    netlist = noisy_netlist(cell, tmp_path / f"{cell}_noisy.spice")
    fields = {"NETLIST": str(netlist), "CELL": f"{cell}_noisy", "SENSE": sense,
              "Q_START": q_start, "QB_START": "0.40" if q_start == "0" else "0"}
    flip = run_case(tmp_path, "crosscheck_noise_source.sp", fields)
    bench = butterfly[f"hold_snm{suffix}_{state}_mv"]
    assert flip["flip_mv"] == pytest.approx(bench, rel=MARGIN_AGREEMENT), (flip, bench)


def test_read_margin_of_a_decoupled_port_equals_hold(butterfly):
    # the read port loads QB with gates only, so it cannot move the static margin
    for suffix in ("", "_6t"):
        assert butterfly[f"read_snm{suffix}_mv"] == pytest.approx(
            butterfly[f"hold_snm{suffix}_mv"], rel=0.01)


# ------------------------------------------------------------------------------
# hysteresis against DC sweeps
# ------------------------------------------------------------------------------

def test_hysteresis_matches_dc_sweeps(tmp_path):
    bench = run_bench(tmp_path, "hysteresis", ("rf_stcell",))
    sweep = run_case(tmp_path, "crosscheck_hysteresis_dc.sp",
                     {"NETLIST": str(NETLISTS / "rf_stcell.spice")}, init=PLAIN)
    assert bench["rising_mv"] == pytest.approx(sweep["rising_mv"], abs=THRESHOLD_AGREEMENT)
    assert bench["falling_mv"] == pytest.approx(sweep["falling_mv"], abs=THRESHOLD_AGREEMENT)
    dc_hysteresis = sweep["rising_mv"] - sweep["falling_mv"]
    assert bench["hysteresis_mv"] == pytest.approx(dc_hysteresis, rel=HYSTERESIS_SHARE)
    assert abs(bench["hysteresis_lag_mv"]) < THRESHOLD_AGREEMENT
