"""Extraction reduction tests"""

import pytest

from tauquad.extraction import ExtractionError, couplings, finger_junctions, merge, report_couplings

HEADER = ".subckt core A B G VDD VSS VBU\n"
FOOTER = ".ends core\n"


def devices(text, start="XM"):
    """The MOS lines of a netlist."""
    return [line for line in text.splitlines() if line.startswith(start)]


def capacitors(text):
    """The capacitors of a netlist, from the unordered pair of nets to the value."""
    found = {}
    for line in text.splitlines():
        if line.startswith("C"):
            words = line.split()
            found[frozenset(words[1:3])] = float(words[3])
    return found


def test_parallel_fingers_add_up():
    # Merge two fingers, the second with drain and source swapped
    text = HEADER + (
        "X0 A G B VSS sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=6u l=2u pre_layout=0\n"
        "X1 B G A VSS sg13_lv_nmos ad=5p pd=6u as=7p ps=8u w=6u l=2u pre_layout=0\n"
        "C0 A VSS 1f\n") + FOOTER
    merged, counts = merge(text)
    assert (counts["fingers"], counts["devices"], counts["dummies"]) == (2, 1, 0)
    device = devices(merged)[0]
    assert "w=12u" in device and "ng=2" in device
    assert "pre_layout=0" in device
    assert capacitors(merged) == {frozenset(("A", "VSS")): 1e-15}


def test_merged_junctions_follow_the_kit():
    # Merge eight 1 um fingers into the kit's eight-finger device
    lines = "".join(
        f"X{index} A G B VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.3p ps=2u w=1u l=0.13u\n"
        for index in range(8))
    merged, _ = merge(HEADER + lines + FOOTER)
    device = devices(merged)[0]
    print(device)
    assert "ad=1.52p" in device and "pd=11.04u" in device
    assert "as=1.82p" in device and "ps=13.64u" in device


def test_inner_side_follows_the_measured_areas():
    # Keep the smaller measured side inner when it is the source
    lines = "".join(
        f"X{index} A G B VSS sg13_lv_nmos ad=0.3p pd=2u as=0.19p ps=1.38u w=1u l=0.13u\n"
        for index in range(8))
    merged, _ = merge(HEADER + lines + FOOTER)
    device = devices(merged)[0]
    assert "as=1.52p" in device and "ad=1.82p" in device


def test_odd_finger_count_is_symmetric():
    outer_area, outer_perimeter, inner_area, inner_perimeter = finger_junctions(3e-6, 3)
    assert outer_area == pytest.approx(inner_area)
    assert outer_perimeter == pytest.approx(inner_perimeter)
    assert outer_area == pytest.approx(1e-6 * (0.34e-6 + 0.38e-6))


def test_different_lengths_stay_apart():
    text = HEADER + (
        "X0 A G B VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=0.13u\n"
        "X1 A G B VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=0.5u\n") + FOOTER
    _, counts = merge(text)
    assert (counts["fingers"], counts["devices"]) == (2, 2)


def test_near_lengths_stay_apart():
    # Merge only exactly equal lengths
    text = HEADER + (
        "X0 A G B VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=0.13u\n"
        "X1 A G B VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=0.1304u\n") + FOOTER
    _, counts = merge(text)
    assert counts["devices"] == 2


def test_shorted_dummy_is_dropped():
    text = HEADER + (
        "X0 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=2u\n"
        "X1 A G B VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=2u\n") + FOOTER
    _, counts = merge(text)
    assert (counts["fingers"], counts["devices"], counts["dummies"]) == (2, 1, 1)


def test_series_resistors_are_joined():
    # Join three pieces through two inner nodes, and share out the inner node's capacitor
    text = HEADER + (
        "X0 A G B VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=2u\n"
        "R0 A n1 10\n"
        "R1 n1 n2 20\n"
        "R2 n2 G 30\n"
        "C0 n1 VSS 2f\n") + FOOTER
    merged, counts = merge(text)
    resistors = [line.split() for line in merged.splitlines() if line.startswith("R")]
    assert (counts["resistors_before"], counts["resistors"]) == (3, 1)
    assert set(resistors[0][1:3]) == {"A", "G"} and float(resistors[0][3]) == pytest.approx(60)
    found = capacitors(merged)
    assert found[frozenset(("A", "VSS"))] == pytest.approx(1e-15)
    assert found[frozenset(("G", "VSS"))] == pytest.approx(1e-15)


def test_branching_resistors_stay():
    # Keep a node that three pieces meet at
    text = HEADER + (
        "X0 A G B VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=2u\n"
        "R0 A n1 10\n"
        "R1 n1 B 20\n"
        "R2 n1 G 30\n") + FOOTER
    _, counts = merge(text)
    assert counts["resistors"] == 3


def test_device_between_resistors_stays():
    # Keep a node that a device touches
    text = HEADER + (
        "X0 A G n1 VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=2u\n"
        "R0 B n1 10\n"
        "R1 n1 n2 20\n"
        "R2 n2 G 30\n") + FOOTER
    merged, counts = merge(text)
    assert counts["resistors"] == 2
    assert any(line.split()[1:4] == ["n1", "G", "50"] for line in merged.splitlines() if line.startswith("R"))


def test_port_between_resistors_stays():
    text = HEADER + (
        "X0 A G B VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=2u\n"
        "R0 A B 10\n"
        "R1 B G 20\n") + FOOTER
    _, counts = merge(text)
    assert counts["resistors"] == 2


def test_quiet_couplings_go_to_ground():
    # Ground the couplings to VBU and add them to the ground capacitor
    text = HEADER + (
        "X0 A G B VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=2u\n"
        "C0 A VSS 1f\n"
        "C2 VBU A 3f\n"
        "C3 A B 4f\n"
        "C4 VBU VSS 5f\n") + FOOTER
    merged, counts = merge(text)
    found = capacitors(merged)
    assert found[frozenset(("A", "VSS"))] == pytest.approx(4e-15)
    assert found[frozenset(("A", "B"))] == pytest.approx(4e-15)
    assert found[frozenset(("VBU", "VSS"))] == pytest.approx(5e-15)
    assert counts["capacitance"] == pytest.approx(counts["capacitance_before"])


@pytest.mark.parametrize("signal", [None, ["IN_.*"]])
def test_couplings_to_the_supply_stay(signal):
    # Keep a signal net's coupling to VDD, which the supply bench drives, also where no device joins them
    text = ".subckt core IN_P IN_N G VDD VSS VBU\n" + (
        "X0 A G IN_P VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=2u\n"
        "C0 IN_N VDD 25.1f\n"
        "C1 VDD IN_P 0.05f\n"
        "C2 A VDD 2f\n"
        "C3 VDD VBU 3f\n"
        "C4 IN_N VSS 1f\n") + ".ends core\n"
    merged, counts = merge(text, signal=signal)
    found = capacitors(merged)
    assert found[frozenset(("IN_N", "VDD"))] == pytest.approx(25.1e-15)
    assert found[frozenset(("IN_P", "VDD"))] == pytest.approx(0.05e-15)
    assert found[frozenset(("A", "VDD"))] == pytest.approx(2e-15)
    assert found[frozenset(("VBU", "VDD"))] == pytest.approx(3e-15)
    assert found[frozenset(("IN_N", "VSS"))] == pytest.approx(1e-15)
    assert counts["driven_couplings"] == pytest.approx(30.15e-15)
    assert counts["capacitance_split"] == 0


def test_net_both_quiet_and_driven_fails():
    with pytest.raises(ExtractionError, match="both quiet and driven"):
        merge(HEADER + "X0 A G B VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=2u\n" + FOOTER,
              quiet=("VDD", "VSS"))


def test_smallest_capacitors_are_dropped_and_counted():
    text = HEADER + (
        "X0 A G B VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=2u\n"
        "C0 A B 0.01f\n"
        "C1 A VSS 1f\n") + FOOTER
    merged, counts = merge(text, smallest=0.05e-15)
    assert frozenset(("A", "B")) not in capacitors(merged)
    assert counts["capacitance_dropped"] == pytest.approx(0.01e-15)


def test_small_couplings_to_quiet_nets_add_up_before_the_cut():
    # Keep small pieces that together make a capacitor worth keeping
    text = HEADER + (
        "X0 A G B VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=2u\n"
        "C0 A VBU 0.03f\n"
        "C1 A VSS 0.03f\n") + FOOTER
    merged, counts = merge(text, smallest=0.05e-15)
    assert capacitors(merged)[frozenset(("A", "VSS"))] == pytest.approx(0.06e-15)
    assert counts["capacitance_dropped"] == 0


def test_far_couplings_split_to_ground():
    # Split a coupling between nets that share no device, keep one across a device
    text = HEADER + (
        "X0 A G B VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=2u\n"
        "X1 D G E VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=2u\n"
        "C0 A D 2f\n"
        "C1 A B 3f\n"
        "C2 D VSS 1f\n") + FOOTER
    merged, counts = merge(text, signal=["IN_.*"])
    found = capacitors(merged)
    assert frozenset(("A", "D")) not in found
    assert found[frozenset(("A", "VSS"))] == pytest.approx(2e-15)
    assert found[frozenset(("D", "VSS"))] == pytest.approx(3e-15)
    assert found[frozenset(("A", "B"))] == pytest.approx(3e-15)
    assert counts["capacitance_split"] == pytest.approx(2e-15)


def test_signal_couplings_stay():
    # Keep a coupling between two signal nets even where no device joins them
    text = ".subckt core IN_P IN_N G VSS\n" + (
        "X0 IN_P G A VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=2u\n"
        "X1 IN_N G B VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=2u\n"
        "C0 IN_P IN_N 2f\n"
        "C1 A B 1f\n") + ".ends core\n"
    merged, counts = merge(text, signal=["IN_.*"])
    found = capacitors(merged)
    assert found[frozenset(("IN_P", "IN_N"))] == pytest.approx(2e-15)
    assert frozenset(("A", "B")) not in found
    assert counts["capacitance_split"] == pytest.approx(1e-15)


SCHEMATIC = """* Two-level schematic
.subckt unit IN OUT G VSS weight=1
XSOURCE OUT G TAIL VSS sg13_lv_nmos w={weight*1u} l=2u ng={weight}    ; a comment, with words
XINPUT TAIL IN VSS VSS sg13_lv_nmos w=1u l=2u
+ ng=1
.ends unit
.subckt core A B G VDD VSS VBU
XU0 A B G VSS unit weight=2
.ends core
"""


def test_devices_take_schematic_names_and_sides():
    # Name each merged device by its schematic path and turn it as the schematic has it
    text = HEADER + (
        "X0 xu0_tail G B VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.3p ps=2u w=1u l=2u\n"
        "X1 xu0_tail G B VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.3p ps=2u w=1u l=2u\n"
        "X2 VSS A xu0_tail VSS sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=2u\n") + FOOTER
    merged, counts = merge(text, schematic=SCHEMATIC)
    lines = {line.split()[0]: line.split() for line in devices(merged, "x")}
    assert counts["named"] == 2
    assert lines["xu0.xsource"][1:4] == ["B", "G", "xu0_tail"]
    assert "as=0.38p" in lines["xu0.xsource"] and "ad=0.68p" in lines["xu0.xsource"]
    assert lines["xu0.xinput"][1:4] == ["xu0_tail", "A", "VSS"]


def test_unmatched_devices_keep_numbers():
    text = HEADER + "X0 A G B VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=2u\n" + FOOTER
    merged, counts = merge(text, schematic=SCHEMATIC)
    assert counts["named"] == 0
    assert devices(merged)[0].startswith("XM0 ")


def test_garbled_size_fails():
    text = HEADER + "X0 A G B VSS sg13_lv_nmos ad=1p pd=2u as=1p w=1u l=2u\n" + FOOTER
    with pytest.raises(ExtractionError):
        merge(text)


def test_missing_subcircuit_fails():
    with pytest.raises(ExtractionError):
        merge("X0 A G B VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=2u\n")


# Coupling report
REPORT = (".subckt core IN_P IN_N VDD VSS VBU\n"
          "X0 array_p IN_P x1_tail VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=1u\n"
          "C0 IN_P VDD 2f\n"
          "C1 VDD IN_P 3f\n"
          "C2 IN_P VSS 4f\n"
          "C3 IN_N IN_P 1f\n"
          "C4 IN_P x1_tail 0.5f\n"
          "C5 IN_N array_p 6f\n"
          "C6 IN_N VBU 7f\n"
          ".ends core\n")


def test_coupling_report_sums_each_pair():
    # Sum both VDD lines and lump the local net
    table = couplings(REPORT, ["IN_P", "IN_N"])
    print({net: {key: round(value * 1e15, 3) for key, value in row.items()} for net, row in table.items()})
    expected = {"IN_P": {"total": 10.5, "VDD": 5, "VSS": 4, "VBU": 0, "IN_N": 1, "array_p": 0, "other": 0.5},
                "IN_N": {"total": 14, "VDD": 0, "VSS": 0, "VBU": 7, "IN_P": 1, "array_p": 6, "other": 0}}
    for net, row in expected.items():
        assert table[net] == pytest.approx({key: value * 1e-15 for key, value in row.items()})


def test_coupling_report_prints_femtofarads(tmp_path, capsys):
    # Print one row a net with the total first
    path = tmp_path / "core.spice"
    path.write_text(REPORT)
    assert report_couplings(path, ["IN_N"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split() == ["net", "total", "VDD", "VSS", "VBU", "IN_P", "array_p", "other"]
    assert lines[2].split() == ["IN_N", "14.00", "0.00", "0.00", "7.00", "1.00", "6.00", "0.00"]


def test_coupling_report_refuses_a_missing_net(tmp_path, capsys):
    # Refuse a net that the netlist does not hold
    with pytest.raises(ExtractionError, match="IN_Q"):
        couplings(REPORT, ["IN_P", "IN_Q"])
    path = tmp_path / "core.spice"
    path.write_text(REPORT)
    assert report_couplings(path, ["IN_Q"]) == 1
    assert "holds no net IN_Q" in capsys.readouterr().err


def test_coupling_report_refuses_a_missing_file(tmp_path, capsys):
    # Refuse a netlist that is not there
    assert report_couplings(tmp_path / "none.spice", ["IN_P"]) == 1
    assert "refused" in capsys.readouterr().err
