"""The characterisation document's figures, drawn as PNG from the committed tables.

Nothing is simulated here: every curve is a table's rows (tables/hbt, tables/nmos,
tables/hbt_ft_peak.csv), and a file, column or bias point that is not there fails with
tables.TableError rather than leave a curve or a figure out. Each figure prints the run note
at its foot, so that a figure copied out of the document still names the run it shows.
"""

from pathlib import Path

from dibas import kit, tables

HBT_COLUMNS = ["nx", "vce_v", "vdd_v", "jc_ma_um2", "ft_ghz"]
NMOS_COLUMNS = ["vds_v", "vgs_v", "id_ua_um", "gm_id", "ft_ghz"]
NX = 4
VDS = 0.5
# Below this ID/W the drain leakage, not the channel, sets ID, and gm/ID means nothing.
ID_FLOOR_UA_UM = 1e-3
# The cascode's rule: the NMOS fT at least twice the 24 GHz carrier.
FT_RULE_GHZ = 48.0
# Under this the 10 GHz f|h21| reading holds Cgd's feedthrough (dibas/characterise/nmos.py).
FT_FLOOR_GHZ = 15.0

SIZE_IN, DPI = (10, 7), 100        # 1000 x 700 px
TEMP_COLOURS = {-40: "tab:blue", 27: "tab:green", 125: "tab:red"}
SUPPLY_STYLES = {1.08: ":", 1.2: "-", 1.32: "--"}
SUPPLY_COLOURS = {1.08: "tab:orange", 1.2: "tab:purple", 1.32: "tab:cyan"}
PROCESS_MARKERS = {"tt": "o", "ss": "v", "ff": "^"}


def _close(a, b):
    return abs(a - b) < 1e-9


def _rows(path, columns):
    """A table's rows; a column the figures need and the table lacks fails."""
    rows = tables.read(path)
    missing = [c for c in columns if c not in rows[0]]
    if missing:
        raise tables.TableError(f"dibas: {path} has no column {', '.join(missing)}")
    return rows


def _pick(rows, what, keep):
    """The rows that `keep` accepts, sorted as they come; none at all fails."""
    out = [r for r in rows if keep(r)]
    if not out:
        raise tables.TableError(f"dibas: no rows at {what}")
    return out


def hbt_curve(folder, cond):
    """(jc, fT) of npn13G2 at Nx = 4 and VCE = the condition's supply, by density."""
    rows = _rows(Path(folder) / "hbt" / f"{cond.name}.csv", HBT_COLUMNS)
    rows = _pick(rows, f"{cond.name} nx {NX} vce = vdd",
                 lambda r: _close(r["nx"], NX) and _close(r["vce_v"], r["vdd_v"]))
    pts = sorted((r["jc_ma_um2"], r["ft_ghz"]) for r in rows)
    return [p[0] for p in pts], [p[1] for p in pts]


def hbt_peak(peaks, cond):
    """(jc_peak, ft_peak) of `cond` at Nx = 4 and VCE = vdd from hbt_ft_peak.csv."""
    found = _pick(peaks, f"{cond.name} nx {NX} vce = vdd in {tables.PEAK}",
                  lambda r: r["condition"] == cond.name and _close(r["nx"], NX)
                  and _close(r["vce_v"], r["vdd_v"]))
    if len(found) != 1:
        raise tables.TableError(f"dibas: {tables.PEAK} has {len(found)} rows for {cond.name}")
    return found[0]["jc_peak_ma_um2"], found[0]["ft_peak_ghz"]


def nmos_rows(folder, cond):
    """The sg13_lv_nmos rows of `cond` at VDS = 0.5 V."""
    rows = _rows(Path(folder) / "nmos" / f"{cond.name}.csv", NMOS_COLUMNS)
    return _pick(rows, f"{cond.name} vds {VDS}", lambda r: _close(r["vds_v"], VDS))


def default_note(folder):
    """'tables from `COMMAND`', the command taken from tables/hbt/tt_27_1v20.csv's header."""
    path = Path(folder) / "hbt" / f"{kit.CORNERS['tt'].name}.csv"
    if not path.is_file():
        raise tables.TableError(f"dibas: no table {path}; `make tables` writes the tables")
    for line in path.read_text().splitlines():
        if line.startswith("# command:"):
            return f"tables from `{line.split(':', 1)[1].strip()}`"
    raise tables.TableError(f"dibas: {path} has no '# command:' line to name the run")


def _label(cond):
    return f"{cond.temp} °C, {cond.vdd:.2f} V".replace("-", "\u2212")


def _temp_supply_legend(ax, Line2D, extra=(), loc="upper left"):
    """One legend for nine curves: colour is the temperature, line style the supply."""
    handles = [Line2D([], [], color=c, lw=2, label=f"{t} °C".replace("-", "\u2212"))
               for t, c in TEMP_COLOURS.items()]
    handles += [Line2D([], [], color="black", ls=s, lw=1.5, label=f"{v:.2f} V")
                for v, s in SUPPLY_STYLES.items()]
    ax.legend(handles=handles + list(extra), fontsize=9, loc=loc)


def _finish(fig, note, path, written, FigureCanvasAgg):
    # the note is the user's text: a $ in it must not start mathtext
    fig.text(0.005, 0.005, note, fontsize=7, color="0.3", ha="left", va="bottom",
             parse_math=False)
    FigureCanvasAgg(fig).print_png(str(path))
    written.append(path)


def draw(tables_dir, out_dir, run_note):
    """Draws every figure into out_dir from the tables in tables_dir; returns the paths."""
    # matplotlib comes with the test extra (pyproject.toml); imported here, where it is needed
    try:
        from matplotlib.backends.backend_agg import FigureCanvasAgg
        from matplotlib.figure import Figure
        from matplotlib.lines import Line2D
    except ImportError as e:
        raise ImportError("dibas figures needs matplotlib: pip install -e '.[test]'") from e
    folder = Path(tables_dir)
    if not folder.is_dir():
        raise tables.TableError(f"dibas: no tables folder {folder}; `make tables` writes it")
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    peaks = _rows(folder / tables.PEAK, tables.PEAK_COLUMNS)
    written = []

    def new(ncols=1, sharey=False):
        fig = Figure(figsize=SIZE_IN, dpi=DPI)
        axes = fig.subplots(1, ncols, sharey=sharey, squeeze=False)[0]
        fig.subplots_adjust(left=0.08, right=0.98, top=0.91, bottom=0.13, wspace=0.08)
        for ax in axes:
            ax.grid(True, which="major", alpha=0.5)
            ax.grid(True, which="minor", alpha=0.15)
        return fig, axes

    # 1. HBT fT against density, one figure per process
    for process in kit.PROCESSES:
        fig, (ax,) = new()
        for cond in (c for c in kit.CONDITIONS if c.process == process):
            jc, ft = hbt_curve(folder, cond)
            colour = TEMP_COLOURS[cond.temp]
            ax.plot(jc, ft, color=colour, ls=SUPPLY_STYLES[cond.vdd], lw=1.5)
            ax.plot(*hbt_peak(peaks, cond), "o", color=colour, ms=6, mec="black", mew=0.6)
        ax.set_xscale("log")
        ax.set_xlabel("collector current density $J_C$ (mA/µm², emitter area)")
        ax.set_ylabel("$f_T$ (GHz)")
        ax.set_ylim(bottom=0)
        fig.suptitle(f"npn13G2, Nx = {NX}, $V_{{CE}}$ = supply: $f_T$ against $J_C$, "
                     f"process {process}")
        peak = Line2D([], [], ls="", marker="o", color="0.6", mec="black", mew=0.6,
                      label="peak (hbt_ft_peak.csv)")
        _temp_supply_legend(ax, Line2D, [peak])
        ax.text(0.99, 0.02, "$f_T$ = 10 GHz × |$h_{21}$| (dibas/characterise/hbt.py)",
                transform=ax.transAxes, ha="right", va="bottom", fontsize=8, color="0.3")
        _finish(fig, run_note, out / f"ft_jc_{process}.png", written, FigureCanvasAgg)

    # 2. NMOS gm/ID against ID/W at the five sign-off corners
    fig, (ax,) = new()
    for name, cond in kit.CORNERS.items():
        rows = _pick(nmos_rows(folder, cond), f"{cond.name} id >= {ID_FLOOR_UA_UM} uA/um",
                     lambda r: r["id_ua_um"] >= ID_FLOOR_UA_UM)
        pts = sorted((r["id_ua_um"], r["gm_id"]) for r in rows)
        ax.plot([p[0] for p in pts], [p[1] for p in pts], lw=1.8,
                label=f"{name} ({cond.name})")
    ax.set_xscale("log")
    ax.set_xlabel("drain current per width $I_D/W$ (µA/µm)")
    ax.set_ylabel("$g_m/I_D$ (1/V)")
    ax.set_ylim(bottom=0)
    ax.legend(fontsize=9, loc="upper right")
    fig.suptitle(f"sg13_lv_nmos, L = 0.13 µm, rfmode=1, $V_{{DS}}$ = {VDS} V: "
                 "$g_m/I_D$ at the five sign-off corners")
    ax.text(0.01, 0.02, f"rows with $I_D/W$ < {ID_FLOOR_UA_UM:g} µA/µm left out: "
            "there leakage, not the channel, sets $I_D$", transform=ax.transAxes,
            ha="left", va="bottom", fontsize=8, color="0.3")
    _finish(fig, run_note, out / "gm_id_nmos.png", written, FigureCanvasAgg)

    # 3. NMOS fT against VGS, one panel per process
    fig, axes = new(len(kit.PROCESSES), sharey=True)
    for ax, process in zip(axes, kit.PROCESSES):
        for cond in (c for c in kit.CONDITIONS if c.process == process):
            pts = sorted((r["vgs_v"], r["ft_ghz"]) for r in nmos_rows(folder, cond))
            ax.plot([p[0] for p in pts], [p[1] for p in pts], color=TEMP_COLOURS[cond.temp],
                    ls=SUPPLY_STYLES[cond.vdd], lw=1.3)
        ax.axhline(FT_RULE_GHZ, color="black", ls="--", lw=1)
        ax.text(0.02, FT_RULE_GHZ + 1, f"{FT_RULE_GHZ:g} GHz = 2 × 24 GHz\n(cascode rule)",
                fontsize=8, va="bottom")
        ax.axhspan(0, FT_FLOOR_GHZ, color="0.85", zorder=0)
        ax.set_title(f"process {process}", fontsize=11)
        ax.set_xlabel("$V_{GS}$ (V)")
        ax.set_xlim(0, 1.35)
    axes[0].set_ylabel("$f_T$ (GHz)")
    axes[0].set_ylim(bottom=0)
    # the empty corner under the 48 GHz label and above the floor band
    _temp_supply_legend(axes[0], Line2D, loc="center left")
    fig.suptitle(f"sg13_lv_nmos, L = 0.13 µm, rfmode=1, $V_{{DS}}$ = {VDS} V: "
                 "$f_T$ (10 GHz × |$h_{21}$|) against $V_{GS}$")
    fig.subplots_adjust(bottom=0.17)
    fig.text(0.5, 0.035, f"grey band: below about {FT_FLOOR_GHZ:g} GHz the 10 GHz |$h_{{21}}$| "
             "reading is floored by Cgd feedthrough (dibas/characterise/nmos.py); the curves "
             "are trustworthy above it.\nAt a fixed $V_{DS}$ the supply barely moves $f_T$: "
             "the three supplies' curves lie on one another, the supply setting where the "
             "$V_{GS}$ sweep ends.", ha="center", fontsize=8, color="0.3")
    _finish(fig, run_note, out / "ft_vgs_nmos.png", written, FigureCanvasAgg)

    # 4. Where the HBT fT peak sits against temperature
    fig, (ax_j, ax_f) = new(2)
    for process, marker in PROCESS_MARKERS.items():
        for vdd, colour in SUPPLY_COLOURS.items():
            conds = [c for c in kit.CONDITIONS if c.process == process and c.vdd == vdd]
            at = [hbt_peak(peaks, c) for c in conds]
            temps = [c.temp for c in conds]
            for ax, k in ((ax_j, 0), (ax_f, 1)):
                ax.plot(temps, [a[k] for a in at], marker=marker, color=colour, lw=0.8,
                        ms=7, mec="black", mew=0.5)
    ax_j.set_ylabel("$J_C$ at the $f_T$ peak (mA/µm²)")
    ax_f.set_ylabel("peak $f_T$ (GHz)")
    for ax in (ax_j, ax_f):
        ax.set_xlabel("temperature (°C)")
        ax.set_xticks(kit.TEMPS)
    handles = [Line2D([], [], ls="", marker=m, color="0.6", mec="black", ms=7, label=p)
               for p, m in PROCESS_MARKERS.items()]
    handles += [Line2D([], [], color=c, lw=2, label=f"{v:.2f} V")
                for v, c in SUPPLY_COLOURS.items()]
    ax_f.legend(handles=handles, fontsize=9, loc="best")
    fig.subplots_adjust(wspace=0.25)
    fig.suptitle(f"npn13G2, Nx = {NX}, $V_{{CE}}$ = supply: the $f_T$ peak against temperature "
                 f"({tables.PEAK})")
    _finish(fig, run_note, out / "ft_peak_move.png", written, FigureCanvasAgg)
    return written
