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
