import pytest

from dubsy import wiring

# port a reaches terminal a__2 through 10 ohm and two 20 ohm in parallel (20 ohm),
# and terminal a__3 through 10 ohm and 25 ohm (35 ohm)
NETWORK = """* hand network
.subckt cell a b vss
X1 a__2 b vss vss sg13_lv_nmos w=1u l=0.13u
X2 a__3 b vss vss sg13_lv_nmos w=1u l=0.13u
{resistors}
Rb b b__1 1
C1 a__1 vss 1f
C2 a__2 b 2.5f
C3 a__3 vss 0.5f
.ends cell
"""
FORWARD = "R1 a a__1 10\nR2 a__1 a__2 20\nR3 a__1 a__2 20\nR4 a__1 a__3 25"
BACKWARD = "R4 a__1 a__3 25\nR3 a__1 a__2 20\nR2 a__1 a__2 20\nR1 a a__1 10"


def write(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


@pytest.mark.parametrize("resistors", [FORWARD, BACKWARD])
def test_hand_network(tmp_path, resistors):
    netlist = wiring.parse(write(tmp_path, NETWORK.format(resistors=resistors)))
    found = wiring.effective_resistance(netlist, "a")
    assert found == {"a__2": pytest.approx(20.0), "a__3": pytest.approx(35.0)}
    caps = wiring.capacitance(netlist)
    assert caps["a"]["vss"] == pytest.approx(1.5e-15)
    assert caps["a"]["b"] == pytest.approx(2.5e-15)
    line = [text for text in wiring.report(write(tmp_path, NETWORK.format(resistors=resistors))) if text.startswith("a:")][0]
    assert "20.0 to 35.0 ohm" in line and "1.50 fF to vss" in line and "2.50 fF to other nets" in line


def test_missing_file_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="missing"):
        wiring.parse(tmp_path / "none.spice")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="cannot read"):
        wiring.parse(write(tmp_path, NETWORK.format(resistors="R1 a a__1 ten")))


def test_unknown_element_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="cannot read"):
        wiring.parse(write(tmp_path, NETWORK.format(resistors=FORWARD + "\nL1 a b 1n")))


def test_floating_piece_fails(tmp_path):
    netlist = wiring.parse(write(tmp_path, NETWORK.format(resistors="R1 a a__1 10\nR2 a__1 a__2 20")))
    with pytest.raises(wiring.WiringError, match="no resistive path"):
        wiring.effective_resistance(netlist, "a")


def test_matrix_rows(tmp_path):
    lines = wiring.matrix(write(tmp_path, NETWORK.format(resistors=FORWARD)))
    assert lines[0].split() == ["fF", "a", "b", "vss"]
    assert lines[1].split() == ["a", "0.00", "2.50", "1.50"]
    assert lines[2].split() == ["b", "2.50", "0.00", "0.00"]


@pytest.mark.parametrize("text, value", [("2.5meg", 2.5e6), ("2.5MEG", 2.5e6), ("2.5m", 2.5e-3),
                                         ("3g", 3e9), ("1.5k", 1.5e3), ("0.8f", 0.8e-15), ("12", 12.0)])
def test_suffixes(text, value):
    assert wiring.number(text) == pytest.approx(value, rel=1e-12)


def test_meg_resistors_in_a_network(tmp_path):
    # 10 ohm, then 3meg parallel to 1.5meg (1meg), then 2.5meg to a__3
    resistors = "R1 a a__1 10\nR2 a__1 a__2 3meg\nR3 a__1 a__2 1.5Meg\nR4 a__1 a__3 2.5meg"
    netlist = wiring.parse(write(tmp_path, NETWORK.format(resistors=resistors)))
    found = wiring.effective_resistance(netlist, "a")
    assert found == {"a__2": pytest.approx(1e6 + 10), "a__3": pytest.approx(2.5e6 + 10)}


@pytest.mark.parametrize("value", ["2.5megg", "meg", "2.5e"])
def test_garbled_suffix_fails(tmp_path, value):
    with pytest.raises(wiring.WiringError, match="cannot read"):
        wiring.parse(write(tmp_path, NETWORK.format(resistors=f"R1 a a__1 {value}")))


@pytest.mark.parametrize("value", ["nan", "inf", "1e400", "nank"])
def test_value_that_is_not_a_finite_number_fails(tmp_path, value):
    with pytest.raises(wiring.WiringError, match="cannot read"):
        wiring.parse(write(tmp_path, NETWORK.format(resistors=FORWARD + f"\nC9 a b {value}")))


# an internal net in three pieces: 1 + 2 fF to vss, 0.5 fF to port a and 0.25 fF to internal tail
INTERNAL = """* internal nets
.subckt cell a vss
X1 fold__1 a tail vss sg13_lv_nmos w=1u l=0.13u
X2 fold__3 a tail vss sg13_lv_nmos w=1u l=0.13u
R1 fold__1 fold__2 5
R2 fold__2 fold__3 5
R3 a a__1 10
C1 fold__1 vss 1f
C2 fold__3 vss 2f
C3 fold__2 a__1 0.5f
C4 fold__2 tail 0.25f
C5 a vss 0.75f
.ends cell
"""


def test_internal_net_in_pieces_is_merged(tmp_path):
    path = write(tmp_path, INTERNAL)
    netlist = wiring.parse(path)
    caps = wiring.capacitance(netlist, nets=["fold", "tail"])
    assert caps["fold"] == {"vss": pytest.approx(3e-15), "a": pytest.approx(0.5e-15), "tail": pytest.approx(0.25e-15)}
    assert caps["a"]["fold"] == pytest.approx(0.5e-15)
    lines = wiring.report(path, nets=["fold"])
    assert lines[-1] == "fold (internal): 3.00 fF to vss, 0.75 fF to other nets"


def test_internal_nets_in_the_matrix(tmp_path):
    lines = wiring.matrix(write(tmp_path, INTERNAL), nets=["fold", "tail"])
    assert lines[0].split() == ["fF", "a", "fold", "tail", "vss"]
    assert lines[2].split() == ["fold", "0.50", "0.00", "0.25", "3.00"]


def test_without_the_option_pieces_stay_apart(tmp_path):
    caps = wiring.capacitance(wiring.parse(write(tmp_path, INTERNAL)))
    assert "fold" not in caps
    assert caps["a"] == {"vss": pytest.approx(0.75e-15), "fold__2": pytest.approx(0.5e-15)}


@pytest.mark.parametrize("nets", [["drain"], ["fold", "fol"]])
def test_internal_net_not_in_the_netlist_fails(tmp_path, nets):
    with pytest.raises(wiring.WiringError, match=f"net {nets[-1]} is not in the extracted netlist"):
        wiring.report(write(tmp_path, INTERNAL), nets=nets)


def test_main_with_internal_nets(tmp_path, capsys):
    assert wiring.main([str(write(tmp_path, INTERNAL)), "--nets", "fold"]) == 0
    assert "fold (internal): 3.00 fF to vss" in capsys.readouterr().out
    assert wiring.main([str(write(tmp_path, INTERNAL)), "--nets", "drain"]) == 1
    assert "net drain is not in the extracted netlist" in capsys.readouterr().err
