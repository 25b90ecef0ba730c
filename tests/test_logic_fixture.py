# ============================================================================
# test_logic_fixture.py  figures that the logic bench accepts
# ============================================================================
import copy
import json

import pytest

from tb.fixture import FIXTURE, FixtureError, check, load


@pytest.fixture
def figures():
    """Figures as make logic-figures writes them, with made-up tables and offsets."""
    codes = sorted(set(range(-20, 71)) | {-127, -64, 64, 127})
    return {"generated_by": "test",
            "dac_tables_mv": {"data": [[code, 3.1 * code] for code in codes],
                              "aux": [[code, 2.9 * code] for code in codes]},
            "die": {"offsets_mv": {"data_e": -12.4, "aux_e": 22.2, "data_o": 12.8, "aux_o": 47.4}}}


def test_committed_fixture_is_accepted():
    figures = json.loads(FIXTURE.read_text())
    assert load(FIXTURE)["dac_tables_mv"]["aux"] == figures["dac_tables_mv"]["aux"]
    offsets = figures["die"]["offsets_mv"]
    assert offsets["aux_o"] != offsets["aux_e"]


def test_file_round_trip(tmp_path, figures):
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(figures))
    assert load(path) == figures


def test_file_without_dac_table_fails(tmp_path, figures):
    short = copy.deepcopy(figures)
    del short["dac_tables_mv"]
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(short))
    with pytest.raises(FixtureError, match="dac_tables_mv"):
        load(path)


@pytest.mark.parametrize("change", [
    lambda f: f["dac_tables_mv"].pop("aux"),
    lambda f: f["dac_tables_mv"].__setitem__("data", []),
    lambda f: f["dac_tables_mv"].__setitem__("data", [4.2, 7.2, 11.7, 28.0, -6.3, -10.7, -15.2, -31.6]),
    lambda f: f["dac_tables_mv"]["aux"].pop(0),
    lambda f: f["dac_tables_mv"]["aux"].pop(),
    lambda f: f["dac_tables_mv"]["aux"][5].__setitem__(1, float("nan")),
    lambda f: f["dac_tables_mv"]["data"].append([3, 9.0]),
    lambda f: f.pop("die"),
    lambda f: f["die"]["offsets_mv"].pop("data_o"),
    lambda f: f["die"]["offsets_mv"].__setitem__("aux_e", "22"),
    lambda f: f["die"]["offsets_mv"].__setitem__("aux_e", float("nan")),
])
def test_short_or_garbled_figures_fail(figures, change):
    broken = copy.deepcopy(figures)
    change(broken)
    with pytest.raises(FixtureError):
        check(broken)


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text("{ not json")
    with pytest.raises(FixtureError):
        load(path)
    with pytest.raises(FixtureError):
        load(tmp_path / "absent.json")
