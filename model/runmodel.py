"""Build horizonclock's real-number model with Verilator and run its scenarios.

API (what model/characterise.py and the benches call):

    binary = build(folder, optimise=True)
        Compiles model/*.sv, rtl/*.sv and the scenario bench (model/pll_bench.sv) with `verilator --binary
        --timing` into `folder` (once; a later run() reuses the binary). Returns the binary's path. With
        optimise=False the C++ is compiled without optimisation: a build of half the CPU time whose runs take
        about four times as long, with the same figures.

    result = run(binary, params_path, scenario, edges_path=None, **plusargs)
        (edges_path: where the per-pair file goes; by default a new file beside the binary, so that runs in
        parallel threads do not share one)
        Runs one scenario ("cold", "relock", "step" or "unit") with the parameter file `params_path`. Keyword
        arguments become plusargs (+name=value; True gives a bare +name): relock_case="vlo" ("vhi"; "fine": HOLD
        written step_hold_us=1 after a fine step), div_offset_s=-200e-12, hold_us=10, start_ps=120, cycles=90,
        icp=2, max_cycles=3125. "step" and "unit" add +nologic.
        Returns a dict:
            figures   {name: float}, every `name = value` line the scenario printed
            edges     {"t": array of reference-edge times (s), "err": PFD errors (s, DIV minus REF),
                       "closed": 1 where the pump was enabled}, one entry per PFD pair
            seconds   the run's wall time
            log       the scenario's standard output
        The figures that the edges also determine (cold_lock_us, relock_us; start, worst and mean errors of the
        step) are computed again here from the edges, and a disagreement is an error.

    Every failure raises ModelError: a build or run that fails, a scenario that prints "error:" or does not
    print "done", a garbled or missing figure or edge file, figures that disagree with the edges.

Figures of a scenario (all from the model; times from ENA or from the HOLD release):
    cold:   cold_lock_us (PFD error within +-50 ps for 32 consecutive reference cycles with the pump enabled,
            on the run that is unbroken when the logic has held LOCK for 64 cycles), logic_lock_us, lock_runs,
            post_lock_worst_ps, band_code, fb_cells, icp_code, vctrl_v, vctrl_rail_events, calfail
    relock: relock_us (same criterion, from the CLKSYS edge that takes the write releasing HOLD), logic_relock_us,
            relock_start_error_ps, vctrl_before_hold_v, vc1_before_hold_v, vc1_after_hold_v, div_offset_ps, ...;
            with relock_case="fine" also step_to_hold_write_us and hold_write_to_hold_us (the logic's wait)
    step:   start_error_ps, settle_error_ps (worst |error| of the last 32 pairs), settle_mean_error_ps,
            drift_ps (least-squares slope over the last 32 pairs times R*C1), pairs, vctrl_5ghz_v, ...
    unit:   checks of the blocks against independent answers (edges is None): unit_lpf_rk4_error_uv,
            unit_up_charge_rel_error, unit_dn_charge_rel_error, unit_div_first_error_fs, unit_vco_ramp_error_fs,
            unit_pump_zero_ok and unit_pair0..4_charge_error_fc (PFD pairs above, below and between the pump's
            zero and no error, and beyond its knee either side, against the pump's curve), unit_pass (1 when all
            are within tolerance; otherwise the scenario fails)
"""
import math
import os
import re
import subprocess
import tempfile
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Packages first, then the blocks, the model's top, the logic and the scenario bench.
MODEL_FILES = ["pll_params.sv", "pll_cp.sv", "pll_lpf.sv", "pll_vco_div.sv", "pll_bias.sv", "pll_refbuf.sv",
               "pll_pfd.sv", "pll_lockdet.sv", "pll_cmpwin.sv", "pll_model.sv"]
RTL_FILES = ["pll_regs.sv", "pll_ctrl.sv"]
BENCH_FILE = "pll_bench.sv"
BINARY = "pll_bench"

SCENARIOS = ("cold", "relock", "step", "unit")
NOLOGIC = ("step", "unit")   # scenarios that drive the codes through the preset path
LOCK_WINDOW_S = 50e-12   # the specification's lock: |PFD error| <= 50 ps ...
LOCK_CYCLES = 32         # ... for 32 consecutive reference cycles
EDGES_HEADER = "# ref_time_s pfd_error_s cpen"

BUILD_TIMEOUT_S = 900
RUN_TIMEOUT_S = 600


class ModelError(Exception):
    """A build, run or output of the model that cannot be used."""


def sources(root=ROOT):
    """The files of the model's build, in compile order."""
    files = [os.path.join(root, "model", name) for name in MODEL_FILES]
    files += [os.path.join(root, "rtl", name) for name in RTL_FILES]
    files.append(os.path.join(root, "model", BENCH_FILE))
    missing = [path for path in files if not os.path.isfile(path)]
    if missing:
        raise ModelError(f"missing source files: {', '.join(missing)}")
    return files


def build(folder, root=ROOT, verilator="verilator", jobs=2, optimise=True):
    """Compile the model into folder; return the binary's path."""
    os.makedirs(folder, exist_ok=True)
    # one compilation unit: split, every generated file parses Verilator's headers again (twice the CPU time)
    make_flags = "VM_PARALLEL_BUILDS=0" + ("" if optimise else " OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0")
    command = [verilator, "--binary", "--timing", "-O2", "--top-module", "pll_bench", "-Mdir", folder,
               "-o", BINARY, "--build-jobs", str(jobs), "-MAKEFLAGS", make_flags,
               # the event-driven blocks wait for delays computed at run time; the bench initialises variables
               "-Wno-ZERODLY", "-Wno-PROCASSINIT", "-Wno-fatal"] + sources(root)
    log = os.path.join(folder, "build.log")
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                    timeout=BUILD_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise ModelError(f"verilator did not finish in {BUILD_TIMEOUT_S} s; see {log}") from None
    binary = os.path.join(folder, BINARY)
    if result.returncode != 0 or not os.path.isfile(binary):
        raise ModelError(f"verilator failed (exit {result.returncode}); see {log}")
    return binary


def plusargs(scenario, params_path, edges_path, extra):
    """The command line's plusargs for one run."""
    if scenario not in SCENARIOS:
        raise ModelError(f"unknown scenario {scenario!r}; one of {', '.join(SCENARIOS)}")
    args = [f"+params={params_path}", f"+scenario={scenario}", f"+edges={edges_path}"]
    if scenario in NOLOGIC:
        args.append("+nologic")
    for name, value in sorted(extra.items()):
        if not re.fullmatch(r"[a-z_][a-z0-9_]*", name):
            raise ModelError(f"plusarg name {name!r} is not a plain identifier")
        if value is True:
            args.append(f"+{name}")
        elif value is False or value is None:
            continue
        elif isinstance(value, float):
            args.append(f"+{name}={value:.12g}")
        else:
            args.append(f"+{name}={value}")
    return args


FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def parse_figures(text):
    """Figures from a scenario's output: each `name = number` line. The output must end its scenario with a line
    `done` and hold no `error:` line; a figure line whose value is not a finite number, or a name given twice, is
    an error."""
    figures = {}
    done = False
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if line.startswith("error:"):
            raise ModelError(f"the scenario failed: {line[6:].strip()}")
        if line == "done":
            done = True
            continue
        match = FIGURE.match(line)
        if not match:
            continue
        name, raw = match.groups()
        try:
            value = float(raw)
        except ValueError:
            raise ModelError(f"line {number}: figure {name} has no number: {raw!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"line {number}: figure {name} is not finite: {raw!r}")
        if name in figures:
            raise ModelError(f"line {number}: figure {name} given twice")
        figures[name] = value
    if not done:
        raise ModelError("the scenario did not finish (no 'done' line)")
    if not figures:
        raise ModelError("the scenario printed no figures")
    return figures


def read_edges(path):
    """The per-pair file: header line, then `ref_time_s pfd_error_s cpen` rows with increasing times.
    Returns {"t", "err", "closed"} as numpy arrays."""
    if not os.path.isfile(path):
        raise ModelError(f"no edge file {path}")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or lines[0].strip() != EDGES_HEADER:
        raise ModelError(f"{path}: the first line is not the header {EDGES_HEADER!r}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise ModelError(f"{path}:{number}: {len(fields)} fields where 3 are expected")
        try:
            t, err, closed = float(fields[0]), float(fields[1]), int(fields[2])
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number: {line!r}") from None
        if not (math.isfinite(t) and math.isfinite(err)) or closed not in (0, 1):
            raise ModelError(f"{path}:{number}: a value is not finite or cpen is not 0/1: {line!r}")
        rows.append((t, err, closed))
    if not rows:
        raise ModelError(f"{path}: no PFD pairs")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ModelError(f"{path}: reference times do not increase")
    return {"t": data[:, 0], "err": data[:, 1], "closed": data[:, 2].astype(int)}


def lock_time(t, err, closed, tref, window=LOCK_WINDOW_S, cycles=LOCK_CYCLES):
    """When the last unbroken run of in-window pairs reached `cycles` pairs, or None if the last run is shorter.

    A pair counts when the pump was enabled (closed) and |err| <= window; a pair outside, a pair with the pump
    off, or a gap of more than 1.5 reference periods between pairs ends the run. The time is the later edge of
    the pair that completed `cycles` (its reference edge, or its DIV edge when DIV lags)."""
    t = np.asarray(t, dtype=float)
    err = np.asarray(err, dtype=float)
    closed = np.asarray(closed)
    if not (len(t) == len(err) == len(closed)) or len(t) == 0:
        raise ModelError("lock_time needs equal, non-empty arrays")
    run, reached = 0, None
    for k in range(len(t)):
        if k > 0 and t[k] - t[k - 1] > 1.5 * tref:
            run = 0
        run = run + 1 if (closed[k] and abs(err[k]) <= window) else 0
        if run == 0:
            reached = None
        if run == cycles:
            reached = t[k] + max(err[k], 0.0)
    return reached


def settle_figures(err, last=LOCK_CYCLES):
    """Start error, worst |error| and mean error over the last `last` pairs, and the least-squares slope of the
    error over them (s per reference cycle)."""
    err = np.asarray(err, dtype=float)
    if len(err) < last + 1:
        raise ModelError(f"{len(err)} pairs; the figures need more than {last}")
    tail = err[-last:]
    slope = float(np.polyfit(np.arange(last, dtype=float), tail, 1)[0])
    return {"start": float(err[0]), "worst": float(np.max(np.abs(tail))), "mean": float(np.mean(tail)),
            "slope": slope}


def check_against_edges(scenario, figures, edges, tref):
    """Compute again from the edges what the scenario printed; raise on a disagreement."""
    def agree(name, value, tolerance):
        if name not in figures:
            raise ModelError(f"scenario {scenario} printed no {name}")
        if abs(figures[name] - value) > tolerance:
            raise ModelError(f"{name} = {figures[name]} printed, {value} from the edges")

    if scenario in ("cold", "relock"):
        reached = lock_time(edges["t"], edges["err"], edges["closed"], tref)
        if reached is None:
            raise ModelError("the edges show no lock at the end of the run")
        if scenario == "cold":
            agree("cold_lock_us", reached * 1e6, 1e-5)
        else:
            agree("relock_us", reached * 1e6 - figures.get("release_us", math.nan), 1e-5)
    else:
        fig = settle_figures(edges["err"][edges["closed"] == 1])
        agree("start_error_ps", fig["start"] * 1e12, 1e-3)
        agree("settle_error_ps", fig["worst"] * 1e12, 1e-3)
        agree("settle_mean_error_ps", fig["mean"] * 1e12, 1e-3)


def read_tref(params_path):
    """The reference period from a parameter file (the model itself checks every key)."""
    try:
        with open(params_path) as handle:
            for line in handle:
                words = line.split("#", 1)[0].split()
                if len(words) == 2 and words[0] == "tref_s":
                    return float(words[1])
    except (OSError, ValueError) as error:
        raise ModelError(f"{params_path}: {error}") from None
    raise ModelError(f"{params_path}: no tref_s")


def run(binary, params_path, scenario, edges_path=None, timeout=RUN_TIMEOUT_S, **extra):
    """Run one scenario; see the module's documentation."""
    if not os.path.isfile(binary):
        raise ModelError(f"no model binary {binary}: build() first")
    if not os.path.isfile(params_path):
        raise ModelError(f"no parameter file {params_path}")
    if edges_path is None:
        # a file of this run's own beside the binary, so that runs in parallel do not share one
        handle, edges_path = tempfile.mkstemp(prefix=f"edges_{scenario}_", suffix=".txt",
                                              dir=os.path.dirname(os.path.abspath(binary)))
        os.close(handle)
    elif os.path.exists(edges_path):
        os.remove(edges_path)
    command = [binary] + plusargs(scenario, os.path.abspath(params_path), os.path.abspath(edges_path), extra)
    start = time.monotonic()
    try:
        result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ModelError(f"scenario {scenario} did not finish in {timeout} s") from None
    seconds = time.monotonic() - start
    log = result.stdout + result.stderr
    if result.returncode != 0:
        errors = [line for line in log.splitlines() if "error" in line.lower() or "fatal" in line.lower()]
        raise ModelError(f"scenario {scenario} failed (exit {result.returncode}): {' | '.join(errors[:3])}")
    figures = parse_figures(result.stdout)
    if scenario == "unit":
        edges = None   # the unit checks clear each pulse by DIVRST: no PFD pair
        if figures.get("unit_pass") != 1:
            raise ModelError("the unit checks did not pass")
    else:
        edges = read_edges(edges_path)
        check_against_edges(scenario, figures, edges, read_tref(params_path))
    return {"figures": figures, "edges": edges, "seconds": seconds, "log": result.stdout}


def parse_spec(spec):
    """'scenario' or 'scenario:name=value:name=value' -> (scenario, {name: value})."""
    scenario, *items = spec.split(":")
    extra = {}
    for item in items:
        name, sep, value = item.partition("=")
        if not name:
            raise ModelError(f"bad run spec {spec!r}")
        extra[name] = value if sep else True
    return scenario, extra


def main(argv):
    """python3 model/runmodel.py FOLDER PARAMS SPEC [SPEC ...]
    Builds the model into FOLDER once, then runs each SPEC, 'scenario' or 'scenario:name=value:...' (for example
    relock:relock_case=vlo or relock:div_offset_s=-200e-12), printing '== SPEC', its figures and its run time."""
    if len(argv) < 4:
        print(main.__doc__)
        return 2
    folder, params_path, specs = argv[1], argv[2], argv[3:]
    runs = [parse_spec(spec) for spec in specs]
    binary = build(folder)
    for spec, (scenario, extra) in zip(specs, runs):
        result = run(binary, params_path, scenario, **extra)
        print(f"== {spec}")
        for name, value in result["figures"].items():
            print(f"{name} = {value:.6g}")
        print(f"run_seconds = {result['seconds']:.3f}")
    return 0


if __name__ == "__main__":
    import sys
    try:
        sys.exit(main(sys.argv))
    except ModelError as error:
        print(f"runmodel: {error}", file=sys.stderr)
        sys.exit(1)
