import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPINE = ROOT / "spice" / "levels" / "clock_spine.spice"
DESER = ROOT / "spice" / "deser4.spice"


def subcircuits(path):
    """Device and instance lines of every subcircuit in a file, by subcircuit name."""
    cells = {}
    name = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None:
            cells[name].append(line.split("$")[0].split())
    return cells


def device(lines, name):
    found = [words for words in lines if words[0] == name]
    if len(found) != 1:
        raise KeyError(f"{name}: {len(found)} lines")
    return found[0]


def parameters(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def size(words):
    # model, width and length of a kit device line
    model = next(word for word in words if word.startswith("sky130_fd_pr__"))
    values = parameters(words)
    return model, values["w"], values["l"]


def test_clock_load_keeps_deser4s_clock_devices():
    spine = subcircuits(SPINE)["deser4_clock"]
    deser = subcircuits(DESER)["deser4"]
    names = {"XMckn1p", "XMckn1n", "XMckp1p", "XMckp1n", "XMc4p", "XMc4n", "XMnorp1", "XMnorp2", "XMnorn1",
             "XMnorn2", "XMwn1p", "XMwn1n", "XMwp1p", "XMwp1n", "XMldp", "XMldn", "Xwindow"}
    for name in names:
        assert device(spine, name) == device(deser, name)


@pytest.mark.parametrize("register", ["shift", "word"])
def test_register_gates_match_deser4_dff(register):
    cells = subcircuits(DESER)
    spine = subcircuits(SPINE)["deser4_clock"]
    flip_flops = [words for words in cells["deser4"] if re.fullmatch(rf"X{register}\d", words[0])]
    assert len(flip_flops) == 4
    for gate in ("t1n", "t1p", "t2n", "t2p", "t3n", "t3p", "t4n", "t4p"):
        kept = device(spine, f"XM{register}_{gate}")
        assert size(kept) == size(device(cells["deser4_dff"], f"XM{gate}"))
        assert parameters(kept)["m"] == str(len(flip_flops))
        # source and drain at one rail
        assert kept[1] == kept[3] and kept[1] in ("vss", "vddq")


def test_register_gates_sit_on_the_clock_phase_deser4_gives_them():
    # the shift register's cp is clkn and the word register's clkp; t1n, t2p, t3p and t4n take cn
    spine = subcircuits(SPINE)["deser4_clock"]
    for register, cp, cn in (("shift", "clkn", "clkp"), ("word", "clkp", "clkn")):
        for gate in ("t1n", "t2p", "t3p", "t4n"):
            assert device(spine, f"XM{register}_{gate}")[2] == cn
        for gate in ("t1p", "t2n", "t3n", "t4p"):
            assert device(spine, f"XM{register}_{gate}")[2] == cp


def test_selector_gates_match_deser4_mux():
    cells = subcircuits(DESER)
    spine = subcircuits(SPINE)["deser4_clock"]
    selectors = [words for words in cells["deser4"] if re.fullmatch(r"Xsel\d", words[0])]
    for gate in ("an", "ap", "bn", "bp"):
        kept = device(spine, f"XMsel_{gate}")
        assert size(kept) == size(device(cells["deser4_mux"], f"XM{gate}"))
        assert parameters(kept)["m"] == str(len(selectors))


def test_spine_has_seven_receivers_and_four_sections_a_side():
    spine = subcircuits(SPINE)["clock_spine"]
    receivers = [words for words in spine if words[-1] == "rx_clock_load"]
    sections = [words for words in spine if words[-1] == "spine_section"]
    assert len(receivers) == 7
    assert len(sections) == 4 * 2 * 4
    # each line runs four sections out to its far port
    for net in ("ck", "ckb", "ck2", "ck4"):
        assert any(words[2] == f"far_{net}" for words in sections)
