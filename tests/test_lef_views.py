"""LEF view (issue 4): committed LEF = regenerated; LEF pins = layout pin shapes; structure; each
check shown to catch a damaged copy."""
import re
import shutil
from pathlib import Path

import pytest

from lodechain.cells import CELLS
from lodechain.geometry import write_gds
from lodechain.jobs import run_tool
from lodechain.rules import kit_file
from lodechain.template import ROW_H, SITE_W
from lodechain.views import lef as L

REPO = Path(__file__).resolve().parents[1]
COMMITTED = REPO / "views" / "lef" / L.LIBRARY_LEF


@pytest.fixture(scope="module")
def lef_text():
    return COMMITTED.read_text()


@pytest.fixture(scope="module")
def gds(tmp_path_factory, cells):
    out = tmp_path_factory.mktemp("lefgds")
    return {n: write_gds(out / f"{n}.gds", c) for n, c in cells.items()}


def first_signal_pin(text):
    """(macro, pin, the RECT line) of the first signal pin in the file."""
    m = re.search(r"MACRO (\S+).*?PIN (\S+)\s+DIRECTION (?:INPUT|OUTPUT).*?(RECT [^;]+;)", text, re.S)
    return m.group(1), m.group(2), m.group(3)


def moved(rect_line, dx):
    v = [float(x) for x in rect_line.split()[1:5]]
    return "RECT " + " ".join(f"{a:.3f}" for a in (v[0] + dx, v[1], v[2] + dx, v[3])) + " ;"


def test_committed_lef_is_regenerated(lef_text, cells):
    fresh = L.library(list(cells.values()))
    assert fresh == lef_text, "views/lef/lode.lef is stale: python -m lodechain.views.lef views/lef/lode.lef"


def test_every_cell_has_a_macro(lef_text):
    assert set(L.parse_lef(lef_text)) - {""} == set(CELLS)


def test_lef_pins_equal_layout_pin_shapes(lef_text, gds):
    assert L.compare_with_layout(lef_text, gds) == []


def test_damaged_lef_pin_moved_off_its_shape_is_caught(lef_text, gds):
    cell, pin, rect = first_signal_pin(lef_text)
    damaged = lef_text.replace(rect, moved(rect, SITE_W), 1)
    errs = L.compare_with_layout(damaged, gds)
    assert any(e.startswith(f"{cell}: pin {pin} ") for e in errs), errs


def test_damaged_lef_pin_missing_or_size_wrong_is_caught(lef_text, gds):
    cell, pin, _ = first_signal_pin(lef_text)
    no_pin = re.sub(rf"(MACRO {cell}\n.*?)  PIN {pin}\n.*?  END {pin}\n", r"\1", lef_text, count=1, flags=re.S)
    assert any("LEF pins" in e for e in L.compare_with_layout(no_pin, gds))
    start = lef_text.index(f"MACRO {cell}\n")
    end = lef_text.index(f"END {cell}\n", start)
    block = lef_text[start:end]
    w = L.parse_lef(lef_text)[cell]["size"][0]
    bad_size = lef_text[:start] + block.replace(f"SIZE {w:.3f} BY", f"SIZE {w + SITE_W:.3f} BY", 1) + lef_text[end:]
    assert any("SIZE" in e for e in L.compare_with_layout(bad_size, gds))


def test_layout_pin_without_label_is_an_error(tmp_path, gds):
    import klayout.db as kdb
    from lodechain.rules import layer
    src = gds["lode_inv_1"]
    ly = kdb.Layout()
    ly.read(str(src))
    ly.cell("lode_inv_1").shapes(ly.find_layer(*layer("Metal1.pin"))).insert(kdb.Box(0, 2000, 160, 2500))
    bad = tmp_path / "bad.gds"
    ly.write(str(bad))
    with pytest.raises(L.LefError, match="labels none"):
        L.layout_pins(bad, "lode_inv_1")


def test_site_sizes_power_pins_and_classes(lef_text):
    lef = L.parse_lef(lef_text)
    assert lef[""]["sites"] == {L.SITE_NAME: (SITE_W, ROW_H)}
    for name, m in lef.items():
        if not name:
            continue
        assert m["site"] == L.SITE_NAME and m["symmetry"] == "X Y"
        assert m["size"][1] == ROW_H
        assert abs(m["size"][0] / SITE_W - round(m["size"][0] / SITE_W)) < 1e-6
        assert m["class"] == L.macro_class(name)
        assert (m["pins"]["VDD"]["use"], m["pins"]["VDD"]["shape"]) == ("POWER", "ABUTMENT")
        assert (m["pins"]["VSS"]["use"], m["pins"]["VSS"]["shape"]) == ("GROUND", "ABUTMENT")
        for net, p in m["pins"].items():
            assert p["direction"] == L.pin_directions(name)[net]
        if "VDDH" in L.pin_directions(name):   # the 3.3 V supply of the level shifters
            assert m["pins"]["VDDH"]["use"] == "POWER"
            assert set(m["pins"]["VDDH"]["rects"]) == {"Metal3"}
    assert any("VDDH" in m["pins"] for m in lef.values() if m.get("pins")), "no cell with a VDDH pin"


def test_signal_pins_on_metal2_tracks(lef_text):
    assert L.off_track_pins(lef_text) == []
    cell, pin, rect = first_signal_pin(lef_text)
    # damaged: the pin shifted by half a site lies between two tracks (all our pins are narrower than a site)
    damaged = lef_text.replace(rect, moved(rect, SITE_W / 2), 1)
    assert f"{cell}/{pin}" in L.off_track_pins(damaged)


def _openroad_read(tmp_path, lef: Path) -> str:
    tcl = tmp_path / "read.tcl"
    tcl.write_text(f"read_lef {kit_file('libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef')}\nread_lef {lef}\n")
    p = run_tool(["openroad", "-exit", "-no_init", "-no_splash", str(tcl)], capture_output=True, text=True)
    return p.stdout + p.stderr


def test_openroad_reads_the_lef_cleanly(tmp_path, lef_text):
    assert shutil.which("openroad"), "OpenROAD is needed for this check"
    out = _openroad_read(tmp_path, COMMITTED)
    assert "[ERROR" not in out and "[WARNING" not in out, out
    assert re.search(rf"created {len(CELLS)} library cells", out), out
    bad = tmp_path / "bad.lef"
    bad.write_text(lef_text.replace("LAYER Metal1 ;", "LAYER Metal9 ;", 1))
    out = _openroad_read(tmp_path, bad)
    assert "Metal9" in out and ("[ERROR" in out or "[WARNING" in out), out


TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


def test_every_signal_pin_has_a_router_access_point(tmp_path):
    """OpenROAD's detailed-router pin access on every cell in all four row orientations, abutted."""
    missing, log = L.drt_pin_access(kit_file(TECH_LEF), COMMITTED, tmp_path)
    assert missing == [], missing
    assert "LODE_DONE" in log


def test_damaged_pin_without_access_is_caught(tmp_path, lef_text):
    # damaged: Metal2 obstruction over the whole of one cell (its pins cannot be reached from Metal2)
    cell, pin, _ = first_signal_pin(lef_text)
    m = L.parse_lef(lef_text)[cell]
    w = m["size"][0]
    start = lef_text.index(f"MACRO {cell}\n")
    obs = lef_text.index("  OBS\n", start)
    damaged = lef_text[:obs] + f"  OBS\n    LAYER Metal2 ;\n      RECT 0.000 0.000 {w:.3f} {ROW_H:.3f} ;\n" + \
        lef_text[obs + len("  OBS\n"):]
    bad = tmp_path / "bad.lef"
    bad.write_text(damaged)
    missing, _ = L.drt_pin_access(kit_file(TECH_LEF), bad, tmp_path / "run", cells=[cell])
    assert f"{cell}/{pin}" in missing, missing
