import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import abstract  # noqa: E402

CASE = ROOT / "tests" / "cases" / "abstract.lef"
SCRIPT = ROOT / "tools" / "abstract.py"
CASE_SIZE = (20000, 10000)


def edited(tmp_path, *pairs):
    """The case with each (old, new) pair replaced once, read back."""
    text = CASE.read_text()
    for old, new in zip(pairs[::2], pairs[1::2]):
        assert old in text, old
        text = text.replace(old, new, 1)
    path = tmp_path / "edited.lef"
    path.write_text(text)
    return abstract.read(path)


def renamed(macro):
    return CASE.read_text().replace("MACRO vetsample\n", f"MACRO {macro}\n", 1).replace(
        "END vetsample\n", f"END {macro}\n", 1)


def problems_of(tmp_path, *pairs):
    return abstract.problems(edited(tmp_path, *pairs), gds_size=CASE_SIZE)


# the built abstract of the top cell

def test_built_abstract_has_the_ports_on_its_edge_and_obstruction_elsewhere():
    lef = ROOT / "build" / "lef" / "vetsample.lef"
    gds = ROOT / "build" / "gds" / "vetsample.gds"
    built = abstract.read(lef)
    assert built.macro == "vetsample"
    assert abstract.problems(built, gds_size=abstract.gds_outline(gds)) == []


def test_built_pd_abstract_has_its_nine_ports_on_its_edge():
    lef = ROOT / "build" / "lef" / "vetsample_pd.lef"
    gds = ROOT / "build" / "gds" / "vetsample_pd.gds"
    built = abstract.read(lef)
    assert built.macro == "vetsample_pd"
    assert abstract.problems(built, abstract.PD_PORTS, gds_size=abstract.gds_outline(gds)) == []
    assert len(built.pins) == 9


def test_single_ended_abstract_fails_the_pd_port_table():
    built = abstract.read(ROOT / "build" / "lef" / "vetsample.lef")
    found = abstract.problems(built, abstract.PD_PORTS)
    assert "pin vin is not a port" in found
    assert "port voutn has no pin" in found


# a case with a known answer

def test_case_passes():
    case = abstract.read(CASE)
    assert abstract.problems(case, gds_size=CASE_SIZE) == []
    assert case.size == CASE_SIZE
    assert set(case.pins) == set(abstract.PORTS)


def test_extra_pin_is_caught(tmp_path):
    extra = ("  PIN hold1\n    DIRECTION INOUT ;\n    USE ANALOG ;\n    PORT\n      LAYER met2 ;\n"
             "        RECT 19.400 9.000 20.000 9.300 ;\n    END\n  END hold1\n  OBS\n")
    found = problems_of(tmp_path, "  OBS\n", extra)
    assert found == ["pin hold1 is not a port"]


def test_missing_port_is_caught(tmp_path):
    text = CASE.read_text()
    start, end = text.index("  PIN iref\n"), text.index("  END iref\n") + len("  END iref\n")
    path = tmp_path / "edited.lef"
    path.write_text(text[:start] + text[end:])
    assert "port iref has no pin" in abstract.problems(abstract.read(path), gds_size=CASE_SIZE)


def test_pin_walled_in_from_the_edge_is_caught(tmp_path):
    found = problems_of(tmp_path, "RECT 0.000 6.000 0.600 6.300 ;", "RECT 0.150 6.000 0.750 6.300 ;",
                        "RECT 0.000 6.500 0.800 6.800 ;",
                        "RECT 0.000 6.500 0.800 6.800 ;\n        RECT 0.000 5.800 0.150 6.500 ;")
    assert found == ["pin vin has no shape on the outline's edge free of met2 obstruction"]


def test_pin_under_obstruction_of_its_layer_is_caught(tmp_path):
    found = problems_of(tmp_path, "RECT 19.200 5.500 20.000 10.000 ;", "RECT 19.200 5.100 20.000 10.000 ;")
    assert found == ["pin vout has no shape on the outline's edge free of met2 obstruction"]


def test_obstruction_of_another_layer_over_a_pin_is_allowed(tmp_path):
    # met3 already covers every pin of the case
    assert problems_of(tmp_path, "SIZE 20.000 BY 10.000 ;", "SIZE 20.000 BY 10.000 ;") == []


def test_missing_met5_obstruction_is_caught(tmp_path):
    found = problems_of(tmp_path, "      LAYER met5 ;\n        RECT 0.000 0.000 20.000 10.000 ;\n", "")
    assert found == ["met5 is open over 200 um2 (first near 0, 0 um)"]


def test_hole_in_an_obstruction_is_caught(tmp_path):
    holed = ("RECT 0.000 0.000 20.000 4.000 ;\n        RECT 0.000 5.000 20.000 10.000 ;\n"
             "        RECT 0.000 4.000 10.000 5.000 ;\n        RECT 11.000 4.000 20.000 5.000 ;")
    text = CASE.read_text()
    met3 = "      LAYER met3 ;\n        RECT 0.000 0.000 20.000 10.000 ;"
    assert met3 in text
    path = tmp_path / "edited.lef"
    path.write_text(text.replace(met3, "      LAYER met3 ;\n        " + holed))
    found = abstract.problems(abstract.read(path), gds_size=CASE_SIZE)
    assert found == ["met3 is open over 1 um2 (first near 10, 4 um)"]


def test_open_area_within_the_pin_halo_is_allowed(tmp_path):
    # the case leaves 0.2 um around each pin; a 0.6 um gap beside vout is too much
    assert problems_of(tmp_path, "RECT 19.200 5.500 20.000 10.000 ;", "RECT 19.200 5.700 20.000 10.000 ;") == []
    found = problems_of(tmp_path, "RECT 19.200 5.500 20.000 10.000 ;", "RECT 19.200 5.900 20.000 10.000 ;")
    assert len(found) == 1 and found[0].startswith("met2 is open over")


def test_wrong_use_and_direction_are_caught(tmp_path):
    found = problems_of(tmp_path, "USE POWER ;", "USE GROUND ;")
    assert found == ["pin vdd has use GROUND, not POWER"]
    found = problems_of(tmp_path, "DIRECTION OUTPUT ;", "DIRECTION INPUT ;")
    assert found == ["pin vout has direction INPUT, not OUTPUT"]


def test_swapped_supply_uses_are_both_caught(tmp_path):
    text = CASE.read_text().replace("USE GROUND", "USE SWAP").replace("USE POWER", "USE GROUND").replace(
        "USE SWAP", "USE POWER")
    path = tmp_path / "edited.lef"
    path.write_text(text)
    found = abstract.problems(abstract.read(path), gds_size=CASE_SIZE)
    assert found == ["pin vdd has use GROUND, not POWER", "pin vss has use POWER, not GROUND"]


def test_origin_off_the_corner_is_caught(tmp_path):
    found = problems_of(tmp_path, "ORIGIN 0.000 0.000 ;", "ORIGIN 0.150 24.900 ;")
    assert found == ["origin at 0.15, 24.9 um, not 0, 0"]


def test_size_twice_the_outline_is_caught(tmp_path):
    found = problems_of(tmp_path, "SIZE 20.000 BY 10.000 ;", "SIZE 40.000 BY 20.000 ;")
    assert found[0] == "size 40 by 20 um, but the GDS outline is 20 by 10 um"
    assert "pin vout has no shape on the outline's edge free of met2 obstruction" in found


def test_pin_on_two_layers_is_caught(tmp_path):
    found = problems_of(tmp_path, "RECT 0.000 9.000 0.600 9.300 ;",
                        "RECT 0.000 9.000 0.600 9.300 ;\n      LAYER met3 ;\n        RECT 0.000 9.000 0.600 9.300 ;")
    assert found == ["pin iref is on 2 layers, not one"]


# inputs that must fail

def test_missing_file_fails(tmp_path):
    with pytest.raises(abstract.AbstractError, match="cannot read"):
        abstract.read(tmp_path / "missing.lef")


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "truncated.lef"
    path.write_text(CASE.read_text()[:CASE.read_text().index("  OBS\n")])
    with pytest.raises(abstract.AbstractError, match="ends before END LIBRARY"):
        abstract.read(path)


@pytest.mark.parametrize("old, new", [
    ("RECT 0.000 7.000 0.600 7.300 ;", "RECT 0.000 7.000 0.600 ;"),
    ("RECT 0.000 7.000 0.600 7.300 ;", "RECT 0.000 7.000 0.6x0 7.300 ;"),
    ("RECT 0.000 7.000 0.600 7.300 ;", "RECT 0.600 7.000 0.000 7.300 ;"),
    ("SIZE 20.000 BY 10.000 ;", "SIZE 20.000 10.000 ;"),
    ("  END vss\n", "  END vdd\n"),
    ("    USE GROUND ;\n", "    USE GROUND ;\n    PROPERTY unknown ;\n"),
])
def test_garbled_line_fails(tmp_path, old, new):
    with pytest.raises(abstract.AbstractError):
        edited(tmp_path, old, new)


def test_command_passes_the_case_and_fails_an_edit(tmp_path):
    good = subprocess.run([sys.executable, str(SCRIPT), str(CASE)], capture_output=True, text=True)
    assert good.returncode == 0, good.stdout + good.stderr
    path = tmp_path / "edited.lef"
    path.write_text(CASE.read_text().replace("      LAYER li1 ;\n        RECT 0.000 0.000 20.000 10.000 ;\n", ""))
    bad = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert bad.returncode == 1
    assert "li1 is open over 200 um2" in bad.stdout


def test_command_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "missing.lef")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "error: cannot read" in result.stdout


@pytest.mark.parametrize("macro, problem", [
    ("vetsample_pd", "port vinp has no pin"),
    ("nomacro", "no port table for macro nomacro"),
])
def test_command_takes_the_port_table_of_the_macro(tmp_path, macro, problem):
    path = tmp_path / f"{macro}.lef"
    path.write_text(renamed(macro))
    bad = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert bad.returncode == 1
    assert problem in bad.stdout
