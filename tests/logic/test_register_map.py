"""Register map against the register file"""

import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import registers  # noqa: E402

SOURCE = ROOT / "logic" / "registers.sv"
DOCUMENT = ROOT / "logic" / "registers.md"
ROW = re.compile(r"^\| (0x[0-9A-Fa-f]+) \| `(\w+)` \| (\d+)(?::(\d+))? \| (\d+|-) \| (read/write|read) \| (.+) \|$")


def written_fields(text):
    """{field: (address, lsb, width)} from the write case of the register file."""
    body = text[text.index("case (command[22:16])"):]
    body = body[:body.index("endcase")]
    fields = {}
    address = None
    for line in body.splitlines():
        label = re.match(r"\s*7'h([0-9A-Fa-f]+):", line)
        if label:
            address = int(label.group(1), 16)
        for name, msb, lsb in re.findall(r"(\w+)\s*<=\s*command\[(\d+)(?::(\d+))?\]", line):
            low = int(lsb) if lsb else int(msb)
            fields[name] = (address, low, int(msb) - low + 1)
    return fields


def reset_values(text):
    """{field: reset value} from the reset branch of the write process."""
    block = text[text.index("Write on the 24th bit"):]
    block = block[block.index("if (!resetb) begin"):block.index("end else if")]
    return {name: int(value, 2 if base == "b" else 10)
            for name, base, value in re.findall(r"(\w+)\s*<=\s*\d+'([bd])(\d+);", block)}


@pytest.fixture(scope="module")
def text():
    return SOURCE.read_text()


def test_every_writable_field_matches(text):
    fields = written_fields(text)
    resets = reset_values(text)
    writable = [f for f in registers.FIELDS if f.writable]
    assert len(fields) == len(writable)
    for field in writable:
        print(f"checking {field.name}")
        assert fields[field.name] == (field.address, field.lsb, field.width)
        assert resets[field.name] == field.reset


def test_parser_sees_a_moved_field(text):
    moved = text.replace("stored_bank <= command[14:9]", "stored_bank <= command[15:10]")
    assert moved != text
    assert written_fields(moved)["stored_bank"] != (0x02, 9, 6)


def test_frame_layout():
    assert registers.frame(True, 0x11) == (1 << 23) | (0x11 << 16)
    assert registers.frame(False, 0x02, (45 << 9) | 300) == (0x02 << 16) | (45 << 9) | 300
    with pytest.raises(ValueError):
        registers.frame(False, 128, 0)
    with pytest.raises(ValueError):
        registers.frame(False, 1, 1 << 16)


def test_reset_word_and_masks():
    assert registers.reset_word(0x02) == (32 << 9) | 256
    assert registers.reset_word(0x03) == (4 << 8) | 26
    assert registers.field("stored_bank").mask == 0x3F << 9


def test_unknown_field_fails():
    with pytest.raises(KeyError):
        registers.field("stored_banks")


def test_fields_do_not_overlap():
    for address in {f.address for f in registers.FIELDS}:
        used = 0
        for field in (f for f in registers.FIELDS if f.address == address):
            assert used & field.mask == 0, field.name
            used |= field.mask
            assert field.lsb + field.width <= 16


def document_errors(text):
    """Differences between the register table of the user guide and the map."""
    errors = []
    listed = set()
    for line in text.splitlines():
        if not line.startswith("| 0x"):
            continue
        match = ROW.match(line)
        if not match:
            raise ValueError(f"unreadable register row: {line!r}")
        address, name, msb, lsb, reset, access, meaning = match.groups()
        low = int(lsb) if lsb else int(msb)
        if name not in registers.BY_NAME:
            errors.append(f"{name} is not in the map")
            continue
        listed.add(name)
        field = registers.field(name)
        if (int(address, 16), low, int(msb) - low + 1) != (field.address, field.lsb, field.width):
            errors.append(f"{name} sits elsewhere in the map")
        if (access == "read/write") != field.writable:
            errors.append(f"{name} has another access in the map")
        if field.writable and (reset == "-" or int(reset) != field.reset):
            errors.append(f"{name} resets to {reset} in the table, {field.reset} in the map")
        if meaning.replace("`", "") != field.meaning:
            errors.append(f"{name} is described differently")
    errors += [f"{field.name} is missing from the table" for field in registers.FIELDS if field.name not in listed]
    return errors


@pytest.fixture(scope="module")
def document():
    return DOCUMENT.read_text()


def test_document_matches_the_map(document):
    assert document_errors(document) == []


def test_document_check_sees_a_changed_reset(document):
    changed = document.replace("| `lock_offset` | 5:0 | 10 |", "| `lock_offset` | 5:0 | 12 |")
    assert changed != document
    assert any("lock_offset" in error for error in document_errors(changed))


def test_document_check_sees_a_missing_row(document):
    shorter = "\n".join(line for line in document.splitlines() if "`dither`" not in line)
    assert any("dither is missing" in error for error in document_errors(shorter))


def test_document_check_rejects_a_garbled_row(document):
    with pytest.raises(ValueError):
        document_errors(document + "\n| 0x0B | lock_window | 3:0 |\n")
