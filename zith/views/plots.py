"""The datasheet's images of a cell, drawn from its sweep results (cells/<cell>/sweep.json, written by
zith.char.sweep) and its layout (build/gds/<cell>.gds):

- delay_vs_temperature.png: worst-edge delay at the sweep's delay_point, one line per process;
- disturbance_vs_temperature.png (state-holding cells): largest withstood disturbance current,
  held NULL and held DATA in two panels;
- vmin_vs_temperature.png (state-holding cells): lowest holding supply, ours per process and the
  kit-built equivalent's highest over the processes;
- delay_vs_load.png: worst-edge delay against load, ours and the kit-built equivalent;
- layout.png: the layout in the kit's layer colours.

Each PNG carries, in a text chunk `zith-source`, the sha256 of what it was drawn from (the canonical
JSON of the results, or the GDS file's bytes), so image_problems can tell a stale image from a current
one without drawing it again.

    images_for(results)                    # the file names owed
    write_images(results, gds, folder)     # draws them into folder
    image_problems(results, gds, folder)   # missing, too large, unreadable or stale ([] = all good)
"""
import hashlib
import io
import json
import math
from pathlib import Path

import matplotlib.style
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.lines import Line2D
from PIL import Image, PngImagePlugin

from zith import catalogue, kit, spec, ZithError

DELAY_VS_TEMPERATURE = "delay_vs_temperature.png"
DISTURBANCE_VS_TEMPERATURE = "disturbance_vs_temperature.png"
VMIN_VS_TEMPERATURE = "vmin_vs_temperature.png"
DELAY_VS_LOAD = "delay_vs_load.png"
LAYOUT = "layout.png"

SOURCE_KEY = "zith-source"
SIZE_IN = (5.0, 3.2)
PROCESS_COLOURS = ("#1f77b4", "#d62728", "#2ca02c", "#ff7f0e", "#9467bd", "#8c564b", "#17becf")
STATE_LABELS = {"null": "held NULL (Y=0)", "data": "held DATA (Y=1)"}
GAP_NOTE = "a gap: does not hold\neven at the corner's\nsupply"

# Applied over matplotlib's built-in defaults, so that no matplotlibrc of the user's changes a byte.
STYLE = {
    "font.family": "DejaVu Sans",  # ships with matplotlib: the same glyphs on every machine
    "font.size": 7,
    "axes.titlesize": 7,
    "axes.labelsize": 7,
    "legend.fontsize": 6,
    "legend.frameon": False,
    "xtick.labelsize": 6,
    "ytick.labelsize": 6,
    "axes.grid": True,
    "grid.color": "#dddddd",
    "grid.linewidth": 0.5,
    "lines.linewidth": 1.2,
    "lines.markersize": 3.5,
    "svg.hashsalt": "zith",
}

class ResultsError(ZithError, ValueError):
    """The sweep results lack a value a plot needs."""


class ImageError(ZithError, ValueError):
    """A file that should be one of our PNGs is not readable as one, or carries no zith-source."""


# ---------------------------------------------------------------- what is owed

def holds_state(results: dict) -> bool:
    """The results' cell holds state (a statetable in its cell.json): it owes the hold plots."""
    return "statetable" in catalogue.cell(_need(results, "cell"))


def images_for(results: dict) -> list:
    plots = [DELAY_VS_TEMPERATURE]
    if holds_state(results):
        plots += [DISTURBANCE_VS_TEMPERATURE, VMIN_VS_TEMPERATURE]
    return plots + [DELAY_VS_LOAD, LAYOUT]


# ---------------------------------------------------------------- reading the results

def _cell(results: dict) -> str:
    return results.get("cell", "<results without 'cell'>")


def _need(results: dict, *keys):
    value = results
    for depth, key in enumerate(keys):
        if not isinstance(value, dict) or key not in value:
            raise ResultsError(f"{_cell(results)}: sweep results lack {'/'.join(map(str, keys[:depth + 1]))}")
        value = value[key]
    return value


def _number(value) -> float:
    """A gap stays a gap: None becomes NaN, which matplotlib leaves undrawn, never 0."""
    return math.nan if value is None else float(value)


def corner_names(results: dict) -> dict:
    """(process, temperature) -> corner name, for every process and temperature the results list."""
    found = {}
    for name in _need(results, "corners"):
        found[(_need(results, "corners", name, "process"),
               _need(results, "corners", name, "temperature"))] = name
    for process in _need(results, "processes"):
        for temp in _need(results, "temperatures"):
            if (process, temp) not in found:
                raise ResultsError(f"{_cell(results)}: sweep results lack corners/<{process} at {temp} C>")
    return found


def _per_process(results: dict, *keys) -> dict:
    """process -> [the corner's value at keys, per temperature] (NaN where the value is None)."""
    names = corner_names(results)
    return {p: [_number(_need(results, "corners", names[(p, t)], *keys)) for t in results["temperatures"]]
            for p in results["processes"]}


def _highest_over_processes(results: dict, who: str) -> list:
    """Per temperature the worst lowest holding supply of `who` ('ours' or 'kit') over the processes
    (zith.char.sweep.highest_supply: one that holds nowhere is worse than any, a gap here)."""
    from zith.char.sweep import highest_supply
    names = corner_names(results)
    worst = [highest_supply({p: _need(results, "corners", names[(p, t)], "vmin", who)
                             for p in results["processes"]})[1]["vdd_min_V"] for t in results["temperatures"]]
    return [_number(v) for v in worst]


def _new_figure(ncols: int = 1):
    fig = Figure(figsize=SIZE_IN, dpi=spec.value("sweep", "image_dpi"), layout="constrained")
    FigureCanvasAgg(fig)
    axes = fig.subplots(1, ncols, sharey=True, squeeze=False)[0]
    return fig, list(axes)


def _process_lines(ax, results: dict, series: dict) -> None:
    for k, (process, ys) in enumerate(series.items()):
        ax.plot(results["temperatures"], ys, marker="o", color=PROCESS_COLOURS[k % len(PROCESS_COLOURS)],
                label=process)
    ax.set_xlabel("temperature (C)")
    ax.set_xticks(results["temperatures"])


def _delay_vs_temperature(results: dict) -> Figure:
    index, slew, load = (_need(results, "delay_point", key) for key in ("index", "slew_ns", "load_pf"))
    series = _per_process(results, "worst_delay_ns")
    fig, (ax,) = _new_figure()
    _process_lines(ax, results, series)
    ax.set_ylabel("worst-edge delay (ns)")
    ax.set_title(f"{_cell(results)}: worst-edge delay at slew {slew:g} ns, load {load:g} pF "
                 f"(table point {tuple(index)})")
    ax.legend(title="process", loc="best")
    return fig


def _disturbance_vs_temperature(results: dict) -> Figure:
    fig, axes = _new_figure(ncols=len(STATE_LABELS))
    for ax, (state, label) in zip(axes, STATE_LABELS.items()):
        amps = _per_process(results, "hold", "max_disturbance_A", state)
        _process_lines(ax, results, {p: [a * 1e6 for a in ys] for p, ys in amps.items()})
        ax.set_title(label)
    axes[0].set_ylabel("largest withstood disturbance (uA)")
    axes[0].legend(title="process", loc="best")
    fig.suptitle(f"{_cell(results)}: DC disturbance current the held state withstands", fontsize=7)
    return fig


def _vmin_vs_temperature(results: dict) -> Figure:
    ours = _per_process(results, "vmin", "ours", "vdd_min_V")
    kit_worst = _highest_over_processes(results, "kit")
    fig, (ax,) = _new_figure()
    _process_lines(ax, results, ours)
    ax.plot(results["temperatures"], kit_worst, color="black", linestyle="--", marker="x",
            label="kit-built, the highest\nover the processes")
    ax.set_ylabel("lowest supply that holds (V)")
    ax.set_title(f"{_cell(results)}: lowest supply that still holds the state")
    handles, labels = ax.get_legend_handles_labels()
    fig.legend(handles + [Line2D([], [], linestyle="none")], labels + [GAP_NOTE], loc="outside right upper")
    return fig


def _delay_vs_load(results: dict) -> Figure:
    loads = _need(results, "loads")
    for key in ("corner", "slew_ns", "loads_pf", "ours_ns", "kit_ns", "kit"):
        _need(results, "loads", key)
    x = [_number(v) for v in loads["loads_pf"]]
    fig, (ax,) = _new_figure()
    ax.plot(x, [_number(v) for v in loads["ours_ns"]], marker="o", color=PROCESS_COLOURS[0], label=_cell(results))
    ax.plot(x, [_number(v) for v in loads["kit_ns"]], marker="x", color="black", linestyle="--",
            label=f"kit-built: {loads['kit']}")
    ax.set_xlabel("load (pF)")
    ax.set_ylabel("worst-edge delay (ns)")
    ax.set_title(f"{_cell(results)}: worst-edge delay at {loads['corner']}, input slew {loads['slew_ns']:g} ns\n"
                 f"both on {_need(results, 'loads', 'netlists')} netlists")
    ax.legend(loc="upper left")
    return fig


PLOTS = {DELAY_VS_TEMPERATURE: _delay_vs_temperature, DISTURBANCE_VS_TEMPERATURE: _disturbance_vs_temperature,
         VMIN_VS_TEMPERATURE: _vmin_vs_temperature, DELAY_VS_LOAD: _delay_vs_load}


def figure(results: dict, name: str) -> Figure:
    """The matplotlib figure of one plot, e.g. figure(results, 'vmin_vs_temperature.png')."""
    if name not in PLOTS:
        raise ValueError(f"{name!r} is not a plot (plots: {', '.join(PLOTS)})")
    with matplotlib.style.context(["default", STYLE]):
        return PLOTS[name](results)


def _plot_png(results: dict, name: str) -> bytes:
    # the style must hold while saving too: some parameters are read only when the figure is drawn
    with matplotlib.style.context(["default", STYLE]):
        buffer = io.BytesIO()
        PLOTS[name](results).savefig(buffer, format="png", metadata={"Software": None})
        return buffer.getvalue()


def _layout_png(gds: Path) -> bytes:
    import klayout.db as kdb
    import klayout.lay as klay

    if not Path(gds).exists():
        raise FileNotFoundError(f"{gds}: no layout to draw (make gds writes it)")
    width, height = (round(s * spec.value("sweep", "image_dpi")) for s in SIZE_IN)
    view = klay.LayoutView()
    for key, value in {"background-color": "#ffffff", "grid-visible": "false",
                       "full-hierarchy-new-cell": "true", "text-visible": "true"}.items():
        view.set_config(key, value)
    view.load_layout(str(gds), True)
    view.load_layer_props(str(kit.layer_properties()))
    view.max_hier()
    view.zoom_fit()
    return view.get_pixels_with_options(width, height, 1, 1, 0, kdb.DBox()).to_png_data()


# ---------------------------------------------------------------- the source digest in the PNG

def _results_digest(results: dict) -> str:
    return hashlib.sha256(json.dumps(results, sort_keys=True).encode()).hexdigest()


def _file_digest(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _with_source(png: bytes, digest: str) -> bytes:
    """The PNG again (Pillow, fixed settings) with a text chunk zith-source = digest."""
    info = PngImagePlugin.PngInfo()
    info.add_text(SOURCE_KEY, digest)
    buffer = io.BytesIO()
    Image.open(io.BytesIO(png)).save(buffer, format="PNG", pnginfo=info)
    return buffer.getvalue()


def source_digest(path: Path) -> str:
    """The zith-source digest a PNG carries; ImageError when it is unreadable (every chunk's CRC and
    the pixel data checked) or carries none."""
    try:
        with Image.open(path) as image:
            image.verify()
        with Image.open(path) as image:
            image.load()
            text = dict(image.text)
    except Exception as err:        # Pillow raises several kinds for a damaged or foreign file
        raise ImageError(f"{path} is not a readable PNG: {err}") from None
    if SOURCE_KEY not in text:
        raise ImageError(f"{path} carries no {SOURCE_KEY!r} text chunk: it was not written by zith.views.plots")
    return text[SOURCE_KEY]


# ---------------------------------------------------------------- writing and checking

def write_images(results: dict, gds: Path, folder: Path) -> list:
    """Draws every image owed into folder; draws all before writing any, so that results lacking a
    value leave the folder as it was."""
    digest = _results_digest(results)
    images = {name: _with_source(_plot_png(results, name), digest)
              for name in images_for(results) if name in PLOTS}
    images[LAYOUT] = _with_source(_layout_png(gds), _file_digest(gds))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name in images_for(results):
        (folder / name).write_bytes(images[name])
        written.append(folder / name)
    return written


def image_problems(results: dict, gds: Path, folder: Path) -> list:
    """What is wrong with the images in folder: missing, over image_max_bytes, unreadable, without a
    zith-source, or drawn from other results or another GDS. An empty list: all good."""
    cell, limit = _cell(results), spec.value("sweep", "image_max_bytes")
    current = {name: (_results_digest(results), "sweep results") for name in images_for(results) if name in PLOTS}
    if Path(gds).exists():
        current[LAYOUT] = (_file_digest(gds), f"layout {gds}")
    problems = [] if Path(gds).exists() else [f"{cell}: {gds} is missing, so {LAYOUT} cannot be checked"]
    for name in images_for(results):
        path = Path(folder) / name
        if not path.exists():
            problems.append(f"{cell}: {path} is missing")
            continue
        size = path.stat().st_size
        if size > limit:
            problems.append(f"{cell}: {path} is {size} bytes, over image_max_bytes {limit}")
        try:
            found = source_digest(path)
        except ImageError as err:
            problems.append(f"{cell}: {err}")
            continue
        if name in current and found != current[name][0]:
            problems.append(f"{cell}: {path} was drawn from other data than the current "
                            f"{current[name][1]} (zith-source {found[:12]}, current {current[name][0][:12]})")
    return problems
