# ------------------------------------------------------------------------------
# test_operating_table.py  ·  device paths and rows of the operating table
# ------------------------------------------------------------------------------

import pytest

import operating_table

NETLIST = """
.subckt inner A B
XM1 A B VSS VSS sg13_lv_nmos w=1u l=1u
XM2 A B VDD VDD sg13_lv_pmos w=1u
+ l=1u
.ends
.subckt furl_canceller A B
Xone A B inner
Xtwo A B inner   $ second copy
R1 A B 1k
.ends
"""


def test_paths_follow_the_hierarchy():
    names = list(operating_table.mos_paths(operating_table.subcircuits(NETLIST), "furl_canceller", "xfurl"))
    assert names == ["n.xfurl.xone.xm1.nsg13_lv_nmos", "n.xfurl.xone.xm2.nsg13_lv_pmos",
                     "n.xfurl.xtwo.xm1.nsg13_lv_nmos", "n.xfurl.xtwo.xm2.nsg13_lv_pmos"]


def test_rows_and_roles():
    names = ["n.xfurl.xrx.xmcg.nsg13_lv_nmos", "n.xfurl.xbank.xm7.nsg13_lv_nmos"]
    rows = operating_table.parse("row 0 0.52 0.12 0.40 1e-3\nrow 1 0.0 0.0 0.0 2e-12\n", names)
    assert rows[names[0]]["vsat"] == pytest.approx(0.40)
    assert operating_table.role_of(rows[names[0]]) == "active"
    assert operating_table.role_of(rows[names[1]]) == "off"
    assert operating_table.role_of({"vds": 0.01, "ids": 1e-4}) == "switch"


def test_block_from_path():
    assert operating_table.block("n.xfurl.xrx.xmcg.nsg13_lv_nmos") == "xrx"
    assert operating_table.block("n.xother.nsg13_lv_nmos") == "bench"


def test_missing_row_fails():
    with pytest.raises(operating_table.TableError):
        operating_table.parse("row 0 0.52 0.12 0.40 1e-3\n", ["a", "b"])


def test_garbled_row_fails():
    with pytest.raises(operating_table.TableError):
        operating_table.parse("row 0 0.52 0.12 nope 1e-3\n", ["a"])
