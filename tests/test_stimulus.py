"""Bench stimulus tests"""

import json

from benches import stimulus


def test_committed_files_match_the_generator(tmp_path):
    stimulus.main(["--out", str(tmp_path)])
    for name in ("row_search.stim.spice", "macro_write_search.stim.spice", "macro_write_search.json",
                 "macro_random_search.stim.spice", "macro_random_search.json"):
        assert (tmp_path / name).read_text() == (stimulus.Path(stimulus.__file__).parent / name).read_text(), name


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
