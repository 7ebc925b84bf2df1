"""Area report tests"""

import pytest

from tauquad import area

CELLS = """* Two blocks
.subckt filter IN OUT VSS
XC1 OUT VSS cap_cmim w=10u l=20u $ 200 um2
XR1 IN OUT VSS rppd w=0.5u l=40u b=0
.ends filter
.subckt stage IN OUT VSS
Xfilter IN mid VSS filter
Xlast mid OUT
+ VSS filter
XCload OUT VSS cap_cmim w=2u l=2u m=3
.ends stage
.subckt tauquad_analog A B VSS
Xone A B VSS stage
Xtwo B A VSS stage
Xdecoupling A VSS cap_cmim w=100u l=100u
.ends tauquad_analog
"""


def test_passives_add_up_through_the_hierarchy():
    print("area: two stages of two filters each")
    found = area.passives(area.subcircuits([CELLS]))
    capacitor_area, capacitors = found["stage"]["capacitor"]
    resistor_area, resistors = found["stage"]["resistor"]
    assert capacitors == 2 * (2 + 3)
    assert capacitor_area == pytest.approx(2 * (2 * 200e-12 + 3 * 4e-12))
    assert resistors == 4
    assert resistor_area == pytest.approx(4 * 20e-12)
    assert found["tauquad_analog"]["capacitor"] == pytest.approx((1e-8, 1))


def test_report_totals_every_block():
    lines = area.report(area.subcircuits([CELLS]))
    assert lines[-1] == "| total | 11 | 0.0108 | 4 | 0.00008 |"


def test_passive_without_size_fails():
    text = CELLS.replace("XC1 OUT VSS cap_cmim w=10u l=20u", "XC1 OUT VSS cap_cmim w=10u")
    with pytest.raises(area.AreaError, match="no w and l"):
        area.passives(area.subcircuits([text]))


def test_garbled_size_fails():
    text = CELLS.replace("w=10u l=20u", "w=10u l={2*len}")
    with pytest.raises(area.AreaError, match="not a plain length"):
        area.passives(area.subcircuits([text]))


def test_missing_top_level_fails():
    with pytest.raises(area.AreaError, match="no subcircuit"):
        area.passives(area.subcircuits([CELLS.replace("tauquad_analog", "other")]))


def test_missing_layout_fails(tmp_path):
    with pytest.raises(area.AreaError, match="missing"):
        area.bounding_box(tmp_path / "absent.gds", "tauquad_mixers")
