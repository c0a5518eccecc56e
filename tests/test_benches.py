import re
import subprocess
from pathlib import Path

import pytest

from mostrix.kits import get_kit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/benches"


def bench_deck(name, tmp_path):
    out = tmp_path / f"{name}.spice"
    result = subprocess.run(
        [str(ROOT / "scripts/netlist.sh"), "--bench", str(ROOT / f"xschem/benches/{name}.sch"), str(out)],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return out.read_text()


def without_subcircuits(deck):
    # xschem copies each cell's schematic into the deck; signoff drops those copies too
    return re.sub(r"^\.subckt .*?^\.ends\s*$", "", deck, flags=re.M | re.S)


def run(deck, stand_in, params, tmp_path):
    kit = get_kit("sky130")
    lines = deck.splitlines()
    header = [f".lib {kit.models} tt", ".temp 27", ".param vdd=1.8"]
    header += [f".param {key}={value}" for key, value in params.items()]
    if stand_in:
        header.append(f".include {CASES / stand_in}")
    text = "\n".join(lines[:1] + header + lines[1:]) + "\n"
    path = tmp_path / "run.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def figure(output, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", output, re.M)
    assert len(found) == 1, output[-2000:]
    return float(found[0])


@pytest.fixture(scope="module")
def mirror_deck(tmp_path_factory):
    return without_subcircuits(bench_deck("mirror", tmp_path_factory.mktemp("mirror")))


@pytest.fixture(scope="module")
def pair_deck(tmp_path_factory):
    return without_subcircuits(bench_deck("pair", tmp_path_factory.mktemp("pair")))


# just inside and just past the 2% limit, the output too wide and too narrow
@pytest.mark.parametrize("scale, expected", [(1.0, 0.0), (1.019, 1.9), (1.021, 2.1), (0.979, 2.1)])
def test_mirror_bench_reads_the_ratio(mirror_deck, tmp_path, scale, expected):
    status, output = run(mirror_deck, "mirror_ratio.spice", {"scale": scale}, tmp_path)
    assert status == 0, output[-2000:]
    assert figure(output, "ratio_error_pct") == pytest.approx(expected, abs=0.02)


def test_mirror_bench_without_the_cell_prints_nothing(mirror_deck, tmp_path):
    _, output = run(mirror_deck, None, {}, tmp_path)
    assert not re.search(r"^ratio_error_pct\s*=", output, re.M)


# The sign of the offset follows the gate that must rise to null the drain currents. The
# cases sit at the 2 mV limit, and just inside and just past it on either side, read closely
# enough to keep each on its own side.
@pytest.mark.parametrize("offset", [0.0, 0.002, -0.002, 0.00198, -0.00198, 0.00202, -0.00202])
def test_pair_bench_reads_the_offset(pair_deck, tmp_path, offset):
    status, output = run(pair_deck, "pair_offset.spice", {"offset": offset}, tmp_path)
    assert status == 0, output[-2000:]
    assert figure(output, "vos_mv") == pytest.approx(1000 * offset, abs=0.005)


def test_pair_bench_without_the_cell_prints_nothing(pair_deck, tmp_path):
    _, output = run(pair_deck, None, {}, tmp_path)
    assert not re.search(r"^vos_mv\s*=", output, re.M)


def test_mirror_bench_ratio_is_the_cell_ratio(mirror_deck):
    from mostrix.cells import mirror

    assert f"({mirror.SIGNED_OFF['mirror']['ratio']} * i(vref))" in mirror_deck


@pytest.fixture(scope="module")
def bank_deck(tmp_path_factory):
    return without_subcircuits(bench_deck("bank", tmp_path_factory.mktemp("bank")))


def bank_expected(cmim, cx, ron, frequency):
    import cmath

    omega = 2 * cmath.pi * frequency
    x = 1 / (1 / ron + 1j * omega * cx)
    on = 1 / (1 / (1j * omega * cmim) + x)
    off = 1 / (1 / (1j * omega * cmim) + 1 / (1j * omega * cx))
    return {
        "c_on_ff": 1e15 * on.imag / omega, "c_off_ff": 1e15 * off.imag / omega,
        "c_ratio": on.imag / off.imag, "q_on": on.imag / on.real,
    }


def figures(output, name):
    return [float(value) for value in re.findall(rf"^{name}\s*=\s*(\S+)", output, re.M)]


# Switch resistances that put q_on just under and just over 15 at 2 GHz. The bench prints
# every figure for bank_unit and then for bank_unit_wide, whose stand-in is two in parallel.
@pytest.mark.parametrize("ron", [53.8, 52.3])
def test_bank_bench_reads_c_and_q(bank_deck, tmp_path, ron):
    cmim, cx = 100e-15, 50e-15
    status, output = run(bank_deck, "bank_rc.spice", {"cmim": cmim, "cx": cx, "ron": ron}, tmp_path)
    assert status == 0, output[-2000:]
    expected = bank_expected(cmim, cx, ron, 2e9)
    for name, value in expected.items():
        scale = 2 if name in ("c_on_ff", "c_off_ff") else 1
        assert figures(output, name) == [pytest.approx(value, rel=2e-3), pytest.approx(scale * value, rel=2e-3)], name
    assert figures(output, "q_on_6ghz") == [pytest.approx(bank_expected(cmim, cx, ron, 6e9)["q_on"], rel=2e-3)] * 2
    assert (expected["q_on"] < 15) == (ron > 53)


def test_bank_bench_holds_both_units(bank_deck):
    assert re.search(r"^xon ton vdd vb 0 bank_unit$", bank_deck, re.M)
    assert re.search(r"^xwon twon vdd vb 0 bank_unit_wide$", bank_deck, re.M)
    assert re.search(r"^xwoff twoff 0 vb 0 bank_unit_wide$", bank_deck, re.M)


def test_bank_bench_without_the_cell_prints_nothing(bank_deck, tmp_path):
    _, output = run(bank_deck, None, {}, tmp_path)
    assert not re.search(r"^(c_ratio|q_on)\s*=", output, re.M)
