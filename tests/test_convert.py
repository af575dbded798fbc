# ----------------------------------------------------------------------------
# test_convert.py   Convert bench: timing, deck, runs, reading and figures
# ----------------------------------------------------------------------------

import dataclasses
import itertools
import math
import os
import re
import shutil
import sys
from pathlib import Path

import pytest

from daeslope.fine import convert, delay_line
from daeslope.fine.convert import Conversion, ConvertError, Result

TIMING = convert.Timing(7.1, 4.22)
CDAC   = convert.Cdac(1048, 1060, 2.0, 2.0)
LSB    = {0: 1.8e-3, 1: 1.8e-3}

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


# ---- Timing ----------------------------------------------------------------

def test_reset_and_sampling_end_before_shift_and_start_follows_shift():
    w = convert.windows(TIMING, 3)
    for k in range(3):
        shift = TIMING.shift(k)
        assert w["rst"][k][1] < shift and w["sample"][k][1] < shift
        assert w["start"][k][0] == pytest.approx(shift + 4.22)
        assert w["en"][k][0] == pytest.approx(shift - 7.1)
        assert w["clr"][k][1] - w["clr"][k][0] > convert.LATCH_NS


def test_a_wake_up_too_short_for_reset_and_sampling_is_refused():
    with pytest.raises(ConvertError, match="too short"):
        convert.windows(convert.Timing(1.0, 4.22), 1)


@pytest.mark.parametrize("name", ["clr", "rst", "en", "shift", "start", "sample"])
def test_every_window_source_has_rising_time_points(name):
    text = convert.pwl(convert.windows(TIMING, 4)[name])
    times = [float(t.rstrip("n")) for t in text[4:-1].split()[0::2]]
    assert all(b > a for a, b in zip(times, times[1:]))


def test_a_window_that_opens_at_zero_starts_high():
    assert convert.pwl([(0.0, 2.0)]).startswith("pwl(0 1 ")
    assert convert.pwl([(1.0, 2.0)]).startswith("pwl(0 0 ")


@pytest.mark.parametrize("last, bits", [(17, [0, 0, 0, 0, 0]), (28, [1, 1, 0, 1, 0]), (44, [1, 1, 0, 1, 1])])
def test_last_bits(last, bits):
    assert convert.last_bits(last) == bits


@pytest.mark.parametrize("last", [16, convert.MAX_LAST + 1])
def test_a_last_tap_outside_the_selectable_range_is_refused(last):
    with pytest.raises(ConvertError, match="outside"):
        convert.last_bits(last)


def test_the_sizing_gives_the_cdac_and_the_dut_follows_the_top_level_ports():
    _, cdac = convert.from_spec()
    assert (cdac.units, cdac.side, cdac.w_um, cdac.l_um) == (1048, 1060, 2.0, 2.0)
    words = convert.dut().split()
    ports = ["vdd", "vdda", "0", "vrefp", "vrefn", "vxp", "vxn", "rst", "en", "sign", "shift", "start",
             *[f"last{i}" for i in range(delay_line.last_bits())],
             *[f"t{k}" for k in range(1, delay_line.taps() + 1)], "done"]
    assert words == ["xq", *ports, "fine_quantizer"]


# ---- Deck ------------------------------------------------------------------

def test_the_deck_holds_the_cdac_and_samples_each_sign_on_its_own_side():
    text = convert.deck("* h", "* n", 1.8, TIMING, CDAC, [Conversion(0, 2.0), Conversion(1, 2.0)], 28, LSB)
    assert "sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1048" in text
    source = next(line for line in text.splitlines() if line.startswith("vrp"))
    values = re.findall(r"([-0-9.e]+e[-+]\d+)", source)
    assert float(values[0]) < 0 < float(values[-1])
    assert "vl0   last0 0 1.8" in text and "vl1   last1 0 1.8" in text and "vl2   last2 0 0" in text
    assert "vl4   last4 0 0" in text


def test_vdda_vdd_and_vrefp_have_a_source_each_and_only_their_currents_are_saved():
    text = convert.deck("* h", "* n", 1.8, TIMING, CDAC, [Conversion(0, convert.BEYOND_VDD)], 32, LSB)
    lines = text.splitlines()
    for source in ("vdda", "vdd", "vrefp"):
        assert [line.split() for line in lines if line.split()[:1] == [source]] == [[source, source, "0", "1.8"]]
    saved = next(line for line in lines if line.startswith("save ")).split()[1:]
    assert sorted(v for v in saved if v.startswith("i(")) == ["i(vdd)", "i(vdda)", "i(vrefn)", "i(vrefp)"]
    assert "v(vxp)" in saved and "v(vxn)" in saved and len(saved) == len(set(saved))
    assert "vdda  vdda  0 1.8" in convert.lsb_deck("* h", "* n", 1.8, CDAC)


def test_only_a_conversion_beyond_the_range_times_the_top_plates():
    text = convert.deck("* h", "* n", 1.8, TIMING, CDAC,
                        [Conversion(1, 0.5), Conversion(0, convert.BEYOND_VDD), Conversion(0, convert.TOP_RES)], 32, LSB)
    assert re.findall(r'^echo "SETTLE (\d+) ', text, re.M) == ["1"]
    assert len(re.findall(r'^echo "ENERGY \d+ ', text, re.M)) == 3
    settle = next(line for line in text.splitlines() if line.startswith("meas tran st_1 "))
    assert f"from={TIMING.shift(1):.4f}n to={TIMING.start(1):.4f}n" in settle and "cross=LAST" in settle
    assert re.findall(r'^echo "TAPS (\d+) ', text, re.M) == ["1"]
    assert re.search(r'^echo "TAPS 1 (.*)"$', text, re.M)[1].split() == [f"$&tt{j}_1" for j in range(1, 33)]
    rise = next(line for line in text.splitlines() if line.startswith("meas tran tt32_1 "))
    assert "v(xq.tap32)" in rise and f"from={TIMING.start(1):.4f}n" in rise


def test_a_deck_with_no_conversion_is_refused():
    with pytest.raises(ConvertError, match="no conversion"):
        convert.deck("* h", "* n", 1.8, TIMING, CDAC, [], 28, LSB)


def test_a_done_tap_for_each_conversion_steps_last_while_rst_holds_the_line():
    # L = 48 is LAST 31 (11111) and L = 30 is LAST 13 (10110 from LAST0), so LAST1 and LAST4 fall
    # 0.1 ns into the third period and the probe times its taps to 30 alone
    conversions = list(convert.forms()["calibrate"].conversions)
    text = convert.deck("* h", "* n", 1.8, TIMING, CDAC, conversions, [48, 48, 30], LSB)
    sources = {line.split()[0]: line.split(None, 3)[3] for line in text.splitlines() if line.startswith("vl")}
    held = "pwl(0 1.8 50.1000n 1.8 50.1200n 1.8 100.1000n 1.8 100.1200n 1.8)"
    falls = "pwl(0 1.8 50.1000n 1.8 50.1200n 1.8 100.1000n 1.8 100.1200n 0)"
    assert sources == {"vl0": held, "vl1": falls, "vl2": held, "vl3": held, "vl4": falls}
    assert TIMING.shift(2) - convert.RST_LEAD_NS > 100.12
    assert re.search(r'^echo "TAPS 2 (.*)"$', text, re.M)[1].split() == [f"$&tt{j}_2" for j in range(1, 31)]


def test_one_done_tap_in_a_list_gives_steady_last_sources():
    text = convert.deck("* h", "* n", 1.8, TIMING, CDAC, [Conversion(0, 2.0), Conversion(1, 2.0)], [28, 28], LSB)
    assert text == convert.deck("* h", "* n", 1.8, TIMING, CDAC, [Conversion(0, 2.0), Conversion(1, 2.0)], 28, LSB)


@pytest.mark.parametrize("selects", [[48, 30], [48, 48, 30, 30]])
def test_a_list_of_done_taps_of_the_wrong_length_is_refused(selects):
    conversions = list(convert.forms()["calibrate"].conversions)
    with pytest.raises(ConvertError, match=f"{len(selects)} DONE taps for 3 conversions"):
        convert.deck("* h", "* n", 1.8, TIMING, CDAC, conversions, selects, LSB)


def test_both_decks_run_klu_ahead_of_the_control_block():
    decks = [convert.deck("* h", "* n", 1.8, TIMING, CDAC, [Conversion(0, 2.0)], 28, LSB),
             convert.lsb_deck("* h", "* n", 1.8, CDAC)]
    for text in decks:
        lines = text.splitlines()
        assert convert.SOLVER in lines and lines.index(convert.SOLVER) < lines.index(".control")
    # the tt operating point takes 362 iterations, and ff_cold needs the raised pivot tolerance
    options = dict(word.split("=") for word in convert.SOLVER.split()[2:])
    assert convert.SOLVER.split()[:2] == [".option", "klu"]
    assert int(options["itl1"]) >= 400 and float(options["pivrel"]) >= 0.1


def test_the_controller_has_no_t_line_and_no_xspice_device():
    # XSPICE devices drop trtol to 1 for the whole deck, which moves DONE
    for line in convert.controller(1.8):
        assert line[0].lower() not in "ta", line


def controller_deck(done: str) -> str:
    lines = ["* convert: bench controller alone"]
    lines += [f"vw_{name} w_{name} 0 {convert.pwl(intervals)}"
              for name, intervals in convert.windows(TIMING, 2).items()]
    lines += [f"vdone done 0 {done}", *convert.controller(1.8)]
    for net in ("en", "rst", "shift", "start"):
        lines += [f"r{net} {net}x {net} 1k", f"c{net} {net} 0 10f"]
    lines += [convert.SOLVER, ".control", "tran 0.1n 100n",
              "meas tran t_done when v(done)=0.9 rise=1",
              "meas tran t_en when v(en)=0.9 fall=1",
              "meas tran t_rst when v(rst)=0.9 rise=1",
              "meas tran t_shift when v(shift)=0.9 fall=1",
              "meas tran t_again when v(en)=0.9 rise=2",
              'echo "CONTROLLER $&t_done $&t_en $&t_rst $&t_shift $&t_again"', ".endc", ".end", ""]
    return "\n".join(lines)


@needs_ngspice
def test_the_controller_drops_en_at_done_and_raises_rst_latch_ns_later(tmp_path):
    done = "pwl(0 0 18n 0 18.05n 1.8 21.5n 1.8 21.55n 0 68n 0 68.05n 1.8 71.5n 1.8 71.55n 0)"
    log = convert.simulate(tmp_path, "controller", controller_deck(done))
    t_done, t_en, t_rst, t_shift, t_again = (float(v) * 1e9 for v in
                                            re.search(r"^CONTROLLER (.*)$", log, re.M)[1].split())
    assert 0 < t_en - t_done < 0.05
    assert convert.LATCH_NS < t_rst - t_done < convert.LATCH_NS + convert.STEP_NS
    assert t_shift == pytest.approx(t_rst, abs=0.01)
    assert t_again == pytest.approx(TIMING.en(1), abs=0.05)


@needs_ngspice
def test_the_controller_without_done_fails_its_measures(tmp_path):
    with pytest.raises(ConvertError, match="Error"):
        convert.simulate(tmp_path, "controller", controller_deck("0"))


# ---- Reading ---------------------------------------------------------------

def energy_line(k, split=(8.1e-12, 9.2e-12, 2.4e-12), total=None):
    total = sum(split) if total is None else total
    return f"ENERGY {k} total {total:.6g} vdda {split[0]:.6g} vdd {split[1]:.6g} vrefp {split[2]:.6g}"


def rises(last, slope=0.2, capture=0.2, start=TIMING.start(0)):
    """Each tap's rise (ns) from START. Taps 1, 17 and L take odd times, which neither mean counts."""
    gaps = [slope] * 15 + [0.5] + [capture] * (last - 18) + [0.9]
    return tuple(itertools.accumulate(gaps, initial=start + 0.25))


RISES = rises(32)


def conv_line(k, done_ns, code, vpre=-0.0216, step=-0.0072, energy=19.7e-12, settle_ns=None, taps=None):
    """A conversion's lines as the deck prints them, the SETTLE and TAPS lines only if settle_ns and
    taps (ns) are given."""
    shift = TIMING.shift(k)
    lines = [f"CONVERSION {k} shift {shift:.4f} done {done_ns * 1e-9:.6e} code {code} vpre {vpre} "
             f"vpost {vpre + step} energy {energy:.6g} phases 2.3e-12 1.7e-12 6.4e-12 9.3e-12",
             energy_line(k, (0.4 * energy, 0.45 * energy, 0.15 * energy), energy)]
    if settle_ns is not None:
        lines.append(f"SETTLE {k} at {(shift + settle_ns) * 1e-9:.6e}")
    if taps is not None:
        lines.append(f"TAPS {k} " + " ".join(f"{t * 1e-9:.6g}" for t in taps))
    return "\n".join(lines)


def test_a_clean_log_reads_each_conversion():
    log = "\n".join([conv_line(0, 22.57, 28), conv_line(1, 70.0, 14, vpre=0.0009, step=0.0072),
                     "DECISION 1 cmp 6.5e-08 step 6.3e-08 tap1 6.1e-08 tap16 6.55e-08"])
    results = convert.read(log, [Conversion(0, convert.TOP_RES), Conversion(1, 0.5)])
    assert results[0].code == 28 and results[0].conversion_ns == pytest.approx(22.57 - 8.1)
    assert results[0].lsb_mv == pytest.approx(1.8)
    assert results[0].residue == pytest.approx(0.0216 / 1.8e-3)
    assert results[1].residue == pytest.approx(0.5)
    assert results[1].delay_tap == pytest.approx(2e-9 / (4.5e-9 / 15))
    assert results[0].energy_pj == pytest.approx(19.7)
    assert results[0].supplies_pj == pytest.approx((0.4 * 19.7, 0.45 * 19.7, 0.15 * 19.7))
    assert results[0].settle_ns is None and results[0].taps_ns == ()


def test_the_energy_of_each_supply_adds_up_to_the_total():
    log = conv_line(0, 22.57, 40, settle_ns=0.62, taps=RISES)
    result, = convert.read(log, [Conversion(0, convert.BEYOND_VDD)])
    assert sum(result.supplies_pj) == pytest.approx(result.energy_pj, rel=1e-5)
    assert result.settle_ns == pytest.approx(0.62, abs=1e-4)
    assert result.taps_ns == pytest.approx(RISES, abs=1e-4)
    figures = convert.summary([result], convert.forms()["energy"], convert.Part(32, 40))
    split = [float(figures[f"energy_{source}_pj"]) for source in ("vdda", "vdd", "vrefp")]
    assert sum(split) == pytest.approx(float(figures["energy_pj"]), abs=2e-4)
    assert list(figures).index("energy_vdda_pj") == list(figures).index("energy_pj") + 1


@pytest.mark.parametrize("line, words", [
    (energy_line(0, (8.1e-12, 9.2e-12, 2.4e-12), 19.7e-12 * 2), "not the total"),
    (energy_line(0, (8.1e-12, 9.2e-12, -2.4e-12), 19.7e-12), "not the total"),
    (energy_line(0).replace("vdda", "vddx"), "garbled energy"),
    (energy_line(0).replace(" vrefp 2.4e-12", ""), "garbled energy"),
    (energy_line(0).replace("vrefp 2.4e-12", "vrefp $&evrefp_0"), "garbled energy"),
    ("", "no energy of each supply"),
    (energy_line(1), "no energy of each supply"),
    (energy_line(0, (8.1e-12, 9.2e-12, 2.5e-12)), "not the conversion's"),
])
def test_a_split_that_does_not_add_up_or_a_garbled_or_missing_energy_line_fails(line, words):
    conversion = conv_line(0, 22.57, 28).splitlines()[0]
    with pytest.raises(ConvertError, match=words):
        convert.read(f"{conversion}\n{line}\n", [Conversion(0, convert.TOP_RES)])


@pytest.mark.parametrize("log, words", [
    (conv_line(0, 22.57, 32, taps=RISES), "no settling"),
    (conv_line(0, 22.57, 32, settle_ns=0.6, taps=RISES).replace("SETTLE 0 at", "SETTLE 0 at x"),
     "garbled settling"),
    (conv_line(0, 22.57, 32, settle_ns=0.6, taps=RISES).replace("SETTLE 0", "SETTLE 1"), "no settling"),
    (conv_line(0, 22.57, 32, settle_ns=-0.2, taps=RISES), "not between SHIFT and DONE"),
    (conv_line(0, 22.57, 32, settle_ns=0.0, taps=RISES), "not between SHIFT and DONE"),
    (conv_line(0, 22.57, 32, settle_ns=15.0, taps=RISES), "not between SHIFT and DONE"),
])
def test_a_missing_garbled_or_misplaced_plate_settling_fails(log, words):
    with pytest.raises(ConvertError, match=words):
        convert.read(log, [Conversion(0, convert.BEYOND_VDD)])


def test_a_summary_without_the_plate_settling_the_split_or_the_tap_times_fails():
    settled = result(0, convert.BEYOND_VDD, TIMING.shift(0), 23.0, PART.top, 18.0)
    settled.settle_ns = None
    with pytest.raises(ConvertError, match="no settling"):
        convert.summary([settled], convert.forms()["energy"], PART)
    settled.settle_ns, settled.supplies_pj = 0.6, ()
    with pytest.raises(ConvertError, match="no energy of each supply"):
        convert.summary([settled], convert.forms()["energy"], PART)
    settled.supplies_pj, settled.taps_ns = (7.2, 9.0, 1.8), ()
    with pytest.raises(ConvertError, match="no capture tap"):
        convert.summary([settled], convert.forms()["energy"], PART)


@pytest.mark.parametrize("log, words", [
    (conv_line(0, 22.57, 28).replace("code 28", "code x"), "garbled"),
    (conv_line(0, 22.57, 28, step=0.0072), "towards zero"),
    (conv_line(0, 22.57, 28) + "\n meas tran td_1 when v(done)=0.9 rise=1 failed!", "failed"),
    (conv_line(0, 22.57, 28) + "\nError: no such vector", "error"),
    (conv_line(0, 52.0, 28), "not inside its period"),
    (conv_line(0, 22.57, 27.5), "no count"),
    ("", "printed no result"),
])
def test_a_garbled_failed_or_missing_result_fails(log, words):
    with pytest.raises(ConvertError, match=words):
        convert.read(log, [Conversion(0, convert.TOP_RES)])


@pytest.mark.parametrize("log, words", [
    (conv_line(0, 22.57, 32, settle_ns=0.6), "printed no tap times"),
    (conv_line(0, 22.57, 32, settle_ns=0.6, taps=RISES).replace("TAPS 0", "TAPS 1"), "printed no tap times"),
    (conv_line(0, 22.57, 32, settle_ns=0.6, taps=RISES).replace("TAPS 0 ", "TAPS 0 $&tt1_0 "), "garbled taps"),
    (conv_line(0, 22.57, 32, settle_ns=0.6, taps=RISES).replace("TAPS 0", "TAPS x"), "garbled taps"),
    (conv_line(0, 22.57, 32, settle_ns=0.6, taps=RISES[:5] + RISES[6:4:-1] + RISES[7:]), "out of order"),
    (conv_line(0, 22.57, 32, settle_ns=0.6, taps=RISES[:6] + RISES[5:]), "out of order"),
])
def test_a_missing_garbled_or_disordered_tap_line_fails(log, words):
    with pytest.raises(ConvertError, match=words):
        convert.read(log, [Conversion(0, convert.BEYOND_VDD)])


def test_a_half_lsb_conversion_without_its_delay_fails():
    with pytest.raises(ConvertError, match="no comparator delay"):
        convert.read(conv_line(0, 20.0, 14, vpre=-0.0009), [Conversion(0, 0.5)])


def test_the_level_shift_gives_the_lsb_of_each_sign():
    log = "LEVEL_SHIFT 0 pre 0 post -0.0072\nLEVEL_SHIFT 1 pre 0 post 0.0076\n"
    assert convert.read_lsb(log) == {0: pytest.approx(1.8e-3), 1: pytest.approx(1.9e-3)}


@pytest.mark.parametrize("log, words", [
    ("LEVEL_SHIFT 0 pre 0 post 0.0072\nLEVEL_SHIFT 1 pre 0 post 0.0072\n", "towards zero"),
    ("LEVEL_SHIFT 0 pre 0 post -0.0072\nLEVEL_SHIFT 1 pre 0 post -0.0072\n", "towards zero"),
    ("LEVEL_SHIFT 0 pre 0 post -0.0072\n", "printed nothing"),
    ("LEVEL_SHIFT 0 pre 0 post x\n", "garbled"),
])
def test_a_level_shift_the_wrong_way_or_missing_fails(log, words):
    with pytest.raises(ConvertError, match=words):
        convert.read_lsb(log)


# ---- Figures ---------------------------------------------------------------

# a part whose TL path adds 8 taps to DONE from tap 30
PART = convert.Part(30, 38)


def result(sign, residue, shift, done, code, energy, delay=None, settle=None, taps=None):
    settle = settle if settle is not None else 0.6 if residue > 12 else None
    taps = taps if taps is not None else rises(PART.last, start=shift + TIMING.lead_ns) if residue > 12 else ()
    return Result(Conversion(sign, residue), shift, done, code, 1.8, residue, energy,
                  (1.0, 1.0, 1.0, energy - 3), delay, (0.5 * energy, 0.4 * energy, 0.1 * energy), settle, taps)


FULL = convert.forms()["full"]


def full(energies=(5.0, 5.0, 18.0, 17.0, 6.0, 17.5, 16.0, 6.0), codes=(14, 15, 15, 14),
         dones=(20.0, 70.0, 122.0, 171.0, 220.0, 272.0, 321.0, 370.0)):
    shifts = [TIMING.shift(k) for k in range(8)]
    delays = {0: 2.5, 1: 2.7, 4: 2.7, 7: 2.5}
    code = {0: codes[0], 1: codes[1], 4: codes[2], 7: codes[3]}
    return [result(c.sign, c.residue, shifts[k], dones[k], code.get(k, PART.top), energies[k], delays.get(k))
            for k, c in enumerate(FULL.conversions)]


@pytest.mark.parametrize("energies", [(5.0, 5.0, 18.0, 17.0, 6.0, 17.5, 16.0, 6.0),
                                      (5.0, 5.0, 17.0, 18.0, 6.0, 17.5, 16.0, 6.0)])
def test_the_worst_energy_is_taken_in_either_order(energies):
    assert convert.summary(full(energies), FULL, PART)["energy_pj"] == "18.0000"


@pytest.mark.parametrize("dones, worst", [
    ((20.0, 70.0, 122.0, 171.0, 220.0, 272.5, 321.0, 370.0), 272.5 - TIMING.shift(5)),
    ((20.0, 70.0, 122.0, 171.0, 220.0, 271.0, 322.5, 370.0), 322.5 - TIMING.shift(6)),
])
def test_the_longest_top_or_beyond_conversion_is_taken_in_either_order(dones, worst):
    figures = convert.summary(full(dones=dones), FULL, PART)
    assert float(figures["conversion_ns"]) == pytest.approx(worst, abs=1e-4)


@pytest.mark.parametrize("first, second", [(0.55, 0.62), (0.62, 0.55)])
def test_the_slowest_plate_settling_beyond_the_range_is_taken_in_either_order(first, second):
    results = full()
    results[2].settle_ns, results[5].settle_ns = first, second
    assert convert.summary(results, FULL, PART)["plate_settle_ns"] == "0.6200"


def test_the_split_is_that_of_the_worst_conversion():
    figures = convert.summary(full(), FULL, PART)
    assert (figures["energy_vdda_pj"], figures["energy_vdd_pj"], figures["energy_vrefp_pj"]) == \
        ("9.0000", "7.2000", "1.8000")


def test_plates_that_settle_past_the_limit_fail():
    lead = convert.Timing(7.1, 1.0)
    results = full()
    assert convert.unsettled(results, lead) == []
    results[5].settle_ns = lead.settle_limit_ns + 0.01
    late = convert.unsettled(results, lead)
    assert len(late) == 1 and re.search(r"conversion 5 \(sign 1, 13 LSB\).*0\.910 ns.*limit of 0\.900 ns", late[0])
    assert convert.summary(results, FULL, PART)["plate_settle_ns"] == "0.9100"


def test_the_tap_agreement_by_hand():
    # 0.31 / 0.30 - 1, with taps 1, 17 and L at other times
    assert convert.tap_agreement(rises(30, 0.30, 0.31), 30) == (pytest.approx(0.30), pytest.approx(0.31),
                                                                pytest.approx(1 / 30))


@pytest.mark.parametrize("slope, capture, agree", [(0.30, 0.33, 0.1), (0.33, 0.30, 1 / 11)])
def test_a_capture_tap_slower_or_faster_than_the_slope_departs_by_its_magnitude(slope, capture, agree):
    assert convert.tap_agreement(rises(30, slope, capture), 30)[2] == pytest.approx(agree)


@pytest.mark.parametrize("taps, last", [(29, 30), (18, 18), (convert.MAX_LAST - 1, convert.MAX_LAST)])
def test_too_few_taps_for_l_are_refused(taps, last):
    with pytest.raises(ConvertError, match="no capture tap"):
        convert.tap_agreement(rises(last)[:taps], last)


@pytest.mark.parametrize("first, second", [(0.31, 0.33), (0.33, 0.31)])
def test_the_worst_tap_agreement_beyond_the_range_is_taken_in_either_order(first, second):
    results = full()
    results[2].taps_ns = rises(30, 0.30, first, start=TIMING.start(2))
    results[5].taps_ns = rises(30, 0.30, second, start=TIMING.start(5))
    figures = convert.summary(results, FULL, PART)
    assert (figures["slope_tap_ns"], figures["capture_tap_ns"], figures["tap_agree"]) == \
        ("0.30000", "0.33000", "0.10000")


def test_each_sign_reports_the_delay_of_its_first_half_lsb_conversion():
    figures = convert.summary(full(), FULL, PART)
    assert figures["delay_tap_0"] == "2.5000" and figures["delay_tap_1"] == "2.7000"


def test_the_figures_name_the_done_tap_and_the_top_code_and_compare_taps_up_to_the_done_tap():
    figures = convert.summary(full(), FULL, PART)
    assert (figures["last_tap"], figures["top_code"]) == ("30", "38")
    # the deck times the taps up to DONE, 30 here; L = 31 asks for one more
    with pytest.raises(ConvertError, match="30 tap times for L = 31"):
        convert.summary(full(), FULL, convert.Part(31, 38))


def short(codes=(14, 14)):
    shifts = [TIMING.shift(k) for k in range(3)]
    return [result(1, 0.5, shifts[0], 20.0, codes[0], 5.0, 2.5),
            result(0, convert.BEYOND_RES, shifts[1], 78.0, PART.top, 18.0),
            result(1, 0.5, shifts[2], 120.0, codes[1], 6.0, 2.6)]


def test_a_second_conversion_with_another_code_fails_its_row():
    assert convert.summary(short(codes=(14, 14)), convert.forms()["short"], PART)["second_ok"] == "1"
    assert convert.summary(short(codes=(14, 15)), convert.forms()["short"], PART)["second_ok"] == "0"
    assert convert.summary(short(codes=(15, 14)), convert.forms()["short"], PART)["second_ok"] == "0"
    assert convert.summary(full(codes=(14, 15, 15, 15)), FULL, PART)["second_ok"] == "0"
    assert convert.summary(full(codes=(14, 15, 16, 14)), FULL, PART)["second_ok"] == "0"
    assert convert.summary(full(), FULL, PART)["second_ok"] == "1"


def test_a_short_or_truncated_run_is_refused():
    with pytest.raises(ConvertError, match="results for"):
        convert.summary(short()[:2], convert.forms()["short"], PART)
    halves = [r for r in short() if r.conversion.residue < 1]
    with pytest.raises(ConvertError, match="top bin"):
        convert.summary(halves, convert.Form(tuple(r.conversion for r in halves), (), False, False), PART)


def test_each_form_pairs_a_second_conversion_after_a_top_code_with_a_reference_of_its_residue_and_sign():
    for name, form in convert.forms().items():
        for second, reference in form.pairs:
            assert form.conversions[second] == form.conversions[reference], name
            assert form.conversions[second - 1].residue > 11.9, name      # a top code
            assert form.conversions[second - 1].sign != form.conversions[second].sign, name
            assert reference < second - 1


def test_the_supply_of_a_corner_is_read_from_the_specification():
    assert convert.own_vdd("ss_cold") == 1.6
    assert convert.own_vdd("nokit_corner") is None


def test_a_missing_specification_fails(tmp_path):
    with pytest.raises(ConvertError, match="cannot read"):
        convert.own_vdd("tt", tmp_path / "none.toml")


def test_the_bench_without_its_environment_fails(monkeypatch):
    for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    assert convert.main([]) == 2


def test_the_bench_fails_on_plates_that_settle_past_the_limit(monkeypatch, tmp_path, capsys):
    # away from its own supply the corner runs the energy form at its own point of the table
    timing = convert.Timing(7.1, 1.0)
    results = [result(0, convert.BEYOND_VDD, timing.shift(0), 23.0, PART.top, 18.0, settle=0.5)]
    monkeypatch.setattr(convert, "from_spec", lambda: (timing, CDAC))
    monkeypatch.setattr(convert, "own_vdd", lambda corner: 1.6)
    monkeypatch.setattr(convert, "corner_last", lambda point: {"tt_vdd_1.8": PART}[point])
    monkeypatch.setattr(convert, "run", lambda *args, **kwargs: (results, args[5], LSB))
    for key, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_HEADER", "h.spice"),
                       ("SIGNOFF_NETLIST", "n.spice"), ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(key, value)
    assert convert.main([]) == 0
    printed = capsys.readouterr().out
    assert "plate_settle_ns = 0.5000" in printed and "energy_vrefp_pj = 1.8000" in printed
    assert "last_tap = 30" in printed and "top_code = 38" in printed and "tap_agree = 0.00000" in printed
    assert "code 38 (expected 37 to 39, DONE tap 30)" in printed
    results[0].settle_ns = 0.95
    assert convert.main([]) == 1
    assert "past the limit of 0.900 ns" in capsys.readouterr().err


# ---- L of each corner --------------------------------------------------------

CALIBRATE = convert.forms()["calibrate"]


def calibration(codes):
    """Both calibration conversions and the probe, with the codes they gave."""
    return [result(c.sign, c.residue, TIMING.shift(k), TIMING.shift(k) + 12.0, code, 17.0)
            for k, (c, code) in enumerate(zip(CALIBRATE.conversions, codes))]


def test_the_calibrate_form_runs_both_residues_to_the_end_and_a_probe_from_tap_30():
    assert [(c.sign, c.residue) for c in CALIBRATE.conversions] == [(0, 11.125), (1, 11.125),
                                                                    (0, convert.BEYOND_RES)]
    assert CALIBRATE.pairs == () and not CALIBRATE.calibrate
    assert convert.calibration_selects() == [48, 48, 30]


@pytest.mark.parametrize("codes, latency, last, top", [
    ((26, 28, 38), 8, 22, 30),
    ((28, 26, 38), 8, 22, 30),
    ((26, 28, 30), 0, 30, 30),
    ((20, 18, 38), 8, 17, 25),
    ((47, 20, 30), 0, 48, 48),
    ((20, 47, 38), 8, 41, 48),
])
def test_the_calibration_puts_the_top_code_two_above_the_later_code(codes, latency, last, top):
    # L = later code + 2 - latency within 17 to 48, top code L + latency up to 48
    results = calibration(codes)
    assert convert.calibrated(results) == convert.Part(last, top)
    figures = convert.summary(results, CALIBRATE, convert.calibrated(results))
    assert figures == {"last_tap": str(last), "top_code": str(top), "capture_latency_taps": str(latency),
                       "calibration_code_0": str(codes[0]), "calibration_code_1": str(codes[1])}


def test_the_latest_probe_that_the_line_still_shows_is_read():
    # latency 17: 28 + 2 - 17 = 13 is clipped at 17, and the top code 34 stays on the line
    assert convert.calibrated(calibration((26, 28, 47))) == convert.Part(17, 34)


@pytest.mark.parametrize("probe", [convert.PROBE_LAST - 1, convert.MAX_LAST])
def test_a_probe_before_its_done_tap_or_at_the_end_of_the_line_is_refused(probe):
    with pytest.raises(ConvertError, match=f"probe gave code {probe} with DONE from tap 30"):
        convert.calibrated(calibration((26, 28, probe)))


def test_a_calibration_without_its_probe_beyond_the_range_is_refused():
    results = calibration((26, 28, 38))
    with pytest.raises(ConvertError, match="the probe beyond the range"):
        convert.calibrated(results[:2])
    results[2] = dataclasses.replace(results[2], conversion=Conversion(0, convert.TOP_RES))
    with pytest.raises(ConvertError, match="the probe beyond the range"):
        convert.calibrated(results)


@pytest.mark.parametrize("codes", [(20, convert.MAX_LAST - 1, 38), (convert.MAX_LAST, 20, 38)])
def test_a_calibration_code_at_the_end_of_the_line_clips_the_top_code_and_fails_the_bench(codes):
    results = calibration(codes)
    assert convert.calibrated(results).top == convert.MAX_LAST
    assert [w for w in convert.reached_end(results) if "ends before" in w]


def test_a_calibration_code_two_taps_short_of_the_end_passes():
    # the probe's code 47 is no calibration code, and the top code 46 + 2 just fits the line
    results = calibration((20, convert.MAX_LAST - 2, 47))
    assert convert.reached_end(results) == []
    assert convert.calibrated(results) == convert.Part(31, 48)


def test_the_calibrate_bench_prints_what_the_table_merges(monkeypatch, tmp_path, capsys):
    results = calibration((26, 28, 38))
    monkeypatch.setattr(convert, "from_spec", lambda: (TIMING, CDAC))
    monkeypatch.setattr(convert, "own_vdd", lambda corner: 1.8)
    monkeypatch.setattr(convert, "run", lambda *args, **kwargs: (results, args[5], LSB))
    for key, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_HEADER", "h.spice"),
                       ("SIGNOFF_NETLIST", "n.spice"), ("SIGNOFF_DIR", str(tmp_path / "runs" / "tt"))):
        monkeypatch.setenv(key, value)
    assert convert.main(["--form", "calibrate"]) == 0
    printed = capsys.readouterr().out
    assert re.findall(r"DONE tap (\d+)\)", printed) == ["48", "48", "30"]
    assert "capture_latency_taps = 8" in printed
    run_log(tmp_path / "runs", "tt", printed)
    assert convert.write_last_table(tmp_path / "runs", tmp_path / "last.toml") == {"tt": convert.Part(22, 30)}


NO_TABLES = "no \\[last\\] and \\[top\\] tables"


@pytest.mark.parametrize("corner, vdd, own, point", [
    ("tt",           1.8,  1.8,  "tt"),
    ("ss_cold",      1.6,  1.6,  "ss_cold"),
    ("ss_cold",      1.8,  1.6,  "ss_cold_vdd_1.8"),
    ("ff_hot",       1.8,  1.95, "ff_hot_vdd_1.8"),
    ("nokit_corner", 1.8,  None, "nokit_corner_vdd_1.8"),
])
def test_a_point_is_the_corner_at_its_own_supply_and_else_names_the_supply(corner, vdd, own, point):
    assert convert.point_name(corner, vdd, own) == point


def test_a_table_of_l_and_top_code_by_point_reads(tmp_path):
    path = tmp_path / "last.toml"
    path.write_text('[last]\ntt = 30\nss_cold = 48\n"ss_cold_vdd_1.8" = 41\n\n'
                    '[top]\ntt = 38\nss_cold = 48\n"ss_cold_vdd_1.8" = 48\n')
    assert convert.read_last_table(path) == {"tt": convert.Part(30, 38), "ss_cold": convert.Part(48, 48),
                                             "ss_cold_vdd_1.8": convert.Part(41, 48)}
    assert convert.corner_last(convert.point_name("ss_cold", 1.6, 1.6), path) == convert.Part(48, 48)
    assert convert.corner_last(convert.point_name("ss_cold", 1.8, 1.6), path) == convert.Part(41, 48)


@pytest.mark.parametrize("text, words", [
    (None,                                                "cannot read"),
    ("[last\ntt = 30\n",                                  "cannot read"),
    ("[first]\ntt = 30\n",                                NO_TABLES),
    ("[last]\n[top]\n",                                   NO_TABLES),
    ("last = 30\ntop = 38\n",                             NO_TABLES),
    ("[last]\ntt = 30\n",                                 NO_TABLES),
    ("[top]\ntt = 38\n",                                  NO_TABLES),
    ("[last]\ntt = 30\n[top]\nss_cold = 38\n",            "name other points"),
    ("[last]\ntt = 30\n[top]\ntt = 38\nss_cold = 38\n",   "name other points"),
    ("[last]\ntt = 16\n[top]\ntt = 24\n",                 "L = 16 at tt is outside 17 to 48"),
    ("[last]\ntt = 49\n[top]\ntt = 49\n",                 "L = 49 at tt is outside 17 to 48"),
    ("[last]\ntt = 30.0\n[top]\ntt = 38\n",               "L = 30.0 at tt is outside 17 to 48"),
    ("[last]\ntt = 30\n[top]\ntt = 29\n",                 "top code 29 at tt is outside 30 to 48"),
    ("[last]\ntt = 30\n[top]\ntt = 49\n",                 "top code 49 at tt is outside 30 to 48"),
    ("[last]\ntt = 30\n[top]\ntt = 38.0\n",               "top code 38.0 at tt is outside 30 to 48"),
    ("[last]\nss_cold = 30\n[top]\nss_cold = 38\n",       "holds no L for tt"),
])
def test_a_missing_garbled_mismatched_or_out_of_range_table_fails(tmp_path, text, words):
    path = tmp_path / "last.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ConvertError, match=words):
        convert.corner_last("tt", path)


def test_the_committed_table_holds_every_point_that_the_convert_bench_runs():
    import tomllib

    limits = tomllib.loads(Path("signoff/fine.limits.toml").read_text())
    energy_vdd = next(row["at"]["vdd"] for row in limits["spec"] if row["name"] == "energy_pj")
    points = set()
    for corner in limits["corner"]:
        points |= {corner["name"], convert.point_name(corner["name"], energy_vdd, corner["vdd"])}
    assert points <= set(convert.read_last_table())


def run_log(runs, point, text):
    (runs / point).mkdir(parents=True, exist_ok=True)
    (runs / point / "command.log").write_text(text)


CALIBRATED = "# form calibrate; residues set in LSB of 1.6981 mV (sign 0) and 1.6981 mV (sign 1)\n"
SHORT_LOG  = "# form short; residues set in LSB of 1.6981 mV (sign 0) and 1.6981 mV (sign 1)\n"


def test_the_calibrate_runs_merge_into_the_table(tmp_path):
    path = tmp_path / "last.toml"
    path.write_text("[last]\nff_hot = 27\ntt = 25\n\n[top]\nff_hot = 35\ntt = 33\n")
    run_log(tmp_path / "runs", "tt", CALIBRATED + "lsb_mv = 1.69810\nlast_tap = 22\ntop_code = 30\n"
                                                  "capture_latency_taps = 8\ncalibration_code_0 = 28\n")
    run_log(tmp_path / "runs", "ss_cold", CALIBRATED + "last_tap = 41\ntop_code = 48\n")
    merged = {"ff_hot": convert.Part(27, 35), "tt": convert.Part(22, 30), "ss_cold": convert.Part(41, 48)}
    assert convert.write_last_table(tmp_path / "runs", path) == merged
    assert convert.read_last_table(path) == merged
    head = path.read_text().split("[last]")[0]
    assert "--write-last" in head and "clipped at the line's last tap: ss_cold." in head


def test_a_run_away_from_the_own_supply_merges_under_its_point(tmp_path):
    path = tmp_path / "last.toml"
    run_log(tmp_path / "runs", "ss_cold_vdd_1.8", CALIBRATED + "last_tap = 41\ntop_code = 48\n")
    assert convert.write_last_table(tmp_path / "runs", path) == {"ss_cold_vdd_1.8": convert.Part(41, 48)}
    assert convert.read_last_table(path) == {"ss_cold_vdd_1.8": convert.Part(41, 48)}
    assert not path.with_suffix(".new").exists()


@pytest.mark.parametrize("text", [
    CALIBRATED + "top_code = 30\ncalibration_code_0 = 28\n",
    CALIBRATED + "last_tap = 22\ncalibration_code_0 = 28\n",
    CALIBRATED + "last_tap = 22\nlast_tap = 23\ntop_code = 30\n",
    CALIBRATED + "last_tap = 22\ntop_code = 30\ntop_code = 31\n",
    SHORT_LOG + "last_tap = 22\ntop_code = 30\n",
])
def test_a_run_log_with_no_or_two_l_or_top_code_lines_or_of_another_form_is_refused(tmp_path, text):
    path = tmp_path / "last.toml"
    run_log(tmp_path / "runs", "tt", text)
    with pytest.raises(ConvertError, match="no calibrate run"):
        convert.write_last_table(tmp_path / "runs", path)
    assert not path.exists()


@pytest.mark.parametrize("last, top", [(16, 24), (30, 29), (30, 49), (49, 49)])
def test_an_l_or_top_code_out_of_order_or_off_the_line_is_refused(tmp_path, last, top):
    path = tmp_path / "last.toml"
    run_log(tmp_path / "runs", "tt", CALIBRATED + f"last_tap = {last}\ntop_code = {top}\n")
    with pytest.raises(ConvertError, match=f"L = {last} and top code {top} do not lie in order within 17 to 48"):
        convert.write_last_table(tmp_path / "runs", path)
    assert not path.exists()


def test_a_table_without_top_codes_is_not_merged_into(tmp_path):
    path = tmp_path / "last.toml"
    path.write_text("[last]\ntt = 25\n")
    run_log(tmp_path / "runs", "ss_cold", CALIBRATED + "last_tap = 41\ntop_code = 48\n")
    with pytest.raises(ConvertError, match=NO_TABLES):
        convert.write_last_table(tmp_path / "runs", path)
    assert path.read_text() == "[last]\ntt = 25\n"


def test_a_folder_without_a_run_log_is_refused(tmp_path):
    (tmp_path / "runs" / "tt").mkdir(parents=True)
    with pytest.raises(ConvertError, match="holds no"):
        convert.write_last_table(tmp_path / "runs", tmp_path / "last.toml")


# ---- Runner ----------------------------------------------------------------

ECHO = """* runner: echo and print from a control block
v1 in 0 pwl(0 0 1n 0 1.02n 1)
r1 in out 1k
c1 out 0 1p
.control
tran 10p 4n
meas tran t_half when v(out)=0.5 rise=1
let half_ns = t_half * 1e9
print half_ns
echo "CONVERSION 0 half $&t_half"
.endc
.end
"""

DOT = """* runner: dot analysis and measure
v1 in 0 pwl(0 0 1n 0 1.02n 1)
r1 in out 1k
c1 out 0 1p
.tran 10p 4n
.meas tran half_ns when v(out)=0.5 rise=1
.end
"""


@needs_ngspice
def test_the_runner_returns_the_echo_and_print_lines_of_a_control_block(tmp_path):
    from daeslope import ngspice

    log = convert.simulate(tmp_path, "echo", ECHO)
    assert ngspice.value(log, "half_ns") == pytest.approx(1.0 + 0.693, abs=0.02)
    assert re.search(r"^CONVERSION 0 half [0-9.]+E-09\s*$", log, re.M)
    assert (tmp_path / "echo.log").exists() and (tmp_path / "echo.exe.log").exists()
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()


@needs_ngspice
def test_a_deck_of_dot_measures_runs_without_a_raw_file(tmp_path):
    from daeslope import ngspice

    log = convert.simulate(tmp_path, "dot", DOT)
    assert ngspice.value(log, "half_ns") == pytest.approx(1.693e-9, rel=0.02)
    assert not (tmp_path / "dot.raw").exists()


@needs_ngspice
@pytest.mark.parametrize("line, words", [
    ("meas tran t_late when v(out)=2 rise=1", "Error"),
    ("plotnothing v(out)", "no such command"),
])
def test_a_failed_measure_or_an_unknown_command_fails_the_run(tmp_path, line, words):
    deck = ECHO.replace(".endc", f"{line}\n.endc")
    with pytest.raises(ConvertError, match=words):
        convert.simulate(tmp_path, "bad", deck)


FAKE = """#!/bin/sh
while [ $# -gt 1 ]; do
  if [ "$1" = -o ]; then log=$2; fi
  shift
done
case "$FAKE_NGSPICE" in
  exit)  echo "half_ns = 1.0" > "$log"; exit 3 ;;
  nolog) exit 0 ;;
  hang)  exec sleep 30 ;;
esac
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text(FAKE)
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    return monkeypatch


@pytest.mark.parametrize("deck", [ECHO, DOT])
@pytest.mark.parametrize("mode, words", [("exit", "exit code 3"), ("nolog", "no log"), ("hang", "timed out")])
def test_an_exit_code_a_missing_log_or_a_time_out_fails_the_run(tmp_path, fake_ngspice, deck, mode, words):
    fake_ngspice.setenv("FAKE_NGSPICE", mode)
    fake_ngspice.setattr(convert, "SIM_TIMEOUT", 1)
    with pytest.raises(ConvertError, match=words):
        convert.simulate(tmp_path / "run", "fake", deck)


def test_a_run_without_spicelib_fails(tmp_path, fake_ngspice):
    fake_ngspice.setitem(sys.modules, "spicelib.simulators.ngspice_simulator", None)
    with pytest.raises(ConvertError, match="spicelib is not installed"):
        convert.simulate(tmp_path / "run", "echo", ECHO)


def test_a_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ConvertError, match="not on PATH"):
        convert.simulate(tmp_path / "run", "echo", ECHO)


# ---- Expected codes --------------------------------------------------------

SHORT = convert.forms()["short"]


def short_results(codes):
    shifts = [TIMING.shift(k) for k in range(len(codes))]
    return [result(c.sign, c.residue, shifts[k], shifts[k] + 15.0, code, 18.0)
            for k, (c, code) in enumerate(zip(SHORT.conversions, codes))]


def test_the_short_form_runs_an_anchor_the_top_code_and_a_second_conversion():
    assert [(c.sign, c.residue) for c in SHORT.conversions] == [(1, 0.5), (0, convert.BEYOND_VDD), (1, 0.5)]
    assert SHORT.pairs == ((2, 0),)


@pytest.mark.parametrize("residue, top, span", [
    (convert.BEYOND_VDD, 32, (31, 33)),
    (convert.BEYOND_RES, 32, (31, 33)),
    (convert.TOP_RES,    32, (1, 33)),
    (11.0,               32, (1, 33)),
    (11.0 - 1e-6,        32, (1, 31)),
    (0.5,                32, (1, 31)),
    (convert.BEYOND_VDD, 48, (47, 48)),
    (convert.TOP_RES,    48, (1, 48)),
    (0.5,                48, (1, 47)),
])
def test_each_residue_knows_its_codes(residue, top, span):
    assert convert.expected(Conversion(0, residue), top) == span


def test_conversions_that_gave_their_codes_pass():
    assert convert.wrong_codes(short_results((5, 32, 5)), SHORT, 32) == []


@pytest.mark.parametrize("top, code, words", [
    (39, 37, "gave code 37, expected 38 to 40 \\(decided early\\)"),
    (39, 38, None),
    (39, 39, None),
    (39, 40, None),
    (39, 41, "gave code 41, expected 38 to 40 \\(never decided\\)"),
    (48, 46, "gave code 46, expected 47 to 48 \\(decided early\\)"),
    (48, 47, None),
    (48, 48, None),
])
def test_beyond_the_range_the_top_code_may_land_one_tap_either_side(top, code, words):
    wrong = convert.wrong_codes(short_results((5, code, 5)), SHORT, top)
    if words is None:
        assert wrong == []
    else:
        assert len(wrong) == 1 and re.search(f"conversion 1 \\(sign 0, 14 LSB\\) {words}", wrong[0]), wrong


@pytest.mark.parametrize("codes, words", [
    ((5, 1, 5), "conversion 1 .* gave code 1, expected 31 to 33 \\(decided early\\)"),
    ((0, 32, 0), "conversion 0 .* gave code 0, expected 1 to 31 \\(decided at START\\)"),
    ((32, 32, 32), "conversion 0 .* gave code 32, expected 1 to 31 \\(never decided\\)"),
    ((5, 32, 6), "conversion 2 \\(second, sign 1\\) gave code 6, expected 5"),
    ((6, 32, 5), "conversion 2 \\(second, sign 1\\) gave code 5, expected 6"),
])
def test_a_conversion_with_another_code_is_named(codes, words):
    wrong = convert.wrong_codes(short_results(codes), SHORT, 32)
    assert any(re.search(words, line) for line in wrong), wrong


# ---- Hand checks -------------------------------------------------------------
# Small decks through the bench's own supply, energy and settling lines. They
# need ngspice and fail without it.

STANDIN = Path(__file__).parent / "cases" / "benches" / "standin_fine_quantizer.spice"

ENERGY_DECK = """* convert: energy of each supply, by hand
{supplies}
vw    w 0 pwl(0 0 1n 0 1.02n 1)
sa    vdda  na w 0 swm
sd    vdd   nd w 0 swm
sp    vrefp np w 0 swm
{switch}
ra    na ca 100
rd    nd cd 100
rp    np cp 100
ca    ca 0 1p
cd    cd 0 2p
cp    cp 0 4p
rla   ca 0 1g
rld   cd 0 1g
rlp   cp 0 1g
.control
tran 2p 20n
{power}
{energy}
.endc
.end
"""


def test_the_energy_of_each_supply_by_hand(tmp_path):
    # each source charges its own capacitor from 0 V through a resistor and gives C V^2
    text = ENERGY_DECK.format(supplies="\n".join(convert.supplies(1.8)), switch=convert.SWITCH,
                              power="\n".join(convert.power_lines()),
                              energy="\n".join(convert.energy_lines(0, 0.5, 20.0)))
    total, vdda, vdd, vrefp = convert.read_energy(convert.simulate(tmp_path, "energy", text))[0]
    assert (vdda, vdd, vrefp) == (pytest.approx(1e-12 * 1.8 ** 2, rel=0.01), pytest.approx(2e-12 * 1.8 ** 2, rel=0.01),
                                  pytest.approx(4e-12 * 1.8 ** 2, rel=0.01))
    assert total == pytest.approx(7e-12 * 1.8 ** 2, rel=0.01)


SETTLE_DECK = """* convert: settling of the top plates, by hand
vs    sp 0 pwl(0 0 {rise}n 0 {edge}n {step})
rs    sp vxp {ohms}
cs    vxp 0 1p
vn    vxn 0 0
.control
tran 1p {end}n
let vd = v(vxp) - v(vxn)
meas tran vpre_0 find vd at={pre}n
meas tran vpost_0 find vd at={post}n
{settle}
.endc
.end
"""


def settle_deck(step, ohms=200.0, shift=2.0, start=3.0, early=0.0):
    return SETTLE_DECK.format(rise=shift - early, edge=shift - early + convert.EDGE_NS, step=step, ohms=ohms,
                              end=start + 0.5,
                              pre=shift - 0.05, post=start - 0.05,
                              settle="\n".join(convert.settle_lines(0, shift, start)))


def test_the_settling_of_the_top_plates_by_hand(tmp_path):
    # a 4 LSB step into 200 ohm and 1 pF: the band of 0.1 LSB, about the value at START, is
    # entered for the last time where 4 LSB (exp(-t/tau) - exp(-(1 ns - t0)/tau)) falls to it
    step, tau, shift, start = 6.8e-3, 0.2, 2.0, 3.0
    t0 = convert.EDGE_NS / 2
    moved = lambda t: step * (1 - math.exp(-(t - t0) / tau))
    band = convert.SETTLE_LSB * moved(start - shift - 0.05) / convert.SHIFT_LSB
    hand = t0 - tau * math.log(band / step + math.exp(-(start - shift - t0) / tau))
    found = convert.read_settle(convert.simulate(tmp_path, "settle", settle_deck(step)))
    assert (found[0] * 1e9 - shift) == pytest.approx(hand, rel=0.02)
    assert hand == pytest.approx(0.70, abs=0.01)


def test_plates_that_never_leave_the_band_fail_to_measure(tmp_path):
    # the shift lands and settles between vpre and SHIFT, so no exit from the band is found
    with pytest.raises(ConvertError, match="Error"):
        convert.simulate(tmp_path, "settle", settle_deck(6.8e-3, ohms=1.0, early=0.04))


def test_the_short_form_on_a_resistive_stand_in_by_hand(tmp_path):
    # VDD and VREFP draw V^2/R for the whole period, VDDA only from EN to DONE, and the plates
    # settle as 4k and 35 fF do, about 20 ps behind the SHIFT window's edges
    timing = convert.Timing(7.1, 1.0)
    form = convert.forms()["short"]
    netlist = f".include {STANDIN}"
    text = convert.deck("* stand-in", netlist, 1.8, timing, CDAC, list(form.conversions), 32, LSB)
    results = convert.read(convert.simulate(tmp_path, "convert", text), list(form.conversions))
    for k, r in enumerate(results):
        on_ns = r.done_ns - timing.en(k)
        assert r.supplies_pj == (pytest.approx(1.8 ** 2 / 5010 * on_ns * 1e3, rel=0.02),
                                 pytest.approx(1.8 ** 2 / 20e3 * convert.PERIOD_NS * 1e3, rel=0.01),
                                 pytest.approx(1.8 ** 2 / 40e3 * convert.PERIOD_NS * 1e3, rel=0.01))
    tau = 4e3 * 1 / (1 / 35e-15 + 1 / (CDAC.units * 8e-15)) * 1e9
    hand = 0.02 + tau * math.log(convert.SHIFT_LSB / convert.SETTLE_LSB)
    # DONE comes from tap 20 whatever LAST selects, so only the 32 taps timed matter here
    figures = convert.summary(results, form, convert.Part(32, 32))
    assert float(figures["plate_settle_ns"]) == pytest.approx(hand, rel=0.05)
    assert sum(float(figures[f"energy_{s}_pj"]) for s in ("vdda", "vdd", "vrefp")) == \
        pytest.approx(float(figures["energy_pj"]), abs=2e-4)

    # every tap is 1k and 0.3 pF to half the swing, RC ln 2, which the 0.1 ns step rounds by up to 5 %
    assert float(figures["slope_tap_ns"]) == pytest.approx(0.3 * math.log(2), rel=0.05)
    assert float(figures["tap_agree"]) < 0.01


# ---- Recorded conversions ----------------------------------------------------
# Logs of real runs, cut to what ngspice printed for the conversions: the
# schematic at tt, whose comparator is not awake at SHIFT and decides at
# START; the schematic at ss_cold, whose comparator never decides; and the
# extracted fine quantizer at tt. The schematic runs are of the short form
# of 3e9ff20, whose conversions are those of the short form now. That deck
# had one source for VDD and no settling measure, so the ENERGY and SETTLE
# lines of the schematic at tt were added by hand as placeholders. The
# extracted run is of the block with its own VDDA and a 1.0 ns lead.

RECORDED = Path(__file__).parent / "cases" / "benches"


def recorded_codes(name):
    """A recording's results for their codes and energy. The recordings hold no TAPS line, so the
    conversion beyond the range is read as a top-bin one, which needs none, and then restored."""
    read_as = [Conversion(c.sign, convert.TOP_RES) if convert.beyond(c) else c for c in SHORT.conversions]
    results = convert.read((RECORDED / name).read_text(), read_as)
    return [dataclasses.replace(r, conversion=c) for r, c in zip(results, SHORT.conversions)]


def test_a_recorded_conversion_that_decided_at_start_fails():
    # the recordings ran the 32-tap line at L = 32
    results = recorded_codes("convert_schematic_tt.txt")
    wrong = convert.wrong_codes(results, SHORT, 32)
    assert any(re.search("conversion 1 .* gave code 1, expected 31 to 33", line) for line in wrong), wrong


def test_a_recorded_conversion_that_never_decided_fails():
    # its comparator output never crossed after START, so the delay measure fails first
    log = (RECORDED / "convert_schematic_ss_cold.txt").read_text()
    assert re.search(r"^CONVERSION 2 .* code 32 ", log, re.M)
    with pytest.raises(ConvertError, match="measure failed"):
        convert.read(log, list(SHORT.conversions))


def test_a_recorded_conversion_with_its_expected_codes_passes():
    results = recorded_codes("convert_extracted_tt.txt")
    assert convert.wrong_codes(results, SHORT, 32) == []
    assert results[1].code == 32
    assert sum(results[1].supplies_pj) == pytest.approx(results[1].energy_pj, rel=1e-5)


@pytest.mark.xfail(strict=True, reason="listed miss: recording of the 32-tap line has no TAPS line; "
                                      "to be re-recorded on the 48-tap line")
def test_recorded_top_plates_still_moving_at_start_fail():
    # the level shift starts about 0.4 ns after SHIFT and is 0.27 LSB short 0.1 ns before START
    results = convert.read((RECORDED / "convert_extracted_tt.txt").read_text(), list(SHORT.conversions))
    assert results[1].settle_ns == pytest.approx(0.9368, abs=1e-4)
    late = convert.unsettled(results, convert.Timing(7.1, 1.0))
    assert len(late) == 1 and late[0].startswith("conversion 1 (sign 0, 14 LSB)")


# ---- Shared transient --------------------------------------------------------

def included(tmp_path, header="* tt\n.temp 27\n", netlist="x1 a b c\n"):
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "cells.spice").write_text(netlist)
    return f"* deck\n.include {tmp_path / 'header.spice'}\n.include {tmp_path / 'cells.spice'}\n.end\n"


def test_the_shared_key_follows_the_included_files_but_not_their_comments(tmp_path):
    first = convert.shared_key(included(tmp_path))
    assert convert.shared_key(included(tmp_path, header="* tt vdd=1.8\n.temp 27\n")) == first
    assert convert.shared_key(included(tmp_path, header="* tt\n.temp 28\n")) != first
    assert convert.shared_key(included(tmp_path, netlist="x1 a b d\n")) != first


def test_a_missing_included_file_fails(tmp_path):
    with pytest.raises(ConvertError, match="cannot read"):
        convert.shared_key(f".include {tmp_path / 'none.spice'}\n")


def test_the_shared_folder_lies_beside_the_benches():
    assert convert.shared_folder(Path("/r/spec/convert/tt")) == Path("/r/spec/shared")


def test_the_second_bench_reads_what_the_first_simulated(tmp_path, monkeypatch):
    calls = []

    def fake(folder, name, text):
        calls.append(folder)
        (folder / convert.WAVES).write_text("waves")
        (folder / "convert.log").write_text("CONVERSION log\n")
        (folder / "convert.exe.log").write_text("")
        return "CONVERSION log\n"

    monkeypatch.setattr(convert, "simulate", fake)
    text = included(tmp_path)
    first = convert.shared_run(text, tmp_path / "shared")
    second = convert.shared_run(text, tmp_path / "shared")
    assert len(calls) == 1 and first.ran_here and not second.ran_here
    assert second.log.startswith("CONVERSION log") and second.waves == first.waves


def test_a_shared_run_without_waveforms_or_with_a_garbled_record_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(convert, "simulate", lambda folder, name, text: "log")
    text = included(tmp_path) + f"write {convert.WAVES} v(done)\n"
    with pytest.raises(ConvertError, match="no waves.raw"):
        convert.shared_run(text, tmp_path / "shared")
    key = convert.shared_key(text)
    (tmp_path / "shared" / key / "done").write_text("many\n")
    with pytest.raises(ConvertError, match="garbled"):
        convert.shared_run(text, tmp_path / "shared")


def test_only_a_flat_extraction_writes_the_waveforms(tmp_path):
    (tmp_path / "flat.spice").write_text("X1 XCC_CK tap5 VDD VSS sky130_fd_sc_hd__inv_1\n")
    (tmp_path / "schematic.spice").write_text("xcc cmp SIGN START code_capture\n")
    assert convert.flat(f".include {tmp_path / 'flat.spice'}")
    assert not convert.flat(f".include {tmp_path / 'schematic.spice'}")
    with pytest.raises(ConvertError, match="cannot read"):
        convert.flat(f".include {tmp_path / 'none.spice'}")
    with_waves = convert.deck("* h", "* n", 1.8, TIMING, CDAC, [Conversion(0, 2.0)], 28, LSB, waves=True)
    without = convert.deck("* h", "* n", 1.8, TIMING, CDAC, [Conversion(0, 2.0)], 28, LSB)
    assert f"write {convert.WAVES}" in with_waves and "v(xq.xcc_ck)" in with_waves
    assert "write" not in without and "xcc_ck" not in without and "\nsave v(vxp)" in without


def test_both_benches_key_the_same_short_form_deck(tmp_path):
    text = included(tmp_path)
    header, netlist = [line for line in text.splitlines() if line.startswith(".include")]
    deck = convert.short_deck(header, netlist, 1.8, True, 30)
    conversions = [(c.sign, c.residue) for c in convert.forms()["short"].conversions]
    assert conversions == [(1, 0.5), (0, convert.BEYOND_VDD), (1, 0.5)]
    assert convert.shared_key(deck) == convert.shared_key(convert.short_deck(header, netlist, 1.8, True, 30))
    assert convert.shared_key(deck) != convert.shared_key(convert.short_deck(header, netlist, 1.8, False, 30))
    assert convert.shared_key(deck) != convert.shared_key(convert.short_deck(header, netlist, 1.95, True, 30))
    assert convert.shared_key(deck) != convert.shared_key(convert.short_deck(header, netlist, 1.8, True, 31))


def test_only_the_short_form_is_shared(tmp_path):
    with pytest.raises(ConvertError, match="only the short form"):
        convert.run(convert.forms()["energy"], "* h", "* n", 1.8, tmp_path, PART, shared=True)


def test_a_form_without_its_own_calibration_needs_the_part(tmp_path):
    with pytest.raises(ConvertError, match="no L for the conversions"):
        convert.run(convert.forms()["energy"], "* h", "* n", 1.8, tmp_path)


@pytest.mark.parametrize("folder, vdd, own, point", [
    ("runs/sf_hot_low", 1.6, None, "sf_hot_low"),
    ("runs/sf_hot_low_vdd_1.8", 1.8, None, "sf_hot_low_vdd_1.8"),
    ("runs/ss_cold_vdd_1.8", 1.8, 1.6, "ss_cold_vdd_1.8"),
    ("runs/ss_cold", 1.6, 1.6, "ss_cold"),
    ("runs/other", 1.8, 1.6, "ss_cold_vdd_1.8"),
    ("runs/tt_vdd_1.8", 1.8, 1.8, "tt"),
])
def test_a_run_point_is_its_folder_or_the_corner_and_supply(folder, vdd, own, point):
    corner = point.split("_vdd_")[0]
    assert convert.run_point(corner, vdd, own, Path(folder)) == point
