"""Bench stimulus tests"""

import json
import re

from benches import stimulus

BENCHES = stimulus.Path(stimulus.__file__).parent
CELLS = BENCHES.parent / "cells"
CASES = stimulus.CASES
EXTRACTED = BENCHES.parent / "build" / "extracted" / "cam_core.spice"
CORE_BENCHES = ("macro_write_search", "macro_random_search", "row_search_core", "core_write_search")
# Both nodes of every cell of the sixteen rows, and of the replica's far cell alone
CORE_STORAGE_NODES = 16 * 32 + 2


def ic_instances(text, prefix):
    """The row instances that the storage .ic of a stimulus file reach, below a prefix, in any naming."""
    return set(re.findall(rf"\.ic v\({re.escape(prefix)}(xr\d+|xrep)[._]xp\d[._]q[01]\)", text))


def ml_row_instances(text):
    return set(re.findall(r"(?m)^(x\w+) .* ml_row$", text))


def test_committed_files_match_the_generator(tmp_path):
    stimulus.main(["--out", str(tmp_path)])
    for name in ("row_search.stim.spice", "row_search_core.stim.spice", "macro_write_search.stim.spice", "macro_write_search.json",
                 "macro_random_search.stim.spice", "macro_random_search.json", "core_write_search.stim.spice",
                 "core_write_search.json"):
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


def test_cam_model_picks_the_lowest_valid_address():
    model = stimulus.Cam([7] * 16)
    assert model.search(7) == (0, 0, 0)
    model.write(9, 5)
    model.write(4, 5)
    assert model.search(5) == (1, 4, 0x0210)
    model.write(4, 6)
    assert model.search(5) == (1, 9, 0x0200)


def test_cam_model_takes_masked_bits_as_equal():
    model = stimulus.Cam([0] * 16)
    model.write(2, 0x00F0)
    model.write(6, 0x00F1)
    assert model.search(0x00F0 ^ 0x0100) == (0, 0, 0)
    assert model.search(0x00F0 ^ 0x0100, 0x0100) == (1, 2, 0x0004)
    assert model.search(0x00F0, 0x0001) == (1, 2, 0x0044)
    assert model.search(0x1234, 0xFFFF) == (1, 2, 0x0044)
    assert model.raw(0x1234, 0xFFFF) == list(range(16))


def write_search_table():
    cycles, contents, unwritten = stimulus.write_search_plan()
    return stimulus.sequence(cycles, contents, unwritten), contents, unwritten


def valid_words(table, before):
    """The words held by written rows just before a cycle."""
    words = {}
    for entry in table[:before]:
        if entry["kind"] == "write":
            words[entry["address"]] = entry["word"]
    return words


def test_write_search_plan_covers_its_cases():
    table, contents, unwritten = write_search_table()
    writes = [entry for entry in table if entry["kind"] == "write"]
    first = {}
    for entry in writes:
        first.setdefault(entry["address"], entry["word"])
    assert all(contents[row] == ~word & stimulus.MASK for row, word in first.items())
    unmasked = [entry for entry in table if entry["kind"] == "search" and entry["mask"] == 0]
    held = [entry for entry in unmasked if "unwritten_row" in entry]
    assert sorted(entry["unwritten_row"] for entry in held) == unwritten
    assert all(entry["word"] == contents[entry["unwritten_row"]] for entry in held)
    assert all(not entry["match_out"] >> entry["unwritten_row"] & 1 for entry in held)

    # An unwritten row that slipped past the valid flags would change hit or addr, not only match_out
    assert all(entry["hit"] == 0 or entry["addr"] > entry["unwritten_row"] for entry in held)
    assert sum("unwritten_row" in entry for entry in table) >= 5
    duplicate = [entry for entry in table if entry["kind"] == "search" and entry["word"] == first[5]]
    assert duplicate and duplicate[0]["addr"] == 5 and first[10] == first[5]
    assert duplicate[0]["match_out"] == 1 << 5 | 1 << 10
    assert first[9] == ~first[8] & stimulus.MASK
    rewrite = [index for index, entry in enumerate(table) if entry["kind"] == "write" and entry["address"] == 2][-1]
    assert table[rewrite - 1]["hit"] == 1
    assert (table[rewrite + 1]["hit"], table[rewrite + 2]["hit"], table[rewrite + 2]["addr"]) == (0, 1, 2)
    near = [entry for entry in table if entry["kind"] == "search" and entry["word"] == first[6] ^ 0x8000]
    assert near and near[0]["hit"] == 0


def test_write_search_plan_stays_short():
    table, _, _ = write_search_table()
    print("write-then-search cycles:", len(table))
    assert len(table) <= 33


def test_every_slot_agrees_with_its_match_vector():
    table, _, _ = write_search_table()
    for entry in table:
        vector = entry["match_out"]
        assert entry["hit"] == int(vector != 0)
        assert entry["addr"] == ((vector & -vector).bit_length() - 1 if vector else 0)
        if entry["kind"] != "search":
            assert vector == 0


def test_idle_cycle_between_a_write_and_a_search():
    table, _, _ = write_search_table()
    idle = [index for index, entry in enumerate(table) if entry["kind"] == "idle" and index + 1 < len(table)
            and table[index + 1]["kind"] != "idle"]
    assert len(idle) == 1
    index = idle[0]
    assert table[index - 1]["kind"] == "write" and table[index + 1]["kind"] == "search"
    assert table[index]["word"] in valid_words(table, index).values()
    assert (table[index]["hit"], table[index]["addr"], table[index]["match_out"]) == (0, 0, 0)


def test_masked_search_hits_only_through_its_mask():
    table, _, _ = write_search_table()
    found = [(index, entry) for index, entry in enumerate(table) if entry["kind"] == "search" and entry["hit"]
             and 0 < entry["mask"] < stimulus.MASK]
    assert len(found) == 1
    index, entry = found[0]
    words = valid_words(table, index)
    assert entry["word"] not in words.values()
    flipped = entry["word"] ^ words[entry["addr"]]
    mask = entry["mask"]
    assert flipped & ~mask == 0
    lowest, highest = mask & -mask, 1 << mask.bit_length() - 1
    assert flipped & lowest and flipped & highest
    assert entry["match_out"] == 1 << entry["addr"]


def test_masked_search_misses_by_one_bit_beside_its_mask():
    table, _, _ = write_search_table()
    found = [(index, entry) for index, entry in enumerate(table) if entry["kind"] == "search" and not entry["hit"]
             and 0 < entry["mask"] < stimulus.MASK]
    assert len(found) == 1
    index, entry = found[0]
    mask = entry["mask"]
    near = [row for row, word in valid_words(table, index).items() if bin((word ^ entry["word"]) & ~mask).count("1") == 1]
    assert len(near) == 1
    flipped = entry["word"] ^ valid_words(table, index)[near[0]]
    outside, inside = flipped & ~mask, flipped & mask
    assert inside
    assert outside in (mask << 1 & ~mask, mask >> 1 & ~mask)

    # A mask slipped one bit toward the unmasked difference would hide every difference
    slipped = (mask << 1 if outside > mask else mask >> 1) & stimulus.MASK
    assert flipped & ~slipped == 0
    assert entry["match_out"] == 0


def test_full_mask_finds_the_lowest_valid_word():
    table, _, unwritten = write_search_table()
    found = [(index, entry) for index, entry in enumerate(table) if entry["kind"] == "search" and entry["mask"] == stimulus.MASK]
    assert len(found) == 1
    index, entry = found[0]
    words = valid_words(table, index)
    assert entry["match_out"] == sum(1 << row for row in words)
    assert (entry["hit"], entry["addr"]) == (1, min(words))
    assert min(unwritten) < max(words)
    assert entry["word"] ^ words[min(words)] == stimulus.MASK
    assert entry["unwritten_row"] == min(unwritten)


def pwl_levels(text, pin, moments):
    """The logic level of one bench source at each moment, from its PWL points."""
    points = re.search(rf"(?m)^v{pin} \S+ 0 pwl\((.*)\)$", text).group(1).split()
    times = [0.0] + [float(value.rstrip("n")) for value in points[2::2]]
    levels = [int(value == "{vdd}") for value in points[1::2]]
    return [levels[max(index for index, time in enumerate(times) if time <= moment)] for moment in moments]


def bus_values(text, name, width, moments):
    bits = [pwl_levels(text, f"{name}{bit}" if width > 1 else name, moments) for bit in range(width)]
    return [sum(bit[cycle] << index for index, bit in enumerate(bits)) for cycle in range(len(moments))]


def test_macro_buses_follow_the_plan(tmp_path):
    stimulus.main(["--out", str(tmp_path)])
    for name, plan in (("macro_write_search", stimulus.write_search_plan()), ("macro_random_search", stimulus.random_search_plan())):
        text = (tmp_path / f"{name}.stim.spice").read_text()
        cycles = plan[0]
        edges = [(cycle + 1) * stimulus.EDGE_NS for cycle in range(len(cycles))]
        expected = {
            "se": [int(kind == "search") for kind, _, _, _ in cycles],
            "we": [int(kind == "write") for kind, _, _, _ in cycles],
            "mask": [mask if kind == "search" else 0 for kind, _, _, mask in cycles],
            "key": [word if kind in ("search", "idle") else 0 for kind, word, _, _ in cycles],
        }
        for bus, values in expected.items():
            width = 1 if bus in ("se", "we") else stimulus.BITS
            assert bus_values(text, bus, width, edges) == values, (name, bus)
        print(name, "masked cycles:", [cycle for cycle, mask in enumerate(expected["mask"]) if mask])


def test_random_plan_has_24_unbroken_unmasked_searches_then_idle_cycles():
    cycles, contents, _ = stimulus.random_search_plan()
    kinds = [kind for kind, _, _, _ in cycles]
    assert kinds.count("search") == 24
    first = kinds.index("search")
    assert kinds[first:first + 24] == ["search"] * 24
    assert all(mask == 0 for kind, _, _, mask in cycles)
    assert kinds[first + 24:] == ["idle"] * stimulus.IDLE_CYCLES
    assert len(cycles) <= 46
    assert json.loads(json.dumps(stimulus.sequence(cycles, contents)))


def test_decks_stop_where_the_plan_does():
    for name in ("macro_write_search", "macro_random_search"):
        stop = json.loads((CASES / f"{name}.json").read_text())["stop_ns"]
        deck = (BENCHES / f"{name}.sp").read_text()
        assert re.search(r"(?m)^\.tran \S+ (\S+)n (?:0 \S+ )?uic$", deck).group(1) == f"{stop:g}", name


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
    for name in CORE_BENCHES:
        text = (CASES / f"{name}.stim.spice").read_text()
        prefix = "xdut.xcore." if name.startswith("macro") else "xcore."
        print(name, "reaches", len(ic_instances(text, prefix)), "rows")
        assert ic_instances(text, prefix) == rows


def test_replica_far_cell_holds_a_one():
    lines = stimulus.replica_ic("")
    assert ".ic v(xrep.xp7.q1)={vdd} v(xrep.xp7.qb1)=0" in lines
    assert len(lines) == 16
    assert stimulus.replica_ic("xcore.", core=True) == [".ic v(xcore.xrep_xp7_q1)={vdd} v(xcore.xrep_xp7_qb1)=0"]


def test_storage_names_in_each_form():
    assert stimulus.storage_ic("", 3, 1)[0] == ".ic v(xr3.xp0.q0)={vdd} v(xr3.xp0.qb0)=0"
    assert stimulus.storage_ic("", 3, 1, flat=True)[0] == ".ic v(xr3.xp0_q0)={vdd} v(xr3.xp0_qb0)=0"
    assert stimulus.storage_ic("xcore.", 3, 2, core=True)[0] == ".ic v(xcore.xr3_xp0_q0)=0 v(xcore.xr3_xp0_qb0)={vdd}"
    assert stimulus.storage_ic("x.", "xrep", 0x8000, core=True)[-1] == ".ic v(x.xrep_xp7_q1)={vdd} v(x.xrep_xp7_qb1)=0"


def test_core_stimulus_uses_the_flat_core_names():
    """Rows inside cam_core are not rewritten by signoff, so every .ic there takes the flat core's form."""
    for name in CORE_BENCHES:
        text = (CASES / f"{name}.stim.spice").read_text()
        nodes = re.findall(r"v\(((?:xdut\.)?xcore\.[\w.]+)\)", text)
        print(name, len(nodes), "storage nodes")
        assert len(nodes) == len(set(nodes)) == CORE_STORAGE_NODES
        assert all(re.fullmatch(r"(xdut\.)?xcore\.(xr\d+_xp[0-7]|xrep_xp7)_qb?[01]", node) for node in nodes)


def extracted_core_nets():
    """Every net name of the extracted core. Run make extract first: without the netlist this fails."""
    return set(re.findall(r"[\w\[\]]+", EXTRACTED.read_text()))


def test_core_stimulus_names_nets_of_the_extracted_core():
    """ngspice ignores an .ic on a missing node without a word, so each must name a net of the flat core."""
    nets = extracted_core_nets()
    for name in CORE_BENCHES:
        text = (CASES / f"{name}.stim.spice").read_text()
        found = set(re.findall(r"v\((?:xdut\.)?xcore\.(\w+)\)", text))
        print(name, len(found), "storage nets")
        assert len(found) == CORE_STORAGE_NODES
        assert found <= nets, sorted(found - nets)


def test_core_probes_name_nets_of_the_extracted_core():
    """A probe below the core in a deck or a post script must name a net of the flat core."""
    nets = extracted_core_nets()
    for name in CORE_BENCHES:
        deck = (BENCHES / f"{name}.sp").read_text()
        found = set(re.findall(r"v\((?:xdut\.)?xcore\.([\w.]+)\)", deck))
        print(name, "probes", sorted(found))
        assert found <= nets, sorted(found - nets)


def test_core_probes_take_the_flat_form():
    for name in CORE_BENCHES:
        deck = (BENCHES / f"{name}.sp").read_text()
        found = re.findall(r"v\((?:xdut\.)?xcore\.([\w.]+)\)", deck)
        assert all("." not in probe for probe in found), name
    written = re.findall(r"v\(xcore\.(xr\d+_xp\d_qb?[01])\)", (BENCHES / "core_write_search.sp").read_text())
    assert len(set(written)) == 32 and {probe.split("_")[0] for probe in written} == {f"xr{stimulus.CORE_ROW}"}


def test_deck_rows_keep_the_schematic_path():
    """signoff rewrites these itself, because they start at a row instance in row_search.sp."""
    assert ".ic v(xr15.xp7.q1)" in (CASES / "row_search.stim.spice").read_text()


def core_table():
    return json.loads((CASES / "core_write_search.json").read_text())


def test_core_plan_writes_the_complement_then_idles_and_searches():
    plan = core_table()
    kinds = [entry["kind"] for entry in plan["cycles"]]
    assert kinds == ["write", "idle", "search", "search"]
    write = plan["cycles"][0]
    print(f"row {write['address']} written with {write['word']:#06x}")
    assert plan["contents"][write["address"]] == ~write["word"] & stimulus.MASK
    assert write["address"] == stimulus.CORE_ROW == 15


def test_core_searches_hit_then_miss_by_the_far_pair_and_hit_through_the_mask():
    plan = core_table()
    word = plan["cycles"][0]["word"]
    hit, miss = plan["cycles"][2:]
    only = 1 << stimulus.CORE_ROW
    masked = 1 << stimulus.CORE_MASKED_ROW
    assert (hit["word"], hit["mask"], hit["match"]) == (word, 0, only)
    assert (miss["word"] ^ word, miss["mask"], miss["match"]) == (0x8000, stimulus.HIT_MASK, masked)
    assert word & 0x8000 and stimulus.REPLICA_WORD & 0x8000

    # The masked row differs from the key inside the mask only, at both of its ends
    content = plan["contents"][stimulus.CORE_MASKED_ROW]
    assert content ^ miss["word"] == stimulus.HIT_FLIP and stimulus.HIT_FLIP & ~miss["mask"] == 0


def test_core_rows_stay_two_bits_from_every_key():
    plan = core_table()
    for entry in plan["cycles"]:
        if entry["kind"] != "search":
            continue
        for row, content in enumerate(plan["contents"]):
            if row not in (stimulus.CORE_ROW, stimulus.CORE_MASKED_ROW):
                assert bin((content ^ entry["word"]) & ~entry["mask"] & stimulus.MASK).count("1") >= 2, (entry["cycle"], row)


def test_core_sources_follow_the_controller(tmp_path):
    stimulus.main(["--out", str(tmp_path)])
    text = (tmp_path / "core_write_search.stim.spice").read_text()
    plan = core_table()
    cycles = plan["cycles"]
    moments = [cycle * stimulus.PERIOD_NS + stimulus.CLOCK_TO_OUTPUT_NS + 0.2 for cycle in range(len(cycles))]
    word = cycles[0]["word"]
    assert pwl_levels(text, "sen", moments) == [0, 0, 1, 1]
    assert pwl_levels(text, "wen", moments) == [1, 0, 0, 0]
    assert bus_values(text, "wsel", 16, moments) == [1 << 15, 0, 0, 0]
    assert bus_values(text, "wdata_q", 16, moments) == [word] * 4
    k1 = bus_values(text, "k1_", 16, moments)
    k0 = bus_values(text, "k0_", 16, moments)
    assert k1[:2] == k0[:2] == [0, 0]
    for entry in cycles[2:]:
        cycle = entry["cycle"]
        assert k1[cycle] == entry["word"] & ~entry["mask"] & stimulus.MASK
        assert k0[cycle] == ~entry["word"] & ~entry["mask"] & stimulus.MASK

    # Nothing moves before the controller's clock-to-output after a rising edge
    early = [cycle * stimulus.PERIOD_NS + stimulus.CLOCK_TO_OUTPUT_NS - 0.05 for cycle in range(1, len(cycles))]
    assert bus_values(text, "k1_", 16, early) == k1[:-1]
    assert pwl_levels(text, "wen", early) == [1, 0, 0]


def test_core_deck_stops_where_the_plan_does():
    deck = (BENCHES / "core_write_search.sp").read_text()
    stop = re.search(r"(?m)^\.tran \S+ (\S+)n (?:0 \S+ )?uic$", deck).group(1)
    assert stop == f"{core_table()['stop_ns']:g}"
