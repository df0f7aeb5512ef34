import pytest

from lemclk import sampbuf, spice

# each load cell is its cell with every group of fingers drawn as one device
PAIRS = [("ring_stage", "ring_load"), ("out_buf", "out_buf_load")]


def parts(cell):
    """Devices as (nets, model, parameters) and the other elements as (kind, nets, value), by cell."""
    library = sampbuf.subckt_library((spice.CIRCUITS / f"{cell}.sp").read_text())
    header, body = sampbuf.merged_fingers(library)[cell]
    devices, others = [], []
    for line in body:
        words = line.split()
        if words[0][0].lower() == "n":
            devices.append((tuple(words[1:5]), words[5], tuple(sorted(words[6:]))))
        else:
            others.append((words[0][0].lower(), tuple(words[1:3]), words[3]))
    return header.split()[2:], sorted(devices), sorted(others)


@pytest.mark.parametrize("cell, load", PAIRS)
def test_a_load_cell_is_its_cell_with_the_fingers_merged(cell, load):
    assert parts(cell) == parts(load)


@pytest.mark.parametrize("cell, load", PAIRS)
def test_the_cell_has_fingers_and_its_load_cell_none(cell, load):
    def count(name):
        library = sampbuf.subckt_library((spice.CIRCUITS / f"{name}.sp").read_text())
        return sum(1 for line in library[name][1] if line[:1] in "Nn")
    assert count(cell) > count(load)
    library = sampbuf.subckt_library((spice.CIRCUITS / f"{load}.sp").read_text())
    assert sampbuf.merged_fingers(library)[load][1] == library[load][1]


def test_a_changed_size_in_the_load_cell_is_caught(tmp_path, monkeypatch):
    text = (spice.CIRCUITS / "ring_load.sp").read_text().replace("nfin=120", "nfin=119", 1)
    (tmp_path / "ring_load.sp").write_text(text)
    (tmp_path / "ring_stage.sp").write_text((spice.CIRCUITS / "ring_stage.sp").read_text())
    monkeypatch.setattr(spice, "CIRCUITS", tmp_path)
    assert parts("ring_stage") != parts("ring_load")
