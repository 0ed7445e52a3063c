import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPICE = ROOT / "spice"
GENERATED = ["iref_loop", "iref_startup", "iref_subtract", "iref_tcdac", "iref_magdac"]
OWN_CELLS = ["iref_loop", "iref_startup", "iref_subtract", "iref_tcdac", "iref_magdac", "iref_out", "iref_enable",
             "iref_core", "iref_macro"]
KIT_DEVICES = {"sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__res_high_po"}


def cards(name):
    lines = (SPICE / f"{name}.spice").read_text().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return joined


def test_generated_netlists_match_their_script(tmp_path):
    subprocess.run([sys.executable, str(SPICE / "arrays.py"), str(tmp_path)], check=True)
    for name in GENERATED:
        assert (tmp_path / f"{name}.spice").read_text() == (SPICE / f"{name}.spice").read_text(), name


def test_every_device_is_a_kit_device_or_one_of_ours():
    for name in OWN_CELLS:
        for card in cards(name):
            head = card.split()[0].lower()
            if head.startswith("."):
                continue
            if head.startswith("x"):
                words = [word for word in card.split() if "=" not in word]
                assert words[-1] in KIT_DEVICES | set(OWN_CELLS), card
            else:
                # only the estimated wire loads of the two levels are plain elements
                assert head.startswith("cw") and name in ("iref_core", "iref_macro"), card


def test_every_mos_has_junction_areas_and_no_multiplier():
    for name in OWN_CELLS:
        for card in cards(name):
            if "fet_g5v0d10v5" in card:
                for key in ("ad", "as", "pd", "ps"):
                    assert re.search(rf"\b{key}=\S+", card), card
            if card.lower().startswith("x"):
                assert not re.search(r"\b(m|mult)=", card.lower()), card


def test_levels_instantiate_and_never_include():
    for name in ("iref_core", "iref_macro"):
        text = (SPICE / f"{name}.spice").read_text().lower()
        assert ".include" not in text and ".lib" not in text


def devices(name):
    found = {}
    for card in cards(name):
        words = card.split()
        if words[0].lower().startswith("x") and "fet_g5v0d10v5" in card:
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            found[words[0].lower()] = (words[1:4], float(sizes["w"]), float(sizes["l"]))
    return found


def test_m7_and_every_dac_leg_share_one_unit():
    subtract = devices("iref_subtract")
    dac = devices("iref_magdac")
    m7 = [size for name, size in subtract.items() if re.fullmatch(r"xm7_\d+", name)]
    legs = [size for name, size in dac.items() if re.fullmatch(r"x(md|mg\d)_\d+", name)]
    assert m7 and legs
    assert {(w, l) for _, w, l in m7 + legs} == {(m7[0][1], m7[0][2])}
    for bit in range(6):
        assert len([name for name in dac if re.fullmatch(rf"xmg{bit}_\d+", name)]) == 1 << bit


def test_tc_legs_are_binary_and_the_probed_devices_exist():
    subtract = devices("iref_subtract")
    tcdac = devices("iref_tcdac")
    unit = {(w, l) for name, (_, w, l) in subtract.items() if re.fullmatch(r"xms_\d+", name)}
    assert len(unit) == 1
    counts = [len([name for name in tcdac if re.fullmatch(rf"xmt{bit}_\d+", name)]) for bit in range(4)]
    assert counts[0] > 0 and counts == [counts[0] << bit for bit in range(4)]
    assert {(w, l) for name, (_, w, l) in tcdac.items() if re.fullmatch(r"xmt\d_\d+", name)} == unit
    assert "xmsc" in subtract and "xmtsw3" in tcdac
    assert [name for name in subtract if re.fullmatch(r"xmm_\d+", name)]
