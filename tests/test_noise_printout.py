import copy
import io
import math
import re
import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from atrel import corners
from atrel.hand import budget
from atrel.hand.check import SPOT_HZ
from atrel.hand.noise import NoiseResult, Term, print_terms

from conftest import CASES

BUDGET = tomllib.loads((CASES / "noise" / "budget.toml").read_text())


def noise_result(terms, eq4_f1=1.21, q1_total=0.208):
    total = sum(term.value for term in terms)
    return NoiseResult(np.array([SPOT_HZ]), np.array([1 + total]), list(terms), eq4_f1, q1_total)


def printed(result, floor=0.0):
    buffer = io.StringIO()
    print_terms(result, file=buffer, floor=floor)
    return buffer.getvalue().splitlines()


def read_printout(lines):
    """F - 1, NF, every row as (name, value, percent, indented) and the closing Q1 line."""
    head = re.fullmatch(r"F - 1 = (\S+) \(NF (\S+) dB\)", lines[0])
    tail = re.fullmatch(r"Q1 nodal total (\S+), eq\. \(4\) with referral (\S+)", lines[-1])
    assert head and tail, lines
    rows = []
    for line in lines[1:-1]:
        name, value, percent, unit = line.rsplit(None, 3)
        assert unit == "%", line
        rows.append((name.strip(), float(value), float(percent), line.startswith(" ")))
    return float(head[1]), float(head[2]), rows, float(tail[1]), float(tail[2])


def assert_rows(rows, expected):
    assert [(name, indented) for name, _, _, indented in rows] == [(name, indented) for name, _, _, indented in expected]
    for (name, value, percent, _), (_, hand_value, hand_percent, _) in zip(rows, expected):
        assert value == pytest.approx(hand_value, abs=5e-5), name
        assert percent == pytest.approx(hand_percent, abs=0.05), name


# printout of the terms

TERMS = [
    Term("Q1.rb", "Q1", 0.20), Term("R3", "R3", 0.10), Term("Q2.shot_c", "Q2", 0.06, "stage 2"),
    Term("R5", "R5", 0.03, "stage 2"), Term("Q1.shot_b", "Q1", 0.008), Term("R7", "R7", 0.002, "stage 2"),
]
# F - 1 is 0.4, so the shares are round
ROWS = [
    ("Q1.rb", 0.2, 50.0, False), ("R3", 0.1, 25.0, False), ("Q1.shot_b", 0.008, 2.0, False),
    ("stage 2", 0.092, 23.0, False), ("Q2.shot_c", 0.06, 15.0, True), ("R5", 0.03, 7.5, True),
    ("R7", 0.002, 0.5, True),
]


@pytest.mark.parametrize("wrapped", [False, True])
def test_printout_of_terms_with_a_stage_2_group(wrapped):
    result = noise_result(TERMS)
    lines = printed(SimpleNamespace(noise=result) if wrapped else result)
    print("\n".join(lines))
    total, nf_db, rows, q1, referral = read_printout(lines)
    assert total == pytest.approx(0.4, abs=5e-5)
    assert nf_db == pytest.approx(10 * math.log10(1.4), abs=0.005)
    assert_rows(rows, ROWS)
    assert q1 == pytest.approx(0.208, abs=5e-5)
    assert referral == pytest.approx(0.21, abs=5e-5)


# each floor sits just either side of a term's share: Q1.shot_b is 2 % of F - 1 and R7 0.5 %
@pytest.mark.parametrize("floor, dropped", [
    (0.0049, set()), (0.0051, {"R7"}), (0.0199, {"R7"}), (0.0201, {"R7", "Q1.shot_b"}),
])
def test_printout_floor_keeps_the_stage_2_subtotal(floor, dropped):
    lines = printed(noise_result(TERMS), floor)
    print("\n".join(lines))
    _, _, rows, _, _ = read_printout(lines)
    assert_rows(rows, [row for row in ROWS if row[0] not in dropped])


def test_printout_without_a_stage_2_group():
    lines = printed(noise_result([Term("Q1.rb", "Q1", 0.3), Term("R3", "R3", 0.1)], eq4_f1=1.3, q1_total=0.3))
    print("\n".join(lines))
    total, nf_db, rows, q1, referral = read_printout(lines)
    assert total == pytest.approx(0.4, abs=5e-5)
    assert nf_db == pytest.approx(10 * math.log10(1.4), abs=0.005)
    assert_rows(rows, [("Q1.rb", 0.3, 75.0, False), ("R3", 0.1, 25.0, False)])
    assert not any("stage 2" in line for line in lines)
    assert (q1, referral) == pytest.approx((0.3, 0.3), abs=5e-5)


@pytest.mark.parametrize("terms", [[], [Term("Q1.rb", "Q1", 0.3), Term("R3", "R3", math.nan)]],
                         ids=["no terms", "nan term"])
def test_printout_of_missing_or_garbled_terms_fails(terms):
    with pytest.raises(ValueError, match="no terms or a term that is not a number"):
        printed(noise_result(terms))


# noise budget

@pytest.fixture
def stand_ins(monkeypatch):
    """The budget's hand model and .noise run replaced by the numbers of the case file."""
    state = SimpleNamespace(summaries={corner: copy.deepcopy(case["spice"]) for corner, case in BUDGET.items()},
                            calls=[])

    def analyse(sizes, corner="tt", freqs_hz=None, **options):
        state.calls.append(("hand", corner, list(freqs_hz)))
        return SimpleNamespace(noise=noise_result([Term(**term) for term in BUDGET[corner]["hand"]]))

    def spice_noise(sizes, folder, corner=None, **options):
        name = Path(folder).name
        state.calls.append(("noise", name, corner))
        return dict(state.summaries[name], sources={})

    monkeypatch.setattr(budget.hand, "analyse", analyse)
    monkeypatch.setattr(budget, "spice_noise", spice_noise)
    return state


def read_budget(text):
    """Each corner's totals, main rows and bias rows as printed."""
    parts = re.split(r"^### (\S+)\n", text, flags=re.M)
    assert parts[0] == "", parts[0]
    found = {}
    for corner, body in zip(parts[1::2], parts[2::2]):
        totals = re.search(r"F - 1 at 2 GHz is (\S+) by the hand model and (\S+) by `\.noise` "
                           r"\(NF (\S+) dB and (\S+) dB\)\.", body)
        bias = re.search(r"add (\S+) to F - 1 in `\.noise` and (\S+) by the hand model\.", body)
        main_table, _, bias_table = body.partition("| bias device |")
        assert totals and bias and bias_table, body

        def rows(table):
            cells = [line.strip("|").split("|") for line in table.splitlines() if line.startswith("| ")]
            return [[cell.strip() for cell in row] for row in cells[1:]]

        found[corner] = dict(totals=[float(value) for value in totals.groups()],
                             bias=[float(value) for value in bias.groups()],
                             rows=rows(main_table), bias_rows=rows("| bias device |" + bias_table))
    return found


def hand_by_device(case):
    shares = {}
    for term in case["hand"]:
        shares[term["device"]] = shares.get(term["device"], 0.0) + term["value"]
    return shares


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_budget_table_against_hand_numbers(stand_ins, tmp_path, order):
    if order == "reversed":
        for summary in stand_ins.summaries.values():
            summary["devices"] = dict(reversed(list(summary["devices"].items())))
    text = budget.table({}, tmp_path)
    print(text)
    found = read_budget(text)
    assert list(found) == list(budget.CORNERS) == list(BUDGET)
    assert stand_ins.calls == [call for corner in budget.CORNERS for call in (
        ("hand", corner, [SPOT_HZ]), ("noise", corner, corners.sections(corner)))]
    for corner, case in BUDGET.items():
        page, ours, theirs = found[corner], hand_by_device(case), case["spice"]["devices"]
        total_hand, total_spice = sum(ours.values()), case["spice"]["f_minus_1"]
        assert page["totals"] == pytest.approx([total_hand, total_spice, *case["nf_db"]], abs=0.0051), corner
        assert [row[0] for row in page["rows"]] == case["rows"], corner
        for device, hand, spice, share in page["rows"]:
            assert float(hand) == pytest.approx(ours.get(device, 0.0), abs=5e-5), device
            assert float(spice) == pytest.approx(theirs[device], abs=5e-5), device
            assert share == f"{100 * theirs[device] / total_spice:.1f} %", device
        assert page["bias"] == pytest.approx([sum(theirs[device] for device in budget.BIAS),
                                              sum(ours.get(device, 0.0) for device in budget.BIAS)], abs=5e-5)
        assert [row[0] for row in page["bias_rows"]] == case["bias_rows"], corner
        for device, hand, spice in page["bias_rows"]:
            assert float(hand) == pytest.approx(ours.get(device, 0.0), abs=5e-6), device
            assert float(spice) == pytest.approx(theirs[device], abs=5e-6), device


def test_budget_without_a_bias_device_in_the_noise_summary_fails(stand_ins, tmp_path):
    del stand_ins.summaries["hbt_wcs"]["devices"]["Rinj"]
    with pytest.raises(KeyError, match="Rinj"):
        budget.table({}, tmp_path)


def test_budget_without_a_noise_total_fails(stand_ins, tmp_path):
    del stand_ins.summaries["tt"]["f_minus_1"]
    with pytest.raises(KeyError, match="f_minus_1"):
        budget.table({}, tmp_path)


def test_budget_with_a_bias_device_outside_the_topology_fails(stand_ins, monkeypatch, tmp_path):
    monkeypatch.setattr(budget, "BIAS", budget.BIAS + ("Rnone",))
    with pytest.raises(ValueError, match="Rnone"):
        budget.table({}, tmp_path)
    assert stand_ins.calls == []
