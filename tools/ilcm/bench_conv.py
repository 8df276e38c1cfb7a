"""Converter bench: the interpolator against Toh and McNeill on ideal sines, then output duty on the ring over seeds."""

import re

import numpy as np

from . import measure
from . import toh_mcneill as tm
from .bench_div import kit_cells
from .spice import (ERROR_PATTERNS, Corner, SimulationError, control, deck, mismatched_netlist, print_figure,
                    read_wrdata, run)

# ideal three-phase sines
SINE_FREQUENCY = 6.0e9
SINE_AMPLITUDE = 0.30
# Ring stage output impedance, estimated as half the ring's swing over a stage's peak current (0.3 V / 1 mA).
RING_OHMS = 300.0
MISMATCH = 0.02
SINE_SETTLE = 3
SINE_PERIODS = 6

# ring runs
TARGETS = ((5.0e9, "5g"), (6.0e9, "6g"), (7.0e9, "7g"))
POWER_TAG = "6g"
BANDS = 16
DAC_MID = 64
DAC_TOP = 127
SEEDS = range(1, 31)
SEARCH_STOP = 1.6e-9
SEARCH_SETTLE = 0.8e-9
SEARCH_STEP = 2e-12
NOMINAL_PERIODS = 12
SEED_SETTLE = 1.0
SEED_PERIODS = 5.5
STEPS_PER_CYCLE = 60
# Seeds start from the nominal sample's end state, except the nodes below, which each seed's operating point sets:
# vdc and the bias filter (a microsecond time constant) so that they start from the seed's own devices, and the
# nets inside kit cells, which are static and slow the operating point down threefold when held.
FREE_NODES = re.compile(r"v\((vdc|itune|iconv|iref|xbias\.[^)]*|xdac\.[^)]*|[^).]*\.[^).]*\.[^)]*)\)", re.I)

LOAD = "20f"
# One tspc23 clock input (13 fins of gate) and its wire.
DIVIDER_LOAD = "1f"
# The pair's load resistors are the interpolator's kind of resistor, so they get its 0.5% too.
MISMATCHED_RESISTORS = ("R1", "R2", "R3", "R4", "Rloadp", "Rloadn")
DRIVER = "INVx1_ASAP7_75t_L"

OPTIONS = ".option method=trap"
RECOVERED = re.compile(r"(gmin|source) stepping completed", re.I)


def run_recovered(corner, name, text):
    """run(), except that a singular matrix met on the way to an operating point that gmin or source stepping
    then found is not a failure.

    The ring's idle injection devices and thermal nodes make the first Newton step singular on some decks.
    """
    try:
        return run(corner, name, text)
    except SimulationError as failure:
        log_path = corner.dir / f"{name}.log"
        if "singular matrix" not in str(failure) or not log_path.is_file():
            raise
        log = log_path.read_text(errors="replace")
        others = [p for p in ERROR_PATTERNS if "singular" not in p.pattern and p.search(log)]
        if others or not RECOVERED.search(log) or "ILCM_RUN_DONE" not in log:
            raise
        return log


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    hit = re.fullmatch(r"([0-9.]+(?:e[+-]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not hit:
        raise SimulationError(f"can't read the value {text!r}")
    return float(hit.group(1)) * scale.get(hit.group(2), 1.0)


def subckt_text(netlist_text, name):
    hit = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n?", netlist_text)
    if not hit:
        raise SimulationError(f"the netlist has no subcircuit {name}")
    return hit.group(0)


def interpolator_ohms(s2d_text, rscale):
    hit = re.search(r"(?im)^R1\s+\S+\s+\S+\s+\{\s*([^*}\s]+)\s*\*\s*rscale\s*\}", s2d_text)
    if not hit:
        raise SimulationError("R1 of s2d is not written as {value*rscale}")
    return spice_number(hit.group(1)) * rscale


def variant(s2d_text, name, scales):
    """A copy of s2d renamed to name, with the named resistors scaled."""
    lines = []
    for line in s2d_text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            fields[1] = name
            line = " ".join(fields)
        elif fields and fields[0].lower() == ".ends":
            line = f".ends {name}"
        elif fields and fields[0].upper() in scales:
            fields[3] = f"{{({fields[3].strip('{}')})*{scales[fields[0].upper()]:.10f}}}"
            line = " ".join(fields)
        lines.append(line)
    return "\n".join(lines) + "\n"


# Toh-McNeill on ideal sines

SINE_CASES = {
    "nominal": {},
    "phase_plus": dict(zip(("R1", "R2"), tm.split(1.0, MISMATCH))),
    "phase_minus": dict(zip(("R1", "R2"), tm.split(1.0, -MISMATCH))),
    "amplitude_plus": dict(zip(("R3", "R4"), tm.split(1.0, MISMATCH))),
    "amplitude_minus": dict(zip(("R3", "R4"), tm.split(1.0, -MISMATCH))),
}


def sine_body(corner, s2d_text):
    vdc = corner.vdd / 2
    amplitude = SINE_AMPLITUDE
    f = SINE_FREQUENCY
    cells, parts = [], []
    for case, scales in SINE_CASES.items():
        cells.append(variant(s2d_text, f"s2d_{case}", scales))
        parts.append(f"""
* {case}
Vs1_{case} s1_{case} 0 sin({vdc} {amplitude} {f:.6g} 0 0 0)
Vs2_{case} s2_{case} 0 sin({vdc} {amplitude} {f:.6g} 0 0 120)
Vs3_{case} s3_{case} 0 sin({vdc} {amplitude} {f:.6g} 0 0 -120)
Vsdc_{case} sdc_{case} 0 dc {vdc}
Rs1_{case} s1_{case} p1_{case} {RING_OHMS:g}
Rs2_{case} s2_{case} p2_{case} {RING_OHMS:g}
Rs3_{case} s3_{case} p3_{case} {RING_OHMS:g}
Rsdc_{case} sdc_{case} vdc_{case} {RING_OHMS:g}
Xbias_{case} vdd 0 vdd iconv_{case} ibias
Xs2d_{case} vdd 0 p1_{case} p2_{case} p3_{case} vdc_{case} iconv_{case} outp_{case} outn_{case} div_{case} s2d_{case}
Cp_{case} outp_{case} 0 {{{LOAD}*cscale}}
Cn_{case} outn_{case} 0 {{{LOAD}*cscale}}
Cd_{case} div_{case} 0 {{{DIVIDER_LOAD}*cscale}}""")
    return "".join(cells) + f"\nVdd vdd 0 dc {corner.vdd}\n{OPTIONS}\n" + "\n".join(parts) + "\n"


def fit_window(wave, name, start, periods):
    t = wave["time"]
    inside = (t >= start) & (t <= start + (periods + 0.01) / SINE_FREQUENCY)
    return tm.fit_tone(t[inside], wave[name][inside], SINE_FREQUENCY)


def toh_mcneill(corner, netlist_text):
    s2d_text = subckt_text(netlist_text, "s2d")
    r = interpolator_ohms(s2d_text, corner.rscale)
    period = 1.0 / SINE_FREQUENCY
    step = period / 200
    stop = (SINE_SETTLE + SINE_PERIODS + 0.5) * period
    vectors = " ".join(f"v(xs2d_{case}.vp) v(xs2d_{case}.vn)" for case in SINE_CASES)
    lines = [f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
             f"wrdata sines.txt {vectors} v(outp_nominal) v(outn_nominal)"]
    body = sine_body(corner, s2d_text) + control(*lines)
    run_recovered(corner, "conv_sines", deck(corner, "converter on ideal three-phase sines", body, shunt=False))
    wave = read_wrdata(corner.dir / "sines.txt")

    start = SINE_SETTLE * period
    fits = {}
    for case in SINE_CASES:
        for side in ("vp", "vn"):
            fits[case, side] = fit_window(wave, f"v(xs2d_{case}.{side})", start, SINE_PERIODS)

    # nominal pair
    t = wave["time"]
    inside = (t >= start) & (t <= start + SINE_PERIODS * period)
    vp, vn = wave["v(xs2d_nominal.vp)"], wave["v(xs2d_nominal.vn)"]
    common = (vp[inside] + vn[inside]) / 2
    _, differential, _ = tm.fit_tone(t[inside], vp[inside] - vn[inside], SINE_FREQUENCY)
    opposition = tm.wrap(fits["nominal", "vp"][2] - fits["nominal", "vn"][2] - np.pi)
    duty, _ = measure.duty_cycle(t, wave["v(outp_nominal)"], wave["v(outn_nominal)"], start)

    # mismatch slopes against the relations, each resistor in series with the ring's impedance
    def lag(case):
        return tm.wrap(fits["nominal", "vp"][2] - fits[case, "vp"][2])

    def gain(case):
        return fits[case, "vn"][1] / fits["nominal", "vn"][1] - 1

    phase_slope = (lag("phase_plus") - lag("phase_minus")) / (2 * MISMATCH)
    amplitude_slope = (gain("amplitude_plus") - gain("amplitude_minus")) / (2 * MISMATCH)
    plus, minus = tm.loaded_mismatch(MISMATCH, r, RING_OHMS), tm.loaded_mismatch(-MISMATCH, r, RING_OHMS)
    phase_predicted = (tm.phase_error(plus) - tm.phase_error(minus)) / (2 * MISMATCH)
    amplitude_predicted = (tm.amplitude_error(plus) - tm.amplitude_error(minus)) / (2 * MISMATCH)

    print(f"# interpolator R = {r:g} ohm, ring impedance {RING_OHMS:g} ohm, A = {SINE_AMPLITUDE} V at "
          f"{SINE_FREQUENCY / 1e9:g} GHz, mismatch +-{MISMATCH:g}", flush=True)
    print_figure("conv_cm_ripple_mv", 1e3 * np.ptp(common))
    print_figure("conv_amp_ratio", differential / SINE_AMPLITUDE)
    print_figure("conv_vp_amp_ratio", 2 * fits["nominal", "vp"][1] / SINE_AMPLITUDE)
    print_figure("conv_vn_amp_ratio", 2 * fits["nominal", "vn"][1] / SINE_AMPLITUDE)
    print_figure("conv_pn_phase_deg", np.degrees(opposition))
    print_figure("conv_phase_slope_ratio", phase_slope / phase_predicted)
    print_figure("conv_amp_slope_ratio", amplitude_slope / amplitude_predicted)
    print_figure("conv_sine_duty_pct", duty)


# ring, bias, DAC and converter

def code_nets(band, dac):
    nets = [f"code_{(band >> i) & 1}" for i in range(4)]
    nets += [f"code_{(dac >> i) & 1}" for i in range(7)]
    return nets


def ring_body(corner, band, dac, include):
    """One converter on the ring with its bias and DAC; codes from two kit inverters held at 0 and 1.
    The DAC runs at range 2, its base current alone."""
    b = code_nets(band, dac)
    return f"""{include}
{OPTIONS} klu

* supplies
Vdd vdd 0 dc {corner.vdd}
Vs2d vdd_s2d 0 dc {corner.vdd}

* static codes
Vlevel_high level_high 0 dc {corner.vdd}
Vlevel_low level_low 0 dc 0
Xcode_0 0 vdd level_high code_0 {DRIVER}
Xcode_1 0 vdd level_low code_1 {DRIVER}

Xbias vdd 0 iref iconv ibias
Xdac vdd 0 iref code_0 code_1 {' '.join(b[4:])} itune idac
Xring vdd 0 p1 p2 p3 {' '.join(b[:4])} itune code_0 code_0 code_0 vdc ring
Xs2d vdd_s2d 0 p1 p2 p3 vdc iconv outp outn div_in s2d

* loads
Cp outp 0 {{{LOAD}*cscale}}
Cn outn 0 {{{LOAD}*cscale}}
Cd div_in 0 {{{DIVIDER_LOAD}*cscale}}
"""


def ring_run(corner, include, name, band, dac, stop, step, start=None, netlist=None, keep_state=False):
    """A transient from start (.ic lines; by default p1 low, p2 high, p3 low), optionally saving the end state."""
    start = start or f".ic v(p1)=0 v(p2)={corner.vdd} v(p3)=0"
    lines = [f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
             f"wrdata {name}.txt v(p1) v(p2) v(p3) v(outp) v(outn) i(vs2d)"]
    if keep_state:
        lines.append(f"wrnodev {name}.ic")
    body = ring_body(corner, band, dac, include) + start + "\n" + control(*lines)
    run_recovered(corner, name, deck(corner, f"converter on the ring, band {band}, DAC {dac}", body, netlist=netlist, shunt=False))
    return read_wrdata(corner.dir / f"{name}.txt")


def saved_state(path):
    """The .ic lines of a saved state, less the bias nodes, which each seed's own operating point sets."""
    if not path.is_file():
        raise SimulationError(f"missing saved state {path}")
    lines = [line for line in path.read_text().splitlines() if line.startswith(".ic") and not FREE_NODES.search(line)]
    if not any("v(p1)" in line for line in lines):
        raise SimulationError(f"saved state {path} holds no ring node")
    return "\n".join(lines)


def free_frequency(corner, include, band, dac, cache):
    if (band, dac) not in cache:
        wave = ring_run(corner, include, f"search_b{band}_d{dac}", band, dac, SEARCH_STOP, SEARCH_STEP)
        settled = wave["time"] >= SEARCH_SETTLE
        cache[band, dac] = measure.frequency(wave["time"][settled], wave["v(outp)"][settled], corner.vdd / 2)
    return cache[band, dac]


def codes_for(corner, include, target, cache):
    """Band by bisection at mid DAC, then the DAC code by interpolation between codes 0, mid and top."""
    low, high = 0, BANDS - 1
    while high - low > 1:
        middle = (low + high) // 2
        if free_frequency(corner, include, middle, DAC_MID, cache) > target:
            low = middle
        else:
            high = middle
    distance = {b: abs(np.log(free_frequency(corner, include, b, DAC_MID, cache) / target)) for b in (low, high)}
    band = min(distance, key=distance.get)
    points = (0, DAC_MID, DAC_TOP)
    frequencies = [free_frequency(corner, include, band, code, cache) for code in points]
    if np.any(np.diff(frequencies) <= 0):
        raise SimulationError(f"band {band}: frequency does not rise with DAC codes {points}: {frequencies}")
    return band, int(round(np.interp(target, frequencies, points)))


def duty_of(wave, period, settle):
    t = wave["time"]
    duty, _ = measure.duty_cycle(t, wave["v(outp)"], wave["v(outn)"], settle * period)
    return duty


def duty_runs(corner, include):
    cache = {}
    codes = {}
    for target, tag in TARGETS:
        codes[tag] = codes_for(corner, include, target, cache)
        print(f"# {target / 1e9:g} GHz: band {codes[tag][0]}, DAC {codes[tag][1]}", flush=True)

    # nominal sample, long enough to settle and hand its state to the seeds
    nominal, states, frequencies = {}, {}, {}
    for target, tag in TARGETS:
        band, dac = codes[tag]
        period = 1.0 / target
        wave = ring_run(corner, include, f"nominal_{tag}", band, dac, NOMINAL_PERIODS * period,
                        period / STEPS_PER_CYCLE, keep_state=True)
        t = wave["time"]
        frequencies[tag] = measure.frequency(t, wave["v(outp)"], corner.vdd / 2, skip=NOMINAL_PERIODS // 2)
        period = 1.0 / frequencies[tag]
        nominal[tag] = duty_of(wave, period, NOMINAL_PERIODS / 2)
        states[tag] = saved_state(corner.dir / f"nominal_{tag}.ic")
        if tag == POWER_TAG:
            tail = t >= NOMINAL_PERIODS / 2 * period
            first = measure.crossings(t[tail], wave["v(outp)"][tail], corner.vdd / 2, "rise")
            power = measure.mean_power_mw(t, wave["i(vs2d)"], corner.vdd, first[0], first[-1])
        print(f"# nominal {tag}: {frequencies[tag] / 1e9:.4g} GHz, duty {nominal[tag]:.3f}%", flush=True)

    # mismatch seeds, every device and the converter's resistors
    samples = {tag: [] for _, tag in TARGETS}
    for seed in SEEDS:
        netlist = mismatched_netlist(corner, seed, resistors=MISMATCHED_RESISTORS, in_subckts=("s2d",))
        for target, tag in TARGETS:
            band, dac = codes[tag]
            period = 1.0 / frequencies[tag]
            wave = ring_run(corner, include, f"seed{seed}_{tag}", band, dac, SEED_PERIODS * period,
                            period / STEPS_PER_CYCLE, states[tag], netlist)
            samples[tag].append(duty_of(wave, period, SEED_SETTLE))
        print(f"# seed {seed}: " + ", ".join(f"{tag} {samples[tag][-1]:.3f}%" for _, tag in TARGETS), flush=True)

    every = np.concatenate([samples[tag] for _, tag in TARGETS])
    for _, tag in TARGETS:
        print_figure(f"conv_freq_{tag}_ghz", frequencies[tag] / 1e9)
        print_figure(f"conv_duty_nominal_{tag}_pct", nominal[tag])
        print_figure(f"conv_duty_sigma_{tag}_pct", float(np.std(samples[tag], ddof=1)))
    print_figure("conv_power_mw", power)
    print_figure("duty_min_pct", measure.worst(every, "min"))
    print_figure("duty_max_pct", measure.worst(every, "max"))


def main():
    corner = Corner()
    corner.dir.mkdir(parents=True, exist_ok=True)
    netlist_text = open(corner.netlist).read()

    # code drivers, unless the cells already pull the kit inverter in
    include = ""
    if not re.search(rf"(?im)^\.subckt\s+{DRIVER}\s", netlist_text):
        (corner.dir / "kit_cells.sp").write_text(kit_cells([DRIVER]))
        include = f".include {corner.dir / 'kit_cells.sp'}"

    toh_mcneill(corner, netlist_text)
    duty_runs(corner, include)
    return 0
