"""Bench stimulus tests"""

import json
import re

from benches import stimulus

BENCHES = stimulus.Path(stimulus.__file__).parent
CELLS = BENCHES.parent / "cells"
CASES = stimulus.CASES
EXTRACTED = BENCHES.parent / "build" / "extracted" / "ml_row.spice"


def ic_instances(text, prefix):
    """The row instances that the storage .ic of a stimulus file reach, below a prefix."""
    return set(re.findall(rf"\.ic v\({re.escape(prefix)}(x\w+)\.xp\d[._]q[01]\)", text))


def ml_row_instances(text):
    return set(re.findall(r"(?m)^(x\w+) .* ml_row$", text))


def test_committed_files_match_the_generator(tmp_path):
    stimulus.main(["--out", str(tmp_path)])
    for name in ("row_search.stim.spice", "row_search_core.stim.spice", "macro_write_search.stim.spice", "macro_write_search.json",
                 "macro_random_search.stim.spice", "macro_random_search.json"):
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


def test_cam_model_picks_the_lowest_valid_address():
    model = stimulus.Cam([7] * 16)
    assert model.search(7) == (0, 0)
    model.write(9, 5)
    model.write(4, 5)
    assert model.search(5) == (1, 4)
    model.write(4, 6)
    assert model.search(5) == (1, 9)


def test_write_search_plan_covers_its_cases():
    cycles, contents, unwritten = stimulus.write_search_plan()
    table = stimulus.sequence(cycles, contents, unwritten)
    writes = [entry for entry in table if entry["kind"] == "write"]
    first = {}
    for entry in writes:
        first.setdefault(entry["address"], entry["word"])
    assert all(contents[row] == ~word & stimulus.MASK for row, word in first.items())
    assert [entry["unwritten_row"] for entry in table if "unwritten_row" in entry] == unwritten
    assert all(entry["hit"] == 0 for entry in table if "unwritten_row" in entry)
    duplicate = [entry for entry in table if entry["kind"] == "search" and entry["word"] == first[5]]
    assert duplicate and duplicate[0]["addr"] == 5 and first[10] == first[5]
    assert first[9] == ~first[8] & stimulus.MASK
    rewrite = [index for index, entry in enumerate(table) if entry["kind"] == "write" and entry["address"] == 2][-1]
    assert table[rewrite - 1]["hit"] == 1
    assert (table[rewrite + 1]["hit"], table[rewrite + 2]["hit"], table[rewrite + 2]["addr"]) == (0, 1, 2)
    near = [entry for entry in table if entry["kind"] == "search" and entry["word"] == first[6] ^ 0x8000]
    assert near and near[0]["hit"] == 0


def test_random_plan_has_24_unbroken_searches():
    cycles, contents, _ = stimulus.random_search_plan()
    kinds = [kind for kind, _, _ in cycles]
    assert kinds.count("search") == 24
    first = kinds.index("search")
    assert kinds[first:first + 24] == ["search"] * 24
    assert json.loads(json.dumps(stimulus.sequence(cycles, contents)))


def test_row_search_keys_pick_one_row_each():
    words = stimulus.row_search_words()
    print("row search words:", [f"{word:#06x}" for word in words])
    assert [row for row, word in enumerate(words) if word == stimulus.FIRST_KEY] == [stimulus.ROW_MISSED]
    assert [row for row, word in enumerate(words) if word == stimulus.ROW_KEY] == [stimulus.ROW_MATCHED]
    assert stimulus.ROW_MISSED not in range(14) and stimulus.ROW_MATCHED not in range(14)
    slow = words[stimulus.ROW_SLOW_MISS]
    assert slow ^ stimulus.ROW_KEY == 0x4000 and slow != stimulus.FIRST_KEY


def test_row_search_ic_reach_the_deck_s_own_rows():
    """signoff rewrites a path for the extracted row only where it starts at a row instance in the deck itself."""
    reached = ic_instances((CASES / "row_search.stim.spice").read_text(), "")
    print("row_search .ic reach", sorted(reached))
    assert reached == {"xr13", "xr14", "xr15", "xrep"}
    assert reached <= ml_row_instances((BENCHES / "row_search.sp").read_text())


def test_core_stimulus_ic_reach_every_row_and_the_replica():
    rows = ml_row_instances((CELLS / "cam_core.spice").read_text())
    assert rows == {f"xr{row}" for row in range(16)} | {"xrep"}
    assert ic_instances((CASES / "row_search_core.stim.spice").read_text(), "xcore.") == rows
    for name in ("macro_write_search", "macro_random_search"):
        text = (CASES / f"{name}.stim.spice").read_text()
        print(name, "reaches", len(ic_instances(text, "xdut.xcore.")), "rows")
        assert ic_instances(text, "xdut.xcore.") == rows


def test_replica_far_cell_holds_a_one():
    lines = stimulus.storage_ic("", stimulus.REPLICA, stimulus.REPLICA_WORD)
    assert ".ic v(xrep.xp7.q1)={vdd} v(xrep.xp7.qb1)=0" in lines
    assert len(lines) == 16


def test_core_stimulus_names_nets_of_the_extracted_row():
    """Rows inside cam_core are not rewritten by signoff, so every .ic there must name a net of the extracted row.

    ngspice ignores an .ic on a missing node without a word. Run make extract first: without the extracted
    netlist this test fails.
    """
    nets = set(re.findall(r"[\w\[\]]+", EXTRACTED.read_text()))
    for name in ("macro_write_search", "macro_random_search", "row_search_core"):
        text = (CASES / f"{name}.stim.spice").read_text()
        found = re.findall(r"\.ic v\((?:xdut\.)?xcore\.x\w+\.(\w+)\)", text) + re.findall(r"v\((?:xdut\.)?xcore\.x\w+\.(\w+)\)=", text)
        print(name, len(set(found)), "storage nets")
        assert len(set(found)) == 32
        assert set(found) <= nets, sorted(set(found) - nets)


def test_deck_rows_keep_the_schematic_path():
    """signoff rewrites these itself, because they start at a row instance in row_search.sp."""
    assert ".ic v(xr15.xp7.q1)" in (CASES / "row_search.stim.spice").read_text()
