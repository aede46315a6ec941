import pytest

from dapsim import extracted

NETLIST = """* cell, extracted by Magic
.subckt cell VDD VSS A
X0 A__t3 A__t1 VSS__t7 VSS__t2 sg13_lv_nmos w=2u l=4u
X1 VDD__t9 A__t1 A__t4 VDD__t8 sg13_lv_pmos w=1u l=4u
Rw0 A A__t1 12.5
Rw1 A__t1 A__t3 3.1
Rw2 A__t1 A__t4 3.1
Rw3 VSS VSS__t7 2.0
Rw4 VSS VSS__t2 2.0
Rw5 VDD VDD__t9 4.0
Rw6 VDD VDD__t8 4.0
Cw0 A__t3 VSS__t7 1.5e-16
Cw1 A__t4 VDD__t9 1.5e-16
Rw7 VDD VDD__t5 1.0
Rw8 VDD VDD__t6 1.0
Cw2 VDD__t5 VSS 1e-16
Cw3 VDD__t6 VSS 1e-16
.ends cell
"""

RENAMED = {"A__t1": "A__n40", "A__t3": "A__n2", "A__t4": "A__n17", "VSS__t7": "VSS__q1", "VSS__t2": "VSS__q9",
           "VDD__t9": "VDD__x3", "VDD__t8": "VDD__x0"}


def renamed(text, names, reverse=True):
    lines = text.splitlines()
    body = [" ".join(names.get(word, word) for word in line.split()) for line in lines[2:-1]]
    if reverse:
        body.reverse()
    return "\n".join(lines[:2] + body + lines[-1:]) + "\n"


def test_renamed_and_reordered_netlist_gives_the_same_text():
    assert extracted.canonical(renamed(NETLIST, RENAMED)) == extracted.canonical(NETLIST)


def test_nets_keep_their_names_and_lose_their_wires():
    text = extracted.canonical(NETLIST)
    assert text.startswith(".subckt cell VDD VSS A\n")
    assert "__" not in text and "Rw" not in text
    assert "X0 A A VSS VSS sg13_lv_nmos w=2u l=4u" in text
    assert text.rstrip().endswith(".ends cell")


def test_capacitor_on_another_piece_of_its_net_gives_the_same_text():
    moved = NETLIST.replace("Cw0 A__t3 VSS__t7", "Cw0 A__t4 VSS__t2")
    assert extracted.canonical(moved) == extracted.canonical(NETLIST)


@pytest.mark.parametrize("old, new", [("Cw0 A__t3 VSS__t7 1.5e-16", "Cw0 A__t3 VSS__t7 1.6e-16"),
                                      ("Cw0 A__t3 VSS__t7", "Cw0 A__t3 VDD__t8"),
                                      ("X0 A__t3 A__t1 VSS__t7", "X0 VSS__t7 A__t1 A__t3"),
                                      ("w=2u l=4u", "w=2u l=5u")])
def test_a_changed_circuit_gives_another_text(old, new):
    assert extracted.canonical(NETLIST.replace(old, new)) != extracted.canonical(NETLIST)


@pytest.mark.parametrize("text, message", [
    ("", "no subcircuit"),
    (NETLIST.replace(".ends cell\n", ""), "no .ends"),
    (NETLIST.replace("Cw1 A__t4 VDD__t9 1.5e-16", "Cw1 A__t4"), "short element"),
    (NETLIST.replace("Cw1", "Lw1"), "unknown"),
    ("X0 A B C D nmos\n" + NETLIST, "outside a subcircuit"),
    (NETLIST.replace(".ends cell\n", ".subckt other A\n.ends other\n"), "inside"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(extracted.ExtractedError, match=message):
        extracted.canonical(text)
