import importlib.util
import os
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "tech" / "sky130" / "characterise.py"
TABLE = ROOT / "tech" / "sky130" / "devices.toml"
EXCERPT = ROOT / "tests" / "cases" / "magic_extract.tech"
KIT_TECH = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.tech/magic/sky130A.tech")


def load_script():
    spec = importlib.util.spec_from_file_location("characterise", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


characterise = load_script()


def parse(path):
    return characterise.wiring_coefficients(path, path.name)


def edited(tmp_path, old, new):
    text = EXCERPT.read_text()
    assert old in text
    path = tmp_path / "edited.tech"
    path.write_text(text.replace(old, new, 1))
    return path


# EXCERPT
def test_excerpt_gives_its_known_values():
    wiring = parse(EXCERPT)
    assert wiring["source"] == "magic_extract.tech, extract style ngspice()"
    assert wiring["halo_um"] == 8.0
    assert wiring["planes"] == {"diff": 2, "gate": 2, "poly": 2, "li1": 3, "met1": 4, "met2": 5, "met3": 6}
    assert wiring["layers"]["met1"] == {"area_af_per_um2": 25.78, "perimeter_af_per_um": 40.57,
                                        "sidewall_af_per_um": 44.0, "sidewall_offset_um": 0.25}
    assert wiring["layers"]["poly"]["sidewall_offset_um"] == 0.0
    assert wiring["layers"]["li1"]["area_af_per_um2"] == 36.99
    assert len(wiring["overlaps"]) == 18 and len(wiring["fringes"]) == 29

    overlaps = {(entry["top"], entry["bottom"]): entry["af_per_um2"] for entry in wiring["overlaps"]}
    assert overlaps["met2", "met1"] == 133.86
    assert overlaps["li1", "gate"] == overlaps["li1", "poly"] == 94.16
    # the first overlap of a pair holds, as in Magic
    assert overlaps["met3", "gate"] == 14.2
    fringes = [entry["af_per_um"] for entry in wiring["fringes"] if (entry["edge"], entry["onto"]) == ("met3", "gate")]
    assert fringes == [42.25, 43.53]


def test_excerpt_written_and_read_back_passes_the_table_check(tmp_path):
    wiring = parse(EXCERPT)
    text = "\n".join(characterise.wiring_lines(wiring)) + "\n"
    read = tomllib.loads(text)["wiring"]
    characterise.check_schema(read, characterise.SCHEMA["wiring"], "wiring")
    characterise.check_wiring(read, "excerpt")
    assert read["layers"] == wiring["layers"] and read["overlaps"] == wiring["overlaps"]


@pytest.mark.parametrize("old, new", [
    ("defaultareacap     allm1 metal1 25.78", "defaultareacap     allm1 metal1 25.7.8"),
    ("defaultoverlap     allm2 metal2 allm1 metal1 133.86", "defaultoverlap     allm2 metal2 allm1 133.86"),
    ("defaultsidewall    allm1 metal1 44	0.25", "defaultsidewall    allm1 metal1 44	-0.25"),
    ("defaultperimeter   allm2 metal2 37.76\n", ""),
    ("defaultoverlap     allli locali allactivenonfet active 55.3", "defaultoverlap     allli locali ndiff active 55.3"),
    ("units	microns", "units	lambda"),
    ("sidehalo 8\n", ""),
    ("planeorder metal2 	5\n", ""),
])
def test_a_garbled_or_incomplete_section_fails(tmp_path, old, new):
    with pytest.raises(characterise.CharacteriseError):
        parse(edited(tmp_path, old, new))


def test_a_missing_section_fails(tmp_path):
    path = tmp_path / "no_extract.tech"
    path.write_text(EXCERPT.read_text().replace("\nextract\n", "\ncifoutput\n"))
    with pytest.raises(characterise.CharacteriseError, match="no extract section"):
        parse(path)
    with pytest.raises(characterise.CharacteriseError):
        parse(tmp_path / "absent.tech")


def test_the_table_reader_rejects_a_missing_overlap(tmp_path):
    entry = '[[wiring.overlaps]]\ntop = "met2"\nbottom = "met1"\naf_per_um2 = 133.86\n\n'
    text = TABLE.read_text()
    assert entry in text
    path = tmp_path / "devices.toml"
    path.write_text(text.replace(entry, ""))
    with pytest.raises(characterise.TableError, match="no overlap of met2 over met1"):
        characterise.read_table(path)


# KIT
def test_committed_table_holds_the_kits_coefficients():
    assert KIT_TECH.is_file(), f"the kit's Magic technology file {KIT_TECH} is missing"
    kit = characterise.wiring_coefficients(KIT_TECH, f"$PDK_ROOT/{characterise.MAGIC_TECH}")
    assert characterise.read_table(TABLE)["wiring"] == kit
