"""Platform assembly tests."""


import gdstk
import pytest

from epilay.proof import platform
from epilay.models import timing
from epilay.paths import ROOT

LIBERTY = ROOT / "lib" / f"epilay__{timing.TYPICAL}.lib"
BLOCK_RTL = [ROOT / path for path in platform.RTL]

CELLS = ["inv_1", "tap_1", "fill_1", "conb_1", "buf_2"]
COMMAND = "tapcell -distance 13.92 -tapcell_master tap_1 -endcap_master tap_1"
LIBERTY_HEAD = """library (epilay__tt_025C_1v80) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, "pf");
  leakage_power_unit : "1nW";
  voltage_unit : "1V";
  current_unit : "1mA";
"""


def lef(name: str) -> str:
    return (f'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\nMACRO {name}\n  CLASS CORE ;\n'
            f"  SIZE 0.48 BY 3.33 ;\nEND {name}\n\nEND LIBRARY\n")


def assemble(build, cells, command, flow_home, pdk):
    return platform.assemble(build, cells, command, flow_home, pdk, rtl=[build / "top.v"])


@pytest.fixture
def views(tmp_path):
    """A build folder with a LEF, a Liberty cell and a GDS for each cell, and a kit platform folder."""
    build = tmp_path / "build"
    for folder in ("lef", "lib", "gds"):
        (build / folder).mkdir(parents=True)
    (build / "lef" / "epilay_site.lef").write_text(
        'VERSION 5.7 ;\nSITE epilay_unit\n  CLASS CORE ;\n  SIZE 0.48 BY 3.33 ;\nEND epilay_unit\n\nEND LIBRARY\n')
    for cell in CELLS:
        (build / "lef" / f"{cell}.lef").write_text(lef(cell))
        library, shape = gdstk.Library(), gdstk.Cell(cell)
        shape.add(gdstk.rectangle((0, 0), (0.48, 3.33)))
        library.add(shape)
        library.write_gds(str(build / "gds" / f"{cell}.gds"))
    cells = "".join(f'  cell ("{cell}") {{ area : 1.6; }}\n' for cell in CELLS)
    (build / "lib" / f"epilay__{timing.TYPICAL}.lib").write_text(LIBERTY_HEAD + cells + "}\n")
    (build / "top.v").write_text("module proof_top ();\n  inv_1 first ();\n  buf_2 second ();\nendmodule\n")
    kit = tmp_path / "flow" / "platforms" / "sky130hs"
    (kit / "lef").mkdir(parents=True)
    for name in ("lef/sky130_fd_sc_hs.tlef", "setRC.tcl", "sky130hs.lyt"):
        (kit / name).write_text("# stand-in\n")
    pdk = tmp_path / "pdk" / "sky130A"
    (pdk / "libs.tech" / "klayout" / "tech").mkdir(parents=True)
    (pdk / "libs.tech" / "klayout" / "tech" / "sky130A.map").write_text("li1 NET 67 20\n")
    return build, tmp_path / "flow", pdk


def test_platform_is_written(views):
    build, flow_home, pdk = views
    folder = assemble(build, CELLS, COMMAND, flow_home, pdk)
    merged = (folder / "merged.lef").read_text()
    print(f"platform written to {folder}")
    assert merged.count("MACRO ") == len(CELLS) and "SITE epilay_unit" in merged
    assert merged.count("END LIBRARY") == 1
    assert "tapcell -distance 13.92 -tapcell_master tap_1 -endcap_master tap_1" in (folder / "tapcell.tcl").read_text()
    config = (folder / "config.mk").read_text()
    assert "export PLACE_SITE = epilay_unit" in config and "export MIN_BUF_CELL_AND_PORTS = buf_2 A X" in config
    assert (folder / "setRC.tcl").resolve() == (flow_home / "platforms" / "sky130hs" / "setRC.tcl").resolve()


@pytest.mark.parametrize("folder, cell, what", [("lef", "buf_2", "LEF"), ("gds", "conb_1", "GDS")])
def test_missing_view_is_named(views, folder, cell, what):
    build, flow_home, pdk = views
    path = build / folder / f"{cell}.{folder}"
    path.unlink()
    with pytest.raises(platform.PlatformError, match=f"{what} {path} is missing"):
        assemble(build, CELLS, COMMAND, flow_home, pdk)


def test_missing_liberty_is_named(views):
    build, flow_home, pdk = views
    path = build / "lib" / f"epilay__{timing.TYPICAL}.lib"
    path.unlink()
    with pytest.raises(platform.PlatformError, match=f"Liberty {path} is missing"):
        assemble(build, CELLS, COMMAND, flow_home, pdk)


def test_liberty_without_cells_is_refused(views):
    build, flow_home, pdk = views
    path = build / "lib" / f"epilay__{timing.TYPICAL}.lib"
    path.write_text(LIBERTY_HEAD + "}\n")
    with pytest.raises(platform.PlatformError, match=f"Liberty {path} holds no cell"):
        assemble(build, CELLS, COMMAND, flow_home, pdk)


def test_liberty_missing_one_cell_is_refused(views):
    build, flow_home, pdk = views
    path = build / "lib" / f"epilay__{timing.TYPICAL}.lib"
    path.write_text(path.read_text().replace('  cell ("conb_1") { area : 1.6; }\n', ""))
    with pytest.raises(platform.PlatformError, match="has no cell conb_1"):
        assemble(build, CELLS, COMMAND, flow_home, pdk)


def test_lef_of_another_cell_is_refused(views):
    build, flow_home, pdk = views
    (build / "lef" / "buf_2.lef").write_text(lef("inv_1"))
    with pytest.raises(platform.PlatformError, match="does not define buf_2"):
        assemble(build, CELLS, COMMAND, flow_home, pdk)


def test_garbled_gds_is_refused(views):
    build, flow_home, pdk = views
    (build / "gds" / "inv_1.gds").write_bytes(b"not a stream file")
    with pytest.raises(platform.PlatformError, match="cannot be read"):
        assemble(build, CELLS, COMMAND, flow_home, pdk)


def test_flow_without_a_buffer_is_refused(views):
    build, flow_home, pdk = views
    with pytest.raises(platform.PlatformError, match="buf_2, which is not a library cell"):
        assemble(build, [cell for cell in CELLS if cell != "buf_2"], COMMAND, flow_home, pdk)


def test_missing_kit_platform_is_named(views, tmp_path):
    build, _, pdk = views
    with pytest.raises(platform.PlatformError, match="kit platform file .* is missing"):
        assemble(build, CELLS, COMMAND, tmp_path / "nokit", pdk)


def test_missing_layer_map_is_named(views):
    build, flow_home, pdk = views
    path = pdk / "libs.tech" / "klayout" / "tech" / "sky130A.map"
    path.unlink()
    with pytest.raises(platform.PlatformError, match=f"kit platform file {path} is missing"):
        assemble(build, CELLS, COMMAND, flow_home, pdk)


def test_block_rtl_uses_only_liberty_cells():
    print(f"checking {', '.join(path.name for path in BLOCK_RTL)} against {LIBERTY.name}")
    platform.check_rtl(BLOCK_RTL, LIBERTY)


def test_misspelled_slice_cell_is_named(tmp_path):
    top = tmp_path / "proof_top.v"
    text = (ROOT / "rtl" / "proof_top.v").read_text()
    assert "gdi_or2_1  slice_or" in text
    top.write_text(text.replace("gdi_or2_1  slice_or", "gdi_orr2_1 slice_or"))
    with pytest.raises(platform.PlatformError, match="proof_top instantiates gdi_orr2_1 as slice_or, and "
                                                     "epilay__tt_025C_1v80.lib has no such cell"):
        platform.check_rtl([BLOCK_RTL[0], top], LIBERTY)


def test_slice_cell_outside_the_liberty_stops_the_platform(views):
    build, flow_home, pdk = views
    (build / "top.v").write_text("module proof_top ();\n  inv_1 first ();\n  gdi_and2_1 second ();\nendmodule\n")
    with pytest.raises(platform.PlatformError, match="instantiates gdi_and2_1 as second"):
        assemble(build, CELLS, COMMAND, flow_home, pdk)


def test_missing_rtl_is_named(tmp_path):
    with pytest.raises(platform.PlatformError, match="proof_top.v is missing"):
        platform.check_rtl([BLOCK_RTL[0], tmp_path / "proof_top.v"], LIBERTY)


def test_rtl_that_does_not_elaborate_fails(tmp_path):
    top = tmp_path / "proof_top.v"
    top.write_text("module proof_top (;\nendmodule\n")
    with pytest.raises(platform.PlatformError, match="yosys cannot elaborate proof_top"):
        platform.check_rtl([top], LIBERTY)


# the pins of gdi_fa_1, as the library does not hold the cell yet
ADDER_PINS = ROOT / "tests" / "cases" / "techmap" / "gdi_fa_1_pins.lib"


def test_upper_half_maps_its_full_adders_to_gdi_fa_1():
    count = platform.check_adder_map(platform.ADDER_MAP, ADDER_PINS, BLOCK_RTL)
    print(f"{platform.UPPER}: {count} full adders mapped to {platform.ADDER_CELL}, none left as gates")
    # the 4-bit ripple part and the two carry-select chains, each less its half adder at bit 12
    assert count == 7


def test_misspelled_adder_cell_is_named(tmp_path):
    wrong = tmp_path / "cells_adders.v"
    text = platform.ADDER_MAP.read_text()
    assert text.count("gdi_fa_1 fa (") == 1
    wrong.write_text(text.replace("gdi_fa_1 fa (", "gdi_fa_l fa ("))
    with pytest.raises(platform.PlatformError, match="cells_adders.v maps full adders of eahseta16_upper to gdi_fa_l, "
                                                     "and gdi_fa_1_pins.lib has no such cell"):
        platform.check_adder_map(wrong, ADDER_PINS, BLOCK_RTL)


def test_adder_map_that_maps_nothing_is_refused(tmp_path):
    other = tmp_path / "cells_adders.v"
    other.write_text(platform.ADDER_MAP.read_text().replace('techmap_celltype = "$fa"', 'techmap_celltype = "$lut"'))
    with pytest.raises(platform.PlatformError, match="maps no full adder of eahseta16_upper to gdi_fa_1"):
        platform.check_adder_map(other, ADDER_PINS, BLOCK_RTL)


def test_adder_map_that_leaves_a_full_adder_is_refused(tmp_path):
    # a map that takes only the carry from gdi_fa_1 and writes each sum back as gates
    text = platform.ADDER_MAP.read_text()
    instance = "gdi_fa_1 fa (.A(A[i]), .B(B[i]), .CIN(C[i]), .COUT(X[i]), .SUM(Y[i]));"
    assert text.count(instance) == 1
    partial = tmp_path / "cells_adders.v"
    partial.write_text(text.replace(instance, "gdi_fa_1 fa (.A(A[i]), .B(B[i]), .CIN(C[i]), .COUT(X[i]), .SUM());\n"
                                              "                assign Y[i] = A[i] ^ B[i] ^ C[i];"))
    with pytest.raises(platform.PlatformError, match="leaves 7 full adder\\(s\\) of eahseta16_upper as gates"):
        platform.check_adder_map(partial, ADDER_PINS, BLOCK_RTL)


def test_missing_adder_map_is_named(tmp_path):
    with pytest.raises(platform.PlatformError, match="cells_adders.v is missing"):
        platform.check_adder_map(tmp_path / "cells_adders.v", ADDER_PINS, BLOCK_RTL)


def test_garbled_adder_map_fails(tmp_path):
    garbled = tmp_path / "cells_adders.v"
    garbled.write_text(platform.ADDER_MAP.read_text().replace("endmodule", ""))
    with pytest.raises(platform.PlatformError, match="yosys cannot map the full adders of eahseta16_upper"):
        platform.check_adder_map(garbled, ADDER_PINS, BLOCK_RTL)


def test_adder_map_is_set_only_with_gdi_fa_1(views):
    build, flow_home, pdk = views
    folder = assemble(build, CELLS, COMMAND, flow_home, pdk)
    assert "ADDER_MAP_FILE" not in (folder / "config.mk").read_text()
    kit, layer_map = flow_home / "platforms" / "sky130hs", pdk / "libs.tech" / "klayout" / "tech" / "sky130A.map"
    text = platform.config(kit, layer_map, folder / "merged.lef", build / "lib" / "x.lib", [], folder / "tapcell.tcl",
                           platform.ADDER_MAP)
    assert f"export ADDER_MAP_FILE = {platform.ADDER_MAP}" in text
