import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPICE = ROOT / "spice"
GENERATED = ["iref_loop", "iref_startup", "iref_subtract", "iref_tcdac", "iref_magdac"]
OWN_CELLS = ["iref_loop", "iref_startup", "iref_subtract", "iref_tcdac", "iref_magdac", "iref_out",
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
