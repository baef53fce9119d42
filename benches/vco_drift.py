#!/usr/bin/env python3
import concurrent.futures
import math
import os
import re
import resource
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import characterise  # noqa: E402
from model.characterise import CharError  # noqa: E402
from tools import pllmeas  # noqa: E402

COLD = -40.0
HOT = 125.0
Q_COLD = 12.0          # the coil's Q at the cold end of the range
Q_HOT = 10.0           # and at the hot end, where its series loss is largest
TARGET = 5.0e9
START_BAND = 14        # the search's first pair, CB 14 and 15, brackets 5 GHz cold at tt
BANDS = 32
FB_NONE, FB_MID, FB_ALL = 0, 3, 7   # fine cells on: 0000000, 0000111, 1111111
# Each run starts from its own operating point with the big kick and settles within 2 % in 1.1 to 1.8 ns at the
# three corners. Against a 12 ns run, 6 ns reads the frequency 0.30 MHz lower cold at tt, where the amplitude still
# creeps by 0.1 % a ns, and 0.06 MHz higher hot: the margins read about 0.36 MHz high.
RUN = 6e-9
KICK = characterise.KICK_BIG
WORKERS = 2
LOWER_PRIORITY = 5     # niceness of this bench's process and its ngspice runs
TEMP_TOL = 1e-6
Q_TOL = 1e-9
# The sensor is a diode-connected NMOS at 100 nA, in weak inversion, whose gate voltage falls by about 0.9 mV/K
# (143 mV from -40 to 125 C at tt). Half of that fall must show between the cold and the hot run, so that a .temp
# left over from the corner's header cannot pass as the asked temperature.
SENSE_FALL_MIN = 0.07

# BIAS with an ammeter between the bias cell's IBVCO and the oscillator
_BIAS_PIN = "xbias vdd 0 ena ibcp ibvco ibbuf"
if characterise.BIAS.count(_BIAS_PIN) != 1:
    raise CharError("the bias cell's line in characterise.BIAS has changed: the IBVCO ammeter has no place")
BIAS_METERED = (characterise.BIAS.replace(_BIAS_PIN, "xbias vdd 0 ena ibcp ibvco_bias ibbuf")
                + "* IBVCO from the bias cell into the oscillator\nVIBVCO ibvco_bias ibvco 0\n")

PROBES = """* the temperature and the coil's Q that the run simulates, and a sensor that follows its devices' temperature
BTEMP tprobe 0 V=temper
BQ qprobe 0 V={coil_q}
ISENSE vdd tsense 100n
XMSENSE tsense tsense 0 0 sg13_lv_nmos w=1u l=1u
"""
VECTORS = ("i(vibvco)", "v(tprobe)", "v(qprobe)", "v(tsense)")


# ---- PURE FUNCTIONS (tests/test_vco_drift.py) ----------------------------------------------------------
def header_param(text, name):
    """The value of `.param NAME=value` in a header, which must define it once."""
    found = re.findall(rf"^\s*\.param\s+{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise CharError(f"the header defines {name} {len(found)} times where once is expected")
    return characterise.spice_number(found[0])


def retarget_header(text, temp, coil_q):
    """signoff's header with its one .temp line and its one coil_q set to temp and coil_q.

    ngspice takes the last .temp it reads, so a .temp added after the header would win, but one added before it
    would not; the header's own line is replaced so that the deck holds a single .temp."""
    lines = text.splitlines()
    temps = [k for k, line in enumerate(lines) if re.match(r"^\s*\.temp\s+\S+\s*$", line, re.IGNORECASE)]
    quality = [k for k, line in enumerate(lines)
               if re.match(r"^\s*\.param\s+coil_q\s*=\s*\S+\s*$", line, re.IGNORECASE)]
    if len(temps) != 1 or len(quality) != 1:
        raise CharError(f"the header has {len(temps)} .temp lines and {len(quality)} coil_q lines; one of each "
                        "is expected")
    if any(re.search(r"\btemp\s*=", line, re.IGNORECASE) for line in lines if line.lstrip().startswith(".opt")):
        raise CharError("the header sets temp in an .option line too")
    lines[temps[0]] = f".temp {temp:g}"
    lines[quality[0]] = f".param coil_q={coil_q:g}"
    return "\n".join(lines) + "\n"


def q_cases(corner_q):
    """(name, cold Q, hot Q) of the two coil cases: the corner's Q at both ends, and Q falling from cold to hot."""
    if not corner_q > 0:
        raise CharError(f"the corner's coil_q {corner_q} is not positive")
    return [("corner_q", corner_q, corner_q), ("q_falling", Q_COLD, Q_HOT)]


def next_bands(measured, target=TARGET, start=START_BAND, bands=BANDS):
    """The band search at VMID with the fine bank at mid-code. measured: {CB: frequency}, CB 0 the highest band.
    Returns (band, []) once the band nearest target is known, else (None, up to two codes to run next)."""
    if not measured:
        first = min(max(start, 0), bands - 2)
        return None, [first, first + 1]
    codes = sorted(measured)
    if codes[0] < 0 or codes[-1] >= bands:
        raise CharError(f"a measured band lies outside 0..{bands - 1}")
    freqs = [measured[code] for code in codes]
    if not all(f > 0 and math.isfinite(f) for f in freqs):
        raise CharError("a band's frequency is not positive")
    if any(b >= a for a, b in zip(freqs, freqs[1:])):
        raise CharError(f"the frequency does not fall with CB over bands {codes}")
    above = [code for code in codes if measured[code] >= target]
    below = [code for code in codes if measured[code] < target]
    high = max(above) if above else None
    low = min(below) if below else None
    if high is not None and low == high + 1:
        return (high if measured[high] - target <= target - measured[low] else low), []
    if high is None and low == 0:
        return 0, []
    if low is None and high == bands - 1:
        return bands - 1, []
    first_free = 0 if high is None else high + 1
    last_free = bands - 1 if low is None else low - 1
    if len(codes) >= 2:
        c_a, c_b = sorted(sorted(codes, key=lambda code: abs(measured[code] - target))[:2])
        slope = (measured[c_b] - measured[c_a]) / (c_b - c_a)
        position = c_a + (target - measured[c_a]) / slope
    else:
        position = codes[0] + (0.5 if freqs[0] >= target else -0.5)
    # the two codes either side of the predicted crossing that have not run, else the two free codes nearest it
    pick = int(math.floor(position))
    codes = [code for code in (pick, pick + 1) if first_free <= code <= last_free]
    if not codes:
        pick = first_free if pick < first_free else last_free - 1
        codes = [code for code in (pick, pick + 1) if first_free <= code <= last_free]
    return None, codes


def case_figures(f_cold, f_hot, f_hot_vhi_none, f_cold_vlo_all):
    """Drift and margins of one coil case, in Hz. f_cold, f_hot: the band at FB 0000111 and VMID, cold and hot;
    f_hot_vhi_none: hot at FB 0000000 and VHI, the most a loop locked cold can reach; f_cold_vlo_all: cold at
    FB 1111111 and VLO, the least a loop locked hot can reach."""
    values = (f_cold, f_hot, f_hot_vhi_none, f_cold_vlo_all)
    if not all(math.isfinite(f) and f > 0 for f in values):
        raise CharError(f"a frequency of the case is not positive: {values}")
    if not f_hot_vhi_none > f_hot:
        raise CharError("hot, FB 0000000 at VHI is not above FB 0000111 at VMID")
    if not f_cold_vlo_all < f_cold:
        raise CharError("cold, FB 1111111 at VLO is not below FB 0000111 at VMID")
    return {"drift": f_cold - f_hot, "warm": f_hot_vhi_none - f_cold, "cool": f_hot - f_cold_vlo_all}


def worst_case(cases):
    """The judged figures over the coil cases {name: case_figures()}: the largest drift, the least warm and cool
    margins, and the least of all margins, each with the case that gave it."""
    if not cases:
        raise CharError("no coil case to judge")
    drift = max(cases, key=lambda name: cases[name]["drift"])
    warm = min(cases, key=lambda name: cases[name]["warm"])
    cool = min(cases, key=lambda name: cases[name]["cool"])
    margin = min(((name, side) for name in cases for side in ("warm", "cool")),
                 key=lambda key: cases[key[0]][key[1]])
    return {"drift": (cases[drift]["drift"], drift), "warm": (cases[warm]["warm"], warm),
            "cool": (cases[cool]["cool"], cool), "margin": (cases[margin[0]][margin[1]], f"{margin[0]} {margin[1]}")}


def check_conditions(readings, temp, coil_q):
    """A run's temperature and coil Q as simulated (the probes' samples) against those asked."""
    for name, asked, tol in (("v(tprobe)", temp, TEMP_TOL), ("v(qprobe)", coil_q, Q_TOL * coil_q)):
        if name not in readings or len(readings[name]) == 0:
            raise CharError(f"the run wrote no {name}")
        values = np.asarray(readings[name], dtype=float)
        if np.max(np.abs(values - asked)) > tol:
            raise CharError(f"{name} reads {values.min():g}..{values.max():g} where {asked:g} was asked")


def check_sensor(cold_volts, hot_volts, fall_min=SENSE_FALL_MIN):
    """The sensor's gate voltage must fall by at least fall_min from the cold run to the hot one."""
    fall = float(np.mean(cold_volts)) - float(np.mean(hot_volts))
    if not fall >= fall_min:
        raise CharError(f"the temperature sensor fell {fall * 1e3:.1f} mV from cold to hot, less than "
                        f"{fall_min * 1e3:.0f} mV: the runs were not at their temperatures")
    return fall


def measure(wave, t_stop):
    """(frequency, settled amplitude, mean IBVCO) of a run, read from the time its amplitude has settled."""
    missing = [name for name in ("time", "v(outp)", "v(outn)") + VECTORS if name not in wave]
    if missing:
        raise CharError(f"the run wrote no {', '.join(missing)}")
    t = wave["time"]
    if t[-1] < t_stop * (1 - 1e-6):
        raise CharError(f"the run ended at {t[-1]:.4e} s, before {t_stop:.4e} s")
    t_settled, amp = pllmeas.settled_amplitude(t, wave["v(outp)"], wave["v(outn)"])
    freq = pllmeas.frequency(t, wave["v(outp)"] - wave["v(outn)"], 0.0, t0=t_settled)
    ibvco = pllmeas.time_average(t, wave["i(vibvco)"], t_settled, float(t[-1]))
    if not ibvco > 0:
        raise CharError(f"IBVCO {ibvco:.3e} A does not flow from the bias cell into the oscillator")
    return freq, amp, ibvco


# ---- THE RUNS ------------------------------------------------------------------------------------------
def fb_code(cells):
    return "".join("1" if bit < cells else "0" for bit in range(6, -1, -1))


class Drift:
    def __init__(self, folder, vdd, header_text, pool):
        self.folder, self.vdd, self.header_text, self.pool = folder, vdd, header_text, pool
        self.levels = dict(zip(("vmid", "vlo", "vhi"), characterise.window_levels(vdd)))
        self.headers = {}
        self.runs = {}

    def header(self, temp, coil_q):
        key = (temp, coil_q)
        if key not in self.headers:
            path = os.path.join(self.folder, f"header_{temp:+.0f}c_q{coil_q:g}.spice")
            with open(path, "w") as handle:
                handle.write(retarget_header(self.header_text, temp, coil_q))
            self.headers[key] = path
        return self.headers[key]

    def submit(self, temp, coil_q, cb, cells, level):
        """A run's future; a run asked for twice is made once."""
        key = (temp, coil_q, cb, cells, level)
        if key not in self.runs:
            name = f"{'cold' if temp < 0 else 'hot'}_q{coil_q:g}_cb{cb:02d}_fb{cells}_{level}"
            text, tstop = characterise.osc_deck(name, cb, cells, self.levels[level], KICK, RUN,
                                                header=self.header(temp, coil_q), bias=BIAS_METERED,
                                                probes=PROBES, extra_vectors=VECTORS)
            self.runs[key] = self.pool.submit(self.run, name, text, tstop, temp, coil_q)
        return self.runs[key]

    def run(self, name, text, tstop, temp, coil_q):
        wave = characterise.run_deck(self.folder, name, text, tstop)
        check_conditions(wave, temp, coil_q)
        freq, amp, ibvco = measure(wave, tstop)
        return {"freq": freq, "amp": amp, "ibvco": ibvco, "sense": float(np.mean(wave["v(tsense)"]))}

    def result(self, temp, coil_q, cb, cells, level):
        return self.submit(temp, coil_q, cb, cells, level).result()

    def describe(self, temp, coil_q, cb, cells, level):
        run = self.result(temp, coil_q, cb, cells, level)
        return (f"# {temp:+.0f} C, Q {coil_q:g}: CB {cb}, FB {fb_code(cells)}, {level.upper()} "
                f"{self.levels[level]:.3f} V: {run['freq'] / 1e6:.2f} MHz, amplitude {run['amp']:.3f} V, "
                f"IBVCO {run['ibvco'] * 1e6:.1f} uA")

    def search(self, coil_q):
        """The band nearest TARGET, cold, at VMID with the fine bank at mid-code."""
        measured = {}
        while True:
            band, codes = next_bands(measured)
            if band is not None:
                return band, measured
            if not codes:
                raise CharError(f"the band search stopped with no band, bands {sorted(measured)} run")
            futures = {code: self.submit(COLD, coil_q, code, FB_MID, "vmid") for code in codes}
            for code, future in futures.items():
                measured[code] = future.result()["freq"]

    def measure_corner(self):
        corner_q = header_param(self.header_text, "coil_q")
        cases = q_cases(corner_q)
        band, searched = self.search(corner_q)
        plan = {}
        for name, q_cold, q_hot in cases:
            plan[name] = {"cold": (COLD, q_cold, band, FB_MID, "vmid"), "hot": (HOT, q_hot, band, FB_MID, "vmid"),
                          "hot_vhi_none": (HOT, q_hot, band, FB_NONE, "vhi"),
                          "cold_vlo_all": (COLD, q_cold, band, FB_ALL, "vlo")}
            for key in plan[name].values():
                self.submit(*key)
        lines = [f"# band search, cold, Q {corner_q:g}, FB {fb_code(FB_MID)} at VMID: "
                 + ", ".join(f"CB {code} {freq / 1e6:.2f} MHz" for code, freq in sorted(searched.items()))]
        figures = {}
        for name, q_cold, q_hot in cases:
            runs = {part: self.result(*key) for part, key in plan[name].items()}
            lines += [self.describe(*key) for key in plan[name].values()]
            fall = check_sensor(runs["cold"]["sense"], runs["hot"]["sense"])
            figures[name] = case_figures(runs["cold"]["freq"], runs["hot"]["freq"], runs["hot_vhi_none"]["freq"],
                                         runs["cold_vlo_all"]["freq"])
            lines.append(f"# case {name} (Q {q_cold:g} cold, {q_hot:g} hot): drift "
                         f"{figures[name]['drift'] / 1e6:.2f} MHz, warming margin {figures[name]['warm'] / 1e6:.2f} "
                         f"MHz, cooling margin {figures[name]['cool'] / 1e6:.2f} MHz; the temperature sensor fell "
                         f"{fall * 1e3:.1f} mV")
        worst = worst_case(figures)
        corner = self.result(*plan[cases[0][0]]["cold"]), self.result(*plan[cases[0][0]]["hot"])
        lines.append(f"# worst: drift in {worst['drift'][1]}, warming in {worst['warm'][1]}, cooling in "
                     f"{worst['cool'][1]}, margin: {worst['margin'][1]}")
        lines += [pllmeas.figure("band", band),
                  pllmeas.figure("drift_mhz", worst["drift"][0] / 1e6),
                  pllmeas.figure("warm_margin_mhz", worst["warm"][0] / 1e6),
                  pllmeas.figure("cool_margin_mhz", worst["cool"][0] / 1e6),
                  pllmeas.figure("margin_mhz", worst["margin"][0] / 1e6),
                  pllmeas.figure("ibvco_cold_ua", corner[0]["ibvco"] * 1e6),
                  pllmeas.figure("ibvco_hot_ua", corner[1]["ibvco"] * 1e6)]
        return lines


def main():
    # below lock_tt's priority, as bench vco_range
    os.nice(LOWER_PRIORITY)
    try:
        folder = characterise.env("SIGNOFF_DIR")
        vdd = float(characterise.env("SIGNOFF_VDD"))
        with open(characterise.env("SIGNOFF_HEADER")) as handle:
            header_text = handle.read()
    except (CharError, OSError, ValueError) as error:
        print(f"vco_drift: {error}", file=sys.stderr)
        return 1
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        try:
            lines = Drift(folder, vdd, header_text, pool).measure_corner()
        except (CharError, pllmeas.MeasureError, OSError) as error:
            pool.shutdown(wait=True, cancel_futures=True)
            print(f"vco_drift: no figures: {error}", file=sys.stderr)
            return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines.append(f"# ngspice CPU time {(usage.ru_utime + usage.ru_stime) / 60:.2f} min")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
