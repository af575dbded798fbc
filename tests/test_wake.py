# ----------------------------------------------------------------------------
# test_wake.py   Comparator wake-up: schematic start-up and hand model
# ----------------------------------------------------------------------------

import math

import pytest

from daeslope import ngspice, spec as specs
from daeslope.fine import agreement, comparator

WAKE_RATIO = 1.6            # hand over bench, either way; a factor of 2 fails
CORNERS    = {"tt": ("tt", "typ", 1.8, 27.0), "ss_cold": ("ss", "high", 1.6, -40.0)}


def step(corner: str, folder) -> str:
    """The step bench on the comparator's schematic at one corner."""
    process, res, vdd, temp = CORNERS[corner]
    cmp = comparator.size(specs.load("specs/fine_11b.toml"))
    cell = agreement.netlist(cmp, folder)
    deck = (f"* step at {corner}\n" + ngspice.header(process, temp, vdd, res) + f".include {cell}\n"
            + ngspice.bench_body(agreement.ROOT / "benches" / "step.sp"))
    return ngspice.run(deck, folder / corner)


def decided(log: str) -> bool:
    """Both one-LSB steps crossed mid-supply; a measure that failed means no decision."""
    try:
        return all(math.isfinite(ngspice.value(log, name)) for name in ("fall_ns", "rise_ns"))
    except ngspice.SimulationError:
        return False


def agrees(hand: float, bench: float, ratio: float = WAKE_RATIO) -> bool:
    if not (hand > 0 and bench > 0):
        raise ValueError(f"wake-up of {hand} ns against {bench} ns")
    return 1.0 / ratio <= hand / bench <= ratio


# ---- Figures -----------------------------------------------------------------

def test_agreement_just_inside_and_past_the_ratio():
    assert agrees(1.59, 1.0) and agrees(1.0, 1.59)
    assert not agrees(1.61, 1.0) and not agrees(1.0, 1.61)
    assert not agrees(2.0, 1.0) and not agrees(1.0, 2.0)


def test_agreement_refuses_a_missing_figure():
    with pytest.raises(ValueError):
        agrees(0.0, 1.0)
    with pytest.raises(ValueError):
        agrees(1.0, float("nan"))


def test_a_failed_measure_is_no_decision():
    assert not decided("wake_ns = 1.2\nrise_ns = 2.0\n")
    assert not decided("fall_ns failed\nrise_ns = 2.0\n")
    assert not decided("wake_ns = 1.2\n")
    assert decided("fall_ns = 1.0\nrise_ns = 2.0\n")


def test_hand_wake_up_is_slower_at_ss_cold_than_at_ff_cold():
    cmp = comparator.size(specs.load("specs/fine_11b.toml"))
    assert comparator.wake_ns(cmp, "ss", -40.0, 1.6) > comparator.wake_ns(cmp, "ff", -40.0, 1.95)


# ---- Schematic runs ----------------------------------------------------------

def test_schematic_wakes_and_decides_at_ss_cold(tmp_path):
    """The start-up must not rest on layout parasitics: the schematic decides at ss_cold."""
    log = step("ss_cold", tmp_path)
    assert decided(log), "the schematic comparator does not decide at ss_cold"
    assert ngspice.value(log, "wake_ns") < 20.0


@pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending daeslope:case:hand_wake): the hand counts only "
                                       "the charging of the bias gates, while the bench's 5 % band waits for the "
                                       "bias to settle from the start-up's overshoot")
def test_hand_wake_up_agrees_with_the_step_bench_at_tt(tmp_path):
    log = step("tt", tmp_path)
    cmp = comparator.size(specs.load("specs/fine_11b.toml"))
    hand = comparator.wake_ns(cmp, "tt", 27.0, 1.8)
    bench = ngspice.value(log, "wake_ns")
    assert agrees(hand, bench), f"hand {hand:.2f} ns against the bench's {bench:.2f} ns"
