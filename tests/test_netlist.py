# ------------------------------------------------------------------------------
# test_netlist.py   reading the core's units and chains
# ------------------------------------------------------------------------------

import pytest

from lunagap.netlist import Core, NetlistError, number, resistance

PORTS = ("vdd vss pgate pcas c1 c2 top " + " ".join(f"tap{code}" for code in range(127))
         + " x " + " ".join(f"r3tap{tap}" for tap in range(1, 32)) + " b3")
SEGMENT = "vss rppd w=0.5u l=39.1u b=0"
UNIT = "vss rppd w=2u l=0.5u b=0"


def small_core(r1_units=3, q1=True, branch=False, ratio=4):
    """A flat core of the same shape as the drawn one, with few units."""
    lines = [f".subckt lunagap_core {PORTS}"]
    if q1:
        lines.append("xq1 c1 c1 vss vss npn13G2 Nx=1")
    lines += [f"xq2_{unit} c2 c2 e2 vss npn13G2 Nx=1" for unit in range(8)]
    nets = ["e2"] + [f"r1_{unit}" for unit in range(1, r1_units)] + ["vss"]
    lines += [f"xr1_{unit} {nets[unit]} {nets[unit + 1]} {UNIT}" for unit in range(r1_units)]
    if branch:
        lines.append(f"xr1_side e2 vss {UNIT}")
    lines += [f"xq3_{unit} x b3 vss vss npn13G2 Nx=1" for unit in range(2)]
    r3_taps = ["x"] + [f"r3tap{tap}" for tap in range(1, 32)]
    lines += [f"xr3_{tap} {r3_taps[tap]} {r3_taps[tap + 1]} {SEGMENT}" for tap in range(31)]
    lines += [f"xr2a_1 x r2a_1 {UNIT}",
              f"xr2a_2 r2a_1 tap0 {UNIT}"]
    taps = [f"tap{code}" for code in range(127)] + ["top"]
    lines += [f"xs{code} {taps[code]} {taps[code + 1]} {UNIT}" for code in range(127)]
    lines += ["xdummy vss vss vss vss npn13G2 Nx=1",
              "xm1 s1 pgate vdd vdd sg13_hv_pmos w=10u l=10u",
              "xc1 c1 pcas s1 vdd sg13_hv_pmos w=10u l=2u",
              "xm2 s2 pgate vdd vdd sg13_hv_pmos w=10u l=10u",
              "xc2 c2 pcas s2 vdd sg13_hv_pmos w=10u l=2u"]
    for unit in range(ratio):
        lines += [f"xmo{unit} so{unit} pgate vdd vdd sg13_hv_pmos w=10u l=10u",
                  f"xco{unit} top pcas so{unit} vdd sg13_hv_pmos w=10u l=2u"]
    lines += ["cw1 x vss 1f", ".ends lunagap_core"]
    return "\n".join(lines) + "\n"


def read(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return Core(path)


def test_units_and_chains(tmp_path):
    core = read(tmp_path, small_core())
    assert len(core.q1) == 1 and len(core.q2) == 8 and len(core.q3) == 2
    assert (core.e2, core.x, core.b3) == ("e2", "x", "b3")
    assert len(core.r1) == 3 and len(core.r3) == 5 and len(core.r2a) == 2
    assert [len(core.r3_chain(code)) for code in (0, 1, 31)] == [0, 1, 31]
    assert [len(core.r2(code)) for code in (0, 1, 127)] == [2, 3, 129]
    assert core.mirror_ratio == 4
    values = {("2u", "0.5u", "0"): 100.0, ("0.5u", "39.1u", "0"): 20e3}
    assert resistance(core.r1, values) == 300.0
    assert resistance(core.r3, values) == 100e3


def test_r1_slip_moves_the_count(tmp_path):
    assert len(read(tmp_path, small_core(r1_units=30)).r1) == 30


def test_mirror_ratio_follows_the_units(tmp_path):
    assert read(tmp_path, small_core(ratio=3)).mirror_ratio == 3


def test_hierarchy_takes_instance_names(tmp_path):
    flat = small_core().replace(".subckt lunagap_core", ".subckt inner").replace(
        ".ends lunagap_core", ".ends inner")
    text = flat + f".subckt lunagap_core {PORTS}\nxin {PORTS} inner\n.ends lunagap_core\n"
    core = read(tmp_path, text)
    assert (core.x, core.e2) == ("x", "xin.e2")
    assert core.probe(core.e2) == "xdut.xcore.xin.e2"
    assert core.probe("top") == "xdut.top"


def test_missing_q1_fails(tmp_path):
    with pytest.raises(NetlistError, match="Q1"):
        read(tmp_path, small_core(q1=False))


def test_parallel_r1_fails(tmp_path):
    with pytest.raises(NetlistError, match="chains from e2 to vss"):
        read(tmp_path, small_core(branch=True))


def test_missing_core_fails(tmp_path):
    with pytest.raises(NetlistError, match="lunagap_core"):
        read(tmp_path, ".subckt other a b\n.ends other\n")


def test_unterminated_subcircuit_fails(tmp_path):
    with pytest.raises(NetlistError, match="no .ends"):
        read(tmp_path, small_core().replace(".ends lunagap_core", ""))


def test_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError, match="cannot read"):
        Core(tmp_path / "absent.spice")


def test_code_out_of_range_fails(tmp_path):
    core = read(tmp_path, small_core())
    with pytest.raises(NetlistError, match="not a code"):
        core.r2(128)


def test_r3_code_out_of_range_fails(tmp_path):
    core = read(tmp_path, small_core())
    with pytest.raises(NetlistError, match="not a code"):
        core.r3_chain(32)


@pytest.mark.parametrize("text, value", [("0.5u", 0.5e-6), ("39.1u", 39.1e-6), ("1meg", 1e6),
                                         ("2m", 2e-3), ("2p", 2e-12), ("10", 10.0)])
def test_spice_numbers(text, value):
    assert number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["0.5x", "u", "1.2.3u", ""])
def test_garbled_spice_number_fails(text):
    with pytest.raises(NetlistError, match="not a SPICE number"):
        number(text)
