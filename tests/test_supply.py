from pathlib import Path

import pytest

from atrel import benches, corners, sizes, spice
from atrel.netlist import subcircuit

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "lna" / "sizes.toml"
SUPPLY_V = 2.5
S11_MAX_DB = -10.0

# bond wire in series with the supply and a decoupling capacitor across the block, which resonate
# near 0.7 GHz, inside the band
WIRE = "1n"
DECOUPLING = "50p"


def wired(bench):
    source = f"vvcc vcc 0 {SUPPLY_V:g}"
    assert bench.count(source) == 1
    return bench.replace(source, "\n".join([f"vvcc vcc_source 0 {SUPPLY_V:g}", f"lvcc vcc_source vcc {WIRE}",
                                           f"cdecouple vcc 0 {DECOUPLING}"]))


def without_filter(netlist):
    # deliberate test variant: the filtered rail vq is tied to the pad, so stage 1, Iinj and the
    # bias hang on VCC as in the first sizing
    lines = [line for line in netlist.splitlines() if not line.lower().startswith(("xrq ", "xcq_"))]
    assert len(lines) < len(netlist.splitlines())
    return "\n".join(line.replace(" vq ", " VCC ") for line in lines) + "\n"


def run(netlist, bench, folder):
    deck = f"* lna sp with a supply wire\n{spice.header(corners.sections('tt'))}{netlist}{bench}"
    return spice.run(deck, folder)


@pytest.fixture(scope="module")
def netlist():
    return subcircuit(sizes.load(SIZES))


@pytest.fixture(scope="module")
def bench():
    return wired(benches.render()["sp"].replace("{vdd}", f"{SUPPLY_V:g}"))


def test_filtered_rail_holds_s11_with_a_supply_wire(netlist, bench, tmp_path):
    figures = run(netlist, bench, tmp_path)
    assert figures["s11_max_db"] <= S11_MAX_DB
    assert figures["mu_min"] > 1


def test_case_fails_without_the_filtered_rail(netlist, bench, tmp_path):
    figures = run(without_filter(netlist), bench, tmp_path)
    assert figures["s11_max_db"] > S11_MAX_DB


def test_variant_keeps_no_filtered_rail(netlist):
    variant = without_filter(netlist)
    assert " vq " not in variant and "xRq " not in variant


def test_bench_without_its_supply_source_fails():
    with pytest.raises(AssertionError):
        wired("* no supply here\n.end\n")
