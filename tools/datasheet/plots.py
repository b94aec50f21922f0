#!/usr/bin/env python3
# Datasheet plots from sign-off runs

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

READ_NODES = ["v(xmac.rwlb15)", "v(xmac.rwlb0)", "v(xmac.rbl0)", "v(xmac.rref)", "v(xmac.se)", "v(dout0)"]
READS = {"fast": "r1", "lp": "r3"}
MODES = {"fast": "fast", "lp": "low-power"}
ACCESS_FIGURES = ["transistor_access_fast_ns", "model_access_fast_ns", "transistor_access_lp_ns", "model_access_lp_ns"]
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
CORNER_LINE = re.compile(r"# corner ([a-z][a-z0-9_]*), offset sigma (\S+) mV")

WIDTH_IN, HEIGHT_IN, DPI = 6.4, 4.0, 100


class PlotError(Exception):
    pass


def number(text, where):
    text = text.strip()
    if not NUMBER.fullmatch(text):
        raise PlotError(f"{where}: not a number: {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise PlotError(f"{where}: not a finite number: {text!r}")
    return value


def need_file(path, what):
    if not os.path.isfile(path):
        raise PlotError(f"no {what} at {path}")
    return path


# Specification

def read_limits(path):
    with open(need_file(path, "limits file"), "rb") as handle:
        try:
            data = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise PlotError(f"{path}: {error}")
    corners = {corner["name"]: corner for corner in data.get("corner", [])}
    specs = {spec["name"]: spec for spec in data.get("spec", [])}
    limits = {}
    for key, name in (("access_fast", "access_fast"), ("access_lp", "access_lp"), ("interval", "refresh_interval")):
        if name not in specs or "max" not in specs[name]:
            raise PlotError(f"{path}: no maximum for the spec row {name}")
        limits[key] = float(specs[name]["max"])
    if not corners:
        raise PlotError(f"{path}: no corners")
    return corners, limits


# Values table and bench logs of a run

def read_values(path, corners, rows):
    """Return {corner: {row: value}} for every corner and row asked for."""
    table = {}
    with open(need_file(path, "values table"), newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value"} - set(reader.fieldnames or [])
        if missing:
            raise PlotError(f"{path}: header lacks {', '.join(sorted(missing))}")
        for line, record in enumerate(reader, start=2):
            name, where = record["row"], record["where"]
            if name not in rows or where not in corners:
                continue
            if (where, name) in table:
                raise PlotError(f"{path}:{line}: {name} at {where} given twice")
            table[(where, name)] = number(record["value"] or "", f"{path}:{line} {name} at {where}")
    result = {}
    for corner in corners:
        for name in rows:
            if (corner, name) not in table:
                raise PlotError(f"{path}: no {name} at {corner}")
            result.setdefault(corner, {})[name] = table[(corner, name)]
    return result


def corners_in(path, known):
    """Corners that a values table covers, in the order of the limits file."""
    with open(need_file(path, "values table"), newline="") as handle:
        reader = csv.DictReader(handle)
        if "where" not in (reader.fieldnames or []):
            raise PlotError(f"{path}: header lacks where")
        present = {record["where"] for record in reader}
    corners = [corner for corner in known if corner in present]
    if not corners:
        raise PlotError(f"{path}: no rows at a known corner")
    return corners


def read_figures(path, names):
    """Return {name: value} from the "name = value" lines of a bench log."""
    found = {}
    with open(need_file(path, "bench log")) as handle:
        for line, text in enumerate(handle, start=1):
            match = re.fullmatch(r"([a-z][a-z0-9_]*) = (.*)", text.strip())
            if not match or match.group(1) not in names:
                continue
            name = match.group(1)
            if name in found:
                raise PlotError(f"{path}:{line}: {name} printed twice")
            found[name] = number(match.group(2), f"{path}:{line} {name}")
    for name in names:
        if name not in found:
            raise PlotError(f"{path}: no figure {name}")
    return found


def model_access(run, known):
    """Access figures of a model bench run at every corner its values table covers."""
    values = os.path.join(run, "spec", "values.csv")
    corners = corners_in(values, known)
    read_values(values, corners, ["model_fast", "model_lp"])
    figures = {}
    for corner in corners:
        log = os.path.join(run, "spec", "model", corner, "command.log")
        figures[corner] = read_figures(log, ACCESS_FIGURES)
        print(f"plots: {log}: " + ", ".join(f"{name} {figures[corner][name]:g}" for name in ACCESS_FIGURES))
    return corners, figures


# Waveforms written by wrdata

def read_wrdata(path, names):
    """Return {name: [values]} with the scale under "time" from a single-scale wrdata file."""
    with open(need_file(path, "waveform file")) as handle:
        header = handle.readline().split()
        if not header or NUMBER.fullmatch(header[0]):
            raise PlotError(f"{path}: no vector names on the first line (set wr_vecnames)")
        columns = {name: [] for name in header}
        for line, text in enumerate(handle, start=2):
            fields = text.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise PlotError(f"{path}:{line}: {len(fields)} columns, expected {len(header)}")
            for name, field in zip(header, fields):
                columns[name].append(number(field, f"{path}:{line} {name}"))
    result = {"time": columns[header[0]]}
    for name in names:
        if name not in columns:
            raise PlotError(f"{path}: no vector {name}")
        result[name] = columns[name]
    if len(result["time"]) < 2:
        raise PlotError(f"{path}: fewer than two samples")
    return result


# Read deck and its windows

def read_windows(deck):
    """Return {read: (wordline node, from ns, to ns)} from the deck's rwl_ measures."""
    pattern = re.compile(r"^\.meas\s+tran\s+rwl_(r\d+)\s+when\s+(v\([^)]+\))=\S+\s+fall=1\s+from=([\d.]+)n\s+to=([\d.]+)n", re.I)
    windows = {}
    with open(need_file(deck, "read deck")) as handle:
        for text in handle:
            match = pattern.match(text.strip())
            if match:
                read, node, start, end = match.groups()
                windows[read] = (node.lower(), float(start), float(end))
    for read in READS.values():
        if read not in windows:
            raise PlotError(f"{deck}: no measure rwl_{read} to give the read's window")
    return windows


def wave_deck(deck, waves):
    """Return the deck's lines with a control block that runs it and writes the waves."""
    with open(need_file(deck, "read deck")) as handle:
        lines = handle.read().rstrip().split("\n")
    if not lines or not re.fullmatch(r"\.end\s*", lines[-1], re.I):
        raise PlotError(f"{deck}: does not close with .end")
    if any(re.match(r"\s*\.control\b", line, re.I) for line in lines):
        raise PlotError(f"{deck}: already has a control block")
    control = [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "run",
        f"wrdata {waves} {' '.join(READ_NODES)}",
        ".endc",
    ]
    return lines[:-1] + control + [lines[-1]]


def netlist_source(run):
    """Describe the netlists of a run: extracted cells by name, the rest schematic."""
    folder = os.path.join(run, "netlists")
    if not os.path.isdir(folder):
        raise PlotError(f"no netlists folder at {folder}")
    extracted = sorted(name[:-len(".spice")] for name in os.listdir(folder)
                       if name.endswith(".spice") and not name.endswith(".schematic.spice"))
    if not extracted:
        return "schematic"
    names = ", ".join("array" if name == "gc_array" else name for name in extracted)
    return f"extracted {names}, schematic periphery"


def rerun_read(run, corner, work):
    """Rerun the read deck of a run with wrdata and return the waveform file."""
    deck = os.path.join(run, "spec", "read", corner, "run.sp")
    init = os.path.join(run, "spice")
    with open(need_file(os.path.join(init, ".spiceinit"), "ngspice init file")) as handle:
        if "set num_threads=1" not in handle.read():
            raise PlotError(f"{init}/.spiceinit does not hold ngspice to one thread")
    # Take the folder as absolute, because ngspice runs inside it
    work = os.path.abspath(work)
    os.makedirs(work, exist_ok=True)
    waves = os.path.join(work, f"read_{corner}.txt")
    copy = os.path.join(work, f"read_{corner}.sp")
    log = os.path.join(work, f"read_{corner}.log")
    for path in (waves, log):
        if os.path.exists(path):
            os.remove(path)

    # Write the deck beside the waves
    with open(copy, "w") as handle:
        handle.write("\n".join(wave_deck(deck, waves)) + "\n")
    print(f"plots: read deck {deck} -> {copy}")

    # Run it on one thread with the run's own models
    environment = dict(os.environ, SPICE_USERINIT_DIR=init)
    if not shutil.which("ngspice"):
        raise PlotError("ngspice is not on the path")
    print(f"plots: ngspice -b {copy} (a few minutes)", flush=True)
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", copy], cwd=work, env=environment,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        text = handle.read()
    errors = [line for line in text.split("\n") if re.match(r"\s*error", line, re.I)]
    if status != 0 or errors:
        reason = errors[0] if errors else f"exit status {status}"
        raise PlotError(f"read rerun failed, see {log}: {reason}")
    need_file(waves, "waveform file from the rerun")
    print(f"plots: wrote {waves}")
    return waves


# Edges of a read

def crossing(times, values, level, start, end, rising):
    for index in range(1, len(times)):
        if times[index] < start or times[index - 1] > end:
            continue
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            share = (level - before) / (after - before)
            return times[index - 1] + share * (times[index] - times[index - 1])
    return None


def value_at(times, values, moment):
    for index in range(1, len(times)):
        if times[index] >= moment:
            share = (moment - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise PlotError(f"no sample at {moment * 1e9:.3f} ns")


def read_edges(waves, node, start_ns, end_ns, vdd, name):
    """Times of the wordline fall, sense enable and DOUT0 edge, and the RBL0 and RREF swings."""
    times = waves["time"]
    start, end = start_ns * 1e-9, end_ns * 1e-9
    fall = crossing(times, waves[node], vdd / 2, start, end, False)
    sense = crossing(times, waves["v(xmac.se)"], vdd / 2, start, end, True)
    dout = waves["v(dout0)"]
    rising = value_at(times, dout, start) < vdd / 2
    edge = crossing(times, dout, vdd / 2, start, end, rising)
    for label, moment in (("wordline fall", fall), ("SE rise", sense), ("DOUT0 edge", edge)):
        if moment is None:
            raise PlotError(f"read {name}: no {label} between {start_ns:g} and {end_ns:g} ns")
    bitline = value_at(times, waves["v(xmac.rbl0)"], fall) - value_at(times, waves["v(xmac.rbl0)"], sense)
    reference = value_at(times, waves["v(xmac.rref)"], fall) - value_at(times, waves["v(xmac.rref)"], sense)
    return {
        "wordline_fall_ns": fall * 1e9, "se_rise_ns": sense * 1e9, "dout_ns": edge * 1e9,
        "dout_rising": rising, "rbl_swing_mv": bitline * 1e3, "rref_swing_mv": reference * 1e3,
    }


# Retention sweep through the model's runner

def params_corner(path):
    """Corner from the model bench's own line, "# corner NAME, offset sigma X mV"."""
    corner = None
    with open(need_file(path, "parameter file")) as handle:
        for line, text in enumerate(handle, start=1):
            if not re.match(r"#\s*corner\b", text):
                continue
            match = CORNER_LINE.fullmatch(text.strip())
            if not match:
                raise PlotError(f"{path}:{line}: garbled corner line: {text.strip()!r}")
            number(match.group(2), f"{path}:{line} offset sigma")
            if corner is not None:
                raise PlotError(f"{path}:{line}: a second corner line")
            corner = match.group(1)
    if corner is None:
        raise PlotError(f"{path}: no corner line (# corner NAME, offset sigma X mV)")
    return corner


def sweep_retention(params, work, temperatures):
    runner = os.path.join(ROOT, "tools", "model", "run.tcl")
    results = []
    for temperature in temperatures:
        folder = os.path.join(work, f"model_{temperature}c")
        result = subprocess.run(["tclsh", runner, os.path.abspath(params), folder, "-temp", str(temperature)],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise PlotError(f"model run at {temperature} C failed: {(result.stderr or result.stdout).strip()}")
        figures = {}
        for line in result.stdout.split("\n"):
            match = re.fullmatch(r"([a-z][a-z0-9_]*) = (\S+)", line.strip())
            if match:
                figures[match.group(1)] = match.group(2)
        for name in ("temperature_c", "retention_us"):
            if name not in figures:
                raise PlotError(f"model run at {temperature} C printed no {name}")
        used = number(figures["temperature_c"], f"model run at {temperature} C, temperature_c")
        if abs(used - temperature) > 1e-6:
            raise PlotError(f"model run at {temperature} C ran at {used} C")
        retention = number(figures["retention_us"], f"model run at {temperature} C, retention_us")
        print(f"plots: model at {temperature} C: retention {retention:.4g} us")
        results.append((temperature, retention))
    return results


# Drawing

def figure(panels, share=True):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7})
    canvas, axes = pyplot.subplots(1, panels, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, sharey=share, squeeze=False)
    return canvas, list(axes[0])


def save(canvas, path):
    import matplotlib.pyplot as pyplot
    canvas.savefig(path, dpi=DPI)
    pyplot.close(canvas)
    print(f"plots: wrote {path} ({os.path.getsize(path) // 1024} kB)")


def draw_read(waves, windows, corner, source, vdd, path):
    canvas, axes = figure(2)
    traces = [("RWLB", None, "tab:blue"), ("RBL0", "v(xmac.rbl0)", "tab:orange"), ("RREF", "v(xmac.rref)", "tab:green"),
              ("SE", "v(xmac.se)", "tab:red"), ("DOUT0", "v(dout0)", "tab:purple")]
    for axis, mode in zip(axes, READS):
        node, start, end = windows[READS[mode]]
        edges = read_edges(waves, node, start, end, vdd, READS[mode])
        print(f"plots: {MODES[mode]} read {READS[mode]}: {node} falls at {edges['wordline_fall_ns']:.3f} ns, "
              f"SE rises at {edges['se_rise_ns']:.3f} ns, DOUT0 {'rises' if edges['dout_rising'] else 'falls'} at "
              f"{edges['dout_ns']:.3f} ns, RBL0 falls {edges['rbl_swing_mv']:.0f} mV and RREF "
              f"{edges['rref_swing_mv']:.0f} mV by SE")
        low, high = (start - 0.5) * 1e-9, (end + 0.5) * 1e-9
        kept = [index for index, moment in enumerate(waves["time"]) if low <= moment <= high]
        times = [waves["time"][index] * 1e9 for index in kept]
        for label, name, colour in traces:
            name = name or node
            if label == "RWLB":
                label = f"RWLB{node.rstrip(')').split('rwlb')[-1]}"
            axis.plot(times, [waves[name][index] for index in kept], label=label, color=colour, linewidth=1)
        axis.set_title(f"{MODES[mode].capitalize()} read of a '1' ({READS[mode]})")
        axis.set_xlabel("time (ns)")
        axis.set_xlim(times[0], times[-1])
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("voltage (V)")
    axes[0].legend(loc="center left")
    canvas.suptitle(f"Read waveforms, transistor ({source}), {corner}", fontsize=9)
    canvas.tight_layout()
    save(canvas, path)


def draw_access(values, corners, limits, source, path):
    canvas, axes = figure(2, share=False)
    width = 0.38
    for axis, mode in zip(axes, ("fast", "lp")):
        places = range(len(corners))
        transistor = [values[corner][f"transistor_access_{mode}_ns"] for corner in corners]
        model = [values[corner][f"model_access_{mode}_ns"] for corner in corners]
        for offset, heights, label, colour in ((-width / 2, transistor, "transistor", "tab:blue"),
                                               (width / 2, model, "model", "tab:orange")):
            bars = axis.bar([place + offset for place in places], heights, width, label=label, color=colour)
            axis.bar_label(bars, fmt="%.2f" if mode == "fast" else "%.1f", fontsize=6, padding=1)
        limit = limits[f"access_{mode}"]
        axis.axhline(limit, color="tab:red", linestyle="--", linewidth=1)
        axis.text(0.98, limit, f"limit {limit:g} ns", color="tab:red", ha="right", va="bottom",
                  transform=axis.get_yaxis_transform())
        axis.set_ylim(0, limit * 1.15)
        axis.set_xlim(-0.6, len(corners) - 0.4)
        axis.set_xticks(list(places), corners, fontsize=7)
        axis.set_title(f"{MODES[mode].capitalize()} mode")
        axis.set_ylabel("access time (ns)")
        axis.grid(True, axis="y", linewidth=0.3)
    axes[0].legend(loc="upper left")
    where = f"at {corners[0]}" if len(corners) == 1 else "by corner"
    canvas.suptitle(f"Access time {where}, transistor ({source}) and model", fontsize=9)
    canvas.tight_layout()
    save(canvas, path)


def draw_retention(results, corner, limit, path):
    canvas, axes = figure(1)
    axis = axes[0]
    temperatures = [temperature for temperature, _ in results]
    axis.semilogy(temperatures, [retention for _, retention in results], marker="o", markersize=3, linewidth=1,
                  label="retention")
    axis.axhline(limit, color="tab:red", linestyle="--", linewidth=1)
    axis.text(temperatures[0], limit, f" limit {limit:g} us (refresh interval)", color="tab:red", va="bottom")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("retention (us)")
    axis.set_title(f"Retention against temperature, model with the {corner} parameters")
    axis.grid(True, linewidth=0.3)
    canvas.tight_layout()
    save(canvas, path)


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from sign-off runs.")
    parser.add_argument("--read-run", help="read bench run folder (build/signoff/mesogc.sim.read)")
    parser.add_argument("--read-corner", default="tt")
    parser.add_argument("--model-run", help="model bench run folder (build/signoff/mesogc.sim.model)")
    parser.add_argument("--params", help="model parameter file")
    parser.add_argument("--limits", default=os.path.join(ROOT, "signoff", "mesogc.limits.toml"))
    parser.add_argument("--temperatures", default="0:85:5", help="FIRST:LAST:STEP in C")
    parser.add_argument("--work", required=True, help="scratch folder for the reruns")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    args = parser.parse_args()
    if not (args.read_run or args.model_run or args.params):
        parser.error("give --read-run, --model-run or --params")

    # Fail before the reruns, not after them, when matplotlib is missing
    try:
        import matplotlib
    except ImportError:
        print(f"plots: {sys.executable} has no matplotlib (make datasheet-venv)", file=sys.stderr)
        return 1

    try:
        corners, limits = read_limits(args.limits)
        os.makedirs(args.out, exist_ok=True)

        # Read waveforms
        if args.read_run:
            if args.read_corner not in corners:
                raise PlotError(f"corner {args.read_corner} is not in {args.limits}")
            deck = os.path.join(args.read_run, "spec", "read", args.read_corner, "run.sp")
            windows = read_windows(deck)
            source = netlist_source(args.read_run)
            waves = read_wrdata(rerun_read(args.read_run, args.read_corner, args.work), READ_NODES)
            print(f"plots: {len(waves['time'])} samples of {', '.join(READ_NODES)}")
            vdd = float(corners[args.read_corner]["vdd"])
            draw_read(waves, windows, args.read_corner, source, vdd, os.path.join(args.out, "datasheet_read.png"))

        # Access time by corner
        if args.model_run:
            corners_run, values = model_access(args.model_run, list(corners))
            source = netlist_source(args.model_run)
            draw_access(values, corners_run, limits, source, os.path.join(args.out, "datasheet_access.png"))

        # Retention against temperature
        if args.params:
            parts = args.temperatures.split(":")
            if len(parts) != 3:
                raise PlotError(f"--temperatures {args.temperatures}: expected FIRST:LAST:STEP")
            first, last, step = (int(number(part, "--temperatures")) for part in parts)
            if step <= 0 or last < first:
                raise PlotError(f"--temperatures {args.temperatures}: no rising sweep")
            corner = params_corner(args.params)
            if corner not in corners:
                raise PlotError(f"{args.params}: corner {corner} is not in {args.limits}")
            print(f"plots: parameters {args.params} ({corner})")
            results = sweep_retention(args.params, os.path.join(args.work, "retention"), range(first, last + 1, step))
            draw_retention(results, corner, limits["interval"], os.path.join(args.out, "datasheet_retention.png"))
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
