"""dibas figures draws every promised PNG from the committed tables, and fails without them.

matplotlib is imported inside draw(), so a venv without it fails here rather than skipping.
"""

from pathlib import Path

import pytest

from dibas import figures, kit, tables

TABLES = Path(__file__).resolve().parents[1] / "tables"
PROMISED = ["ft_jc_tt.png", "ft_jc_ss.png", "ft_jc_ff.png", "gm_id_nmos.png",
            "ft_vgs_nmos.png", "ft_peak_move.png"]
PNG_MAGIC = b"\x89PNG\r\n\x1a\n"


def test_every_figure_is_a_png(tmp_path):
    # the tables are only read, in place; the figures go to tmp_path
    written = figures.draw(TABLES, tmp_path, "test run")
    assert sorted(p.name for p in written) == sorted(PROMISED)
    for name in PROMISED:
        path = tmp_path / name
        assert path.is_file(), f"{name} not written"
        assert path.read_bytes()[:8] == PNG_MAGIC, f"{name} is not a PNG"


def test_missing_tables_fail(tmp_path):
    with pytest.raises(tables.TableError):
        figures.draw(tmp_path / "no_tables", tmp_path / "out", "test run")
    with pytest.raises(tables.TableError):
        figures.default_note(tmp_path / "no_tables")


def test_missing_column_fails(tmp_path):
    # tt_27_1v20's hbt table without its ft_ghz column
    lines = (TABLES / "hbt" / "tt_27_1v20.csv").read_text().splitlines()
    body = [ln for ln in lines if not ln.startswith("#")]
    k = body[0].split(",").index("ft_ghz")
    cut = [",".join(f for i, f in enumerate(ln.split(",")) if i != k) for ln in body]
    (tmp_path / "hbt").mkdir()
    (tmp_path / "hbt" / "tt_27_1v20.csv").write_text("\n".join(cut) + "\n")
    with pytest.raises(tables.TableError, match="ft_ghz"):
        figures.hbt_curve(tmp_path, kit.CORNERS["tt"])


def test_default_note_names_the_command():
    assert figures.default_note(TABLES).startswith("tables from `dibas characterise")
