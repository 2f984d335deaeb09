"""dibas crossings: the crossings' sections, the judging against the rows, and every way a
run can fail."""

import textwrap
from pathlib import Path

import pytest

from dibas import crossings, spice

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/frontend_diff.toml"


def test_sections_of_two_crossings():
    cold = crossings.BY_NAME["slow_cold_1v32"]
    assert cold.sections() == {"mos": "mos_ss", "hbt": "hbt_wcs", "res": "res_wcs",
                               "cap": "cap_wcs", "dio": "dio_ss"}
    assert (cold.temp, cold.vdd, cold.rs_tm2()) == (-40, 1.32, 0.0145)

    mixed = crossings.BY_NAME["passives_slow_125"]
    assert mixed.sections() == {"mos": "mos_ff", "hbt": "hbt_bcs", "res": "res_wcs",
                                "cap": "cap_wcs", "dio": "dio_ff"}
    assert (mixed.temp, mixed.vdd) == (125, 1.08)
    lines = mixed.lib_lines()
    assert any(ln.endswith("cornerRES.lib res_wcs") for ln in lines)
    assert any(ln.endswith("cornerHBT.lib hbt_bcs") for ln in lines)
    assert any(ln.endswith("cornerMOSlv.lib mos_ff") for ln in lines)
    assert lines[-2:] == [".temp 125", ".param vdd=1.08"]


def project_rows(bench):
    return crossings.read_rows(crossings.rows_of(CONFIG, ROOT), bench)


@pytest.mark.parametrize("side", ["low", "high"])
def test_a_figure_just_past_a_limit_misses(side):
    rows = [r for bench in ("input_op", "input_sp") for r in project_rows(bench)
            if getattr(r, side) is not None]
    assert rows, f"no row of {CONFIG} with a {side} limit on the crossings' benches"
    row = rows[0]
    limit = getattr(row, side)
    inside, past = (limit + 1e-6, limit - 1e-6) if side == "low" else (limit - 1e-6,
                                                                       limit + 1e-6)
    assert row.holds(inside) and not row.holds(past)
    assert crossings._cell(inside, [row]).endswith("PASS")
    assert crossings._cell(past, [row]).endswith("MISS")


def test_rows_come_from_the_configuration(tmp_path):
    (tmp_path / "x.toml").write_text(textwrap.dedent("""\
        [[spec]]
        name = "up"
        figure = "b.v"
        min = 0.5
        [[spec]]
        name = "other"
        figure = "c.v"
        max = 1
        """))
    rows = crossings.read_rows(crossings.rows_of("x.toml", tmp_path), "b")
    assert [(r.name, r.figure, r.low, r.high) for r in rows] == [("up", "v", 0.5, None)]

    (tmp_path / "y.toml").write_text('[[spec]]\nname = "bare"\nfigure = "b.v"\n')
    with pytest.raises(crossings.CrossingError, match="neither min nor max"):
        crossings.read_rows(crossings.rows_of("y.toml", tmp_path), "b")


def test_bench_body_drops_what_the_crossing_supplies():
    deck = "title\n.lib x.lib tt\n.include a.sp\n.temp 27\nR1 a 0 1\n.control\n.endc\n.end\n"
    assert crossings.bench_body(deck) == ["R1 a 0 1", ".control", ".endc"]


def test_parse_reads_values_and_known_lines():
    text = ("Note: Dynamic gmin stepping completed\nNo. of Data Rows : 1\nvce_min_v = 0.31\n"
            "gain_db = -1.5e+00\nNote: Simulation executed from .control section \n"
            "OSDI(debug) n.xdut.xr2.nr1: WARNING: V(i1,c) voltage is greater than specified "
            "by vmax\n")
    assert crossings.parse(text, "d.sp") == [("vce_min_v", 0.31), ("gain_db", -1.5)]


def test_known_error_stream_lines_pass():
    crossings.check_errors("Note: Starting dynamic gmin stepping\n"
                           "The temperature limiting function received NaN.\n"
                           "    This message will be shown only once.\n"
                           "Please check your power dissipation and improve your heat sink "
                           "Rth!\n\nNote: Dynamic gmin stepping completed\n", "d.sp")


@pytest.mark.parametrize("line", ["Error: no such vector vce", "Warning: singular matrix",
                                  "The temperature limiting function received NaN"])
def test_an_unknown_error_stream_line_fails(line):
    with pytest.raises(spice.SpiceError, match="error stream line 2"):
        crossings.check_errors(f"Note: Starting dynamic gmin stepping\n{line}\n", "d.sp")


@pytest.mark.parametrize("line", ["gain_db = 12dB", "gain_db = nan", "gain_db =",
                                  "Node Voltage", "a line that ngspice never prints",
                                  "OSDI(debug) n.x1: WARNING: Ip1 current density is greater "
                                  "than specified by jmax"])
def test_an_unparsable_line_fails(line):
    with pytest.raises(spice.SpiceError):
        crossings.parse(f"vce_min_v = 0.31\n{line}\n", "d.sp")


def project(tmp_path, body, rows):
    """A one-bench project: cell c (a resistor) and bench b, with the given rows."""
    (tmp_path / "c.spice").write_text(".subckt c a\nR1 a 0 1k\n.ends\n")
    (tmp_path / "b.sp").write_text("b bench\nX1 n c\nV1 n 0 0.5\n" + body + "\n.end\n")
    (tmp_path / "x.toml").write_text(textwrap.dedent("""\
        [[cell]]
        name = "c"
        schematic = "c.spice"
        [[bench]]
        name = "b"
        deck = "b.sp"
        cell = "c"
        """) + rows)
    return tmp_path


def run_project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    code = crossings.main("x.toml", ["b"], "c", ["slow_cold_1v32"], "out.md", "work",
                          "ihp-sg13g2", "dibas crossings")
    return code, (tmp_path / "out.md").read_text()


PRINT_V = '.control\nop\nlet v = v(n)\necho "v = $&v"\n.endc'


@pytest.mark.parametrize("order", [1, -1])
def test_a_bench_judged_pass_and_miss(tmp_path, monkeypatch, order):
    rows = ['[[spec]]\nname = "v_low"\nfigure = "b.v"\nmin = 0.4\n',
            '[[spec]]\nname = "v_high"\nfigure = "b.v"\nmax = 0.45\nunit = "V"\n']
    rows = "".join(rows[::order])
    code, text = run_project(project(tmp_path, PRINT_V, rows), monkeypatch)
    assert code == 0
    assert text.startswith("<!-- Generated by `dibas crossings`")
    assert "| slow_cold_1v32 | 0.5 MISS |" in text
    assert "- v_high: b.v = 0.5 V at slow_cold_1v32, against max 0.45 V." in text
    assert "v_low:" not in text.split("## Misses")[1]


def test_a_deck_whose_run_errors_fails(tmp_path, monkeypatch):
    body = "X2 n nosuchcell\n" + PRINT_V
    code, text = run_project(project(tmp_path, body, ""), monkeypatch)
    assert code == 1
    assert "| slow_cold_1v32 | no result |" in text
    assert "b at slow_cold_1v32 gave no result: work/slow_cold_1v32/b/b.sp: ngspice" in text


def test_a_missing_figure_fails(tmp_path, monkeypatch):
    rows = '[[spec]]\nname = "w_row"\nfigure = "b.w"\nmax = 1\n'
    code, text = run_project(project(tmp_path, PRINT_V, rows), monkeypatch)
    assert code == 1
    assert "the bench does not print w" in text


def test_a_figure_printed_twice_fails():
    bench = crossings.Bench("b", Path("b.sp"), Path("c.spice"), [])
    with pytest.raises(spice.SpiceError, match="printed twice"):
        crossings.figures_of([("v", 1.0), ("v", 2.0)], bench, "d.sp")


def test_a_missing_bench_or_netlist_fails(tmp_path):
    project(tmp_path, PRINT_V, "")
    with pytest.raises(crossings.CrossingError, match="no \\[\\[bench\\]\\] input_sp"):
        crossings.load_setup("x.toml", ["input_sp"], "c", tmp_path)
    (tmp_path / "c.spice").unlink()
    with pytest.raises(crossings.CrossingError, match="c.spice is missing"):
        crossings.load_setup("x.toml", ["b"], "c", tmp_path)


def test_an_unknown_crossing_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(project(tmp_path, PRINT_V, ""))
    with pytest.raises(crossings.CrossingError, match="no crossing named nowhere"):
        crossings.main("x.toml", ["b"], "c", ["nowhere"], "out.md", "work", "ihp-sg13g2", "")


def test_input_op_at_one_crossing(tmp_path):
    setup = crossings.load_setup(CONFIG, ["input_op"], "input_stage", ROOT)
    figures = crossings.run_one(crossings.BY_NAME["slow_cold_1v32"], setup.benches[0],
                                setup, tmp_path)
    assert set(crossings.required(setup.benches[0])) <= set(figures)


def test_a_garbled_or_missing_configuration_fails(tmp_path):
    (tmp_path / "x.toml").write_text("[[bench]\nname = ")
    with pytest.raises(crossings.CrossingError, match="is not TOML"):
        crossings.load_setup("x.toml", ["b"], "c", tmp_path)
    with pytest.raises(crossings.CrossingError, match="no configuration"):
        crossings.load_setup("none.toml", ["b"], "c", tmp_path)
