from pathlib import Path

import pytest

from acxpi.coupled.noise import KIND as NOISE
from acxpi.coupled.tables import BUILT, KINDS
from acxpi.kit import load_study

PENDING = Path(__file__).resolve().parents[1] / "signoff" / "pending"
# delay over the offset (quiet, same, opposite), peak noise, and the paper's zero-offset setup
TABLES = ("delay_quiet", "delay_same", "delay_opposite", "noise_peak",
          "delay_same_zero_offset", "delay_opposite_zero_offset")


def keys(text: str) -> set[str]:
    rows = set()
    for line in text.splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            rows.add(line.split()[0])
    return rows


def built(cell: str, table: str) -> bool:
    return cell in BUILT and (table in KINDS or table == NOISE)


def missing_tables(rows: set[str]) -> list[str]:
    study = load_study(None)
    return [f"acxpi:table:{k}/{c}/{n.name}/{t}" for k in study.kits for c in study.cells
            for n in study.nets for t in TABLES
            if not built(c, t) and f"acxpi:table:{k}/{c}/{n.name}/{t}" not in rows]


def test_every_unbuilt_table_of_the_default_study_stands_on_the_list():
    missing = missing_tables(keys(PENDING.read_text()))
    assert not missing, f"{len(missing)} tables without a row, first {missing[:4]}"


def test_no_built_table_keeps_a_not_built_row():
    study = load_study(None)
    stale = [f"acxpi:table:{k}/{c}/{n.name}/{t}" for k in study.kits for c in study.cells
             for n in study.nets for t in TABLES
             if built(c, t) and f"acxpi:table:{k}/{c}/{n.name}/{t}" in keys(PENDING.read_text())]
    assert not stale, stale


def test_a_dropped_zero_offset_row_is_seen():
    text = PENDING.read_text()
    row = "acxpi:table:sky130_fd_sc_hd/nor2_4/global/delay_opposite_zero_offset"
    assert row in keys(text)
    cut = "\n".join(l for l in text.splitlines() if not l.startswith(row + " "))
    assert missing_tables(keys(cut)) == [row]


@pytest.mark.parametrize("text", ["", "# only a comment\n"])
def test_an_empty_list_misses_every_table(text):
    # inv_8's five delay tables and its noise tables are built on both nets of both kits
    assert len(missing_tables(keys(text))) == 2 * 5 * 2 * len(TABLES) - 2 * 2 * (len(KINDS) + 1)


def test_pending_keys_reader(tmp_path):
    from acxpi.pending import pending_keys
    listed = tmp_path / "pending"
    listed.write_text("# note\nacxpi:a:x/1  why\n\nacxpi:a:x/2 why\nacxpi:b:y  why\n")
    assert pending_keys(path=listed) == {"acxpi:a:x/1", "acxpi:a:x/2", "acxpi:b:y"}
    assert pending_keys("acxpi:a:x", listed) == {"1", "2"}
    with pytest.raises(FileNotFoundError, match="pending list not found"):
        pending_keys(path=tmp_path / "absent")
