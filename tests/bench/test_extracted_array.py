# vm netlist with the extracted array

import pytest

import extracted_array

SCHEMATIC = """* vm_unit netlist
.subckt vm_unit inp inn vss
Xpair a inp b vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends vm_unit

* vm_dummy netlist
.subckt vm_dummy vss
.ends vm_dummy

* vm_array netlist
.subckt vm_array ph0 ph180 vss
Xu0 ph0 ph180 vss vm_unit
Xd0 vss vm_dummy
.ends vm_array

* vm netlist
.subckt vm inp inn vss
Xarray inp inn vss vm_array
.ends vm
"""

EXTRACTED = """* vm_array, extracted by Magic
.subckt vm_array ph0 ph180 vss
X0 a ph0 b vss sg13_lv_nmos w=1u l=0.13u
C0 ph0 vss 1.5f
.ends
"""


def write(tmp_path, schematic=SCHEMATIC, extracted=EXTRACTED):
    """Write both netlists and return the arguments of a run"""
    (tmp_path / "vm.spice").write_text(schematic)
    (tmp_path / "vm_array.spice").write_text(extracted)
    return ["--schematic", str(tmp_path / "vm.spice"), "--extracted", str(tmp_path / "vm_array.spice"), "--out", str(tmp_path / "out.spice")]


def test_array_is_replaced_and_its_tiles_dropped(tmp_path):
    assert extracted_array.main(write(tmp_path)) == 0
    text = (tmp_path / "out.spice").read_text()
    print(text)
    assert "C0 ph0 vss 1.5f" in text
    assert "Xu0" not in text and ".subckt vm_unit" not in text and ".subckt vm_dummy" not in text
    assert text.index(".subckt vm_array") < text.index(".subckt vm ")


def test_missing_file_fails(tmp_path, capsys):
    arguments = write(tmp_path)
    (tmp_path / "vm_array.spice").unlink()
    assert extracted_array.main(arguments) == 1
    assert "vm_array.spice: no such file" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("extracted, says", [
    (EXTRACTED.replace("vm_array", "vm_other"), "no .subckt vm_array"),
    (EXTRACTED.replace("ph0 ph180 vss", "ph180 ph0 vss", 1), "they differ from port 1"),
    (EXTRACTED.replace("ph0 ph180 vss", "ph0 ph180", 1), "has 2 ports"),
    (EXTRACTED.replace(".ends\n", ""), "has no .ends"),
    (".include models.lib\n" + EXTRACTED, "lies outside every .subckt"),
])
def test_garbled_extraction_fails(tmp_path, capsys, extracted, says):
    assert extracted_array.main(write(tmp_path, extracted=extracted)) == 1
    error = capsys.readouterr().err
    print(error)
    assert says in error
    assert not (tmp_path / "out.spice").exists()


def test_cells_of_a_hierarchical_extraction_are_kept(tmp_path):
    unit = ".subckt vm_unit inp inn vss\nX0 a inp b vss sg13_lv_nmos w=1u l=0.13u\n.ends\n"
    array = EXTRACTED.replace("C0 ph0 vss 1.5f", "Xu0 ph0 ph180 vss vm_unit")
    assert extracted_array.main(write(tmp_path, extracted=unit + array)) == 0
    text = (tmp_path / "out.spice").read_text()
    print(text)
    assert text.count(".subckt vm_unit") == 1 and "X0 a inp b vss" in text
    assert ".subckt vm_dummy" not in text


def test_instance_of_an_undefined_cell_fails(tmp_path, capsys):
    array = EXTRACTED.replace("C0 ph0 vss 1.5f", "Xu0 ph0 ph180 vss vm_unit")
    assert extracted_array.main(write(tmp_path, extracted=array)) == 1
    assert "places vm_unit, which no .subckt defines" in capsys.readouterr().err
