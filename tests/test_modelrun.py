"""Nodesets and model cards of the loop model's runs."""

import pytest

from oscillator import modelrun, spice

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
vcm = 1.350127e+00
xcore.xint1_xcf_s = 2.712000e+00
vdd#branch = -1.2e-03
n.xcore.x1.nsg13_hv_pmos#BI = 2.7e+00
"""


def test_nodesets_take_circuit_nodes_only():
    lines = modelrun.nodesets(LOG).splitlines()
    assert lines == [".nodeset v(vcm)=1.350127e+00", ".nodeset v(xcore.xint1_xcf_s)=2.712000e+00"]


def test_a_log_without_nodes_fails():
    with pytest.raises(spice.SimulationError):
        modelrun.nodesets("vdd#branch = -1.2e-03\n")


def test_cards_name_every_parameter():
    model = {"loop": {"c1": 2.2e-12, "r1": 30e3}, "integrator1": {"b": 0.98, "rp": 790.0},
             "integrator2": {"b": 0.97}, "gain2": {"k": 5.8}, "control": {"margin": 0.0356}}
    text = modelrun.cards(model).splitlines()
    assert text[0] == ".param c1=2.2e-12 r1=30000"
    assert ".model integrator1 integrator b=0.98 rp=790" in text
    assert ".model gain2 a2stage k=5.8" in text
    assert ".model control agc margin=0.0356" in text
