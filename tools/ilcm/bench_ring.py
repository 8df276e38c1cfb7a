"""Ring bench: tuning over bands and DAC codes, DAC steps, and the phase transfer of one injection."""

from pathlib import Path

import numpy as np

from . import measure
from .bench_div import kit_cells
from .spice import Corner, SimulationError, control, deck, print_figure, read_wrdata, run

DRIVER = "INVx1_ASAP7_75t_L"
BANDS = 16
CODES = 128
TUNING_CODES = (0, 32, 64, 96, 127)
TARGET_HZ = 6.0e9
REF_HZ = 250e6
STRENGTHS = (1, 3, 7)
RANGE_NOMINAL = 2

# Phases of the pulse against the ring, as fractions of its period. Closer near the null for the slopes.
PHASES = (-0.5, -0.25, -0.125, -0.0625, 0.0, 0.0625, 0.125, 0.25, 0.5)

# Tuning runs: a kicked start, then whole periods.
TUNING_SETTLE_PERIODS = 1.5
TUNING_PERIODS = 3
STEPS_PER_PERIOD = 50

# PTC runs: the pulse after the ring settles, the phase read after the disturbance dies out.
PTC_PULSE_AT = 0.7e-9
PTC_AFTER = 1.0e-9
PTC_READ = 4


def bits(code, width):
    return [(code >> i) & 1 for i in range(width)]


def bench_body(corner, include):
    """Bias, DAC and ring with their loads; code levels and the reference come from bench sources."""
    vdd = corner.vdd
    band = " ".join(f"b{i}" for i in range(4))
    dac = " ".join(f"d{i}" for i in range(7))
    drivers = []
    for name in [f"b{i}" for i in range(4)] + ["r0", "r1"] + [f"d{i}" for i in range(7)] + ["en", "s0", "s1", "s2"]:
        drivers.append(f"Vlevel_{name} level_{name} 0 dc 0")
        drivers.append(f"Xdrive_{name} 0 vdd level_{name} {name} {DRIVER}")
    drivers = "\n".join(drivers)
    return f"""{include}
.option method=trap

* supplies
Vdd vdd 0 dc {vdd}
Vring vdd vdd_ring dc 0

* code drivers (a kit inverter each, so a level of 0 V asserts the bit)
{drivers}

* reference through a real source impedance
Vref ref_source 0 pulse(0 {vdd} 1 20p 20p 1 2)
Rref ref_source ref_in {{1k*rscale}}

Xbias vdd 0 iref iconv ibias
Xdac vdd 0 iref r0 r1 {dac} itune idac
Xring vdd_ring 0 p1 p2 p3 {band} itune g0 g1 g2 vdc ring
Xrefbuf vdd 0 ref_in ref refbuf
Xpulse vdd 0 ref en s0 s1 s2 samp g0 g1 g2 injpulse

* converter interpolator and pair gates
Rs2d1 p1 vp {{4k*rscale}}
Rs2d2 p3 vp {{4k*rscale}}
Rs2d3 p2 vn {{4k*rscale}}
Rs2d4 vdc vn {{4k*rscale}}
Nload_vp vdd vp vdd vdd pmos_lvt l=20n nfin=8
Nload_vn vdd vn vdd vdd pmos_lvt l=20n nfin=8
Nload_conv iconv iconv vdd vdd pmos_lvt l=40n nfin=8

* sampler inputs: A on p3 and p1, B on p2 and p1, and both clocks
Nload_a_inp vdd p3 vdd vdd pmos_lvt l=20n nfin=64
Nload_a_inn vdd p1 vdd vdd pmos_lvt l=20n nfin=64
Nload_b_inp vdd p2 vdd vdd pmos_lvt l=20n nfin=64
Nload_b_inn vdd p1 vdd vdd pmos_lvt l=20n nfin=64
Nload_samp_a 0 samp 0 0 nmos_lvt l=20n nfin=16
Nload_samp_b 0 samp 0 0 nmos_lvt l=20n nfin=16
"""


def level_lines(values):
    """alter lines that set each code driver's input; a driver inverts, so bit 1 takes 0 V."""
    return [f"alter vlevel_{name} dc={0.0 if bit else value}" for name, bit, value in values]


def code_levels(corner, band, dac, strength=0, enable=0, range_code=RANGE_NOMINAL):
    vdd = corner.vdd
    values = [(f"b{i}", b, vdd) for i, b in enumerate(bits(band, 4))]
    values += [(f"r{i}", b, vdd) for i, b in enumerate(bits(range_code, 2))]
    values += [(f"d{i}", b, vdd) for i, b in enumerate(bits(dac, 7))]
    values += [(f"s{i}", b, vdd) for i, b in enumerate(bits(strength, 3))]
    values.append(("en", enable, vdd))
    return level_lines(values)


# tuning

def tuning(corner, include, guess):
    """Free-running frequency at every band and the tuning codes, all in one session."""
    lines = []
    files = {}
    for band in range(BANDS):
        period = 1.0 / guess(band)
        stop = (TUNING_SETTLE_PERIODS + TUNING_PERIODS + 1) * period
        step = period / STEPS_PER_PERIOD
        for code in TUNING_CODES:
            name = f"tune_b{band}_d{code}.txt"
            files[band, code] = (name, TUNING_SETTLE_PERIODS * period)
            lines += code_levels(corner, band, code)
            lines += [f"tran {step:.4g} {stop:.4g} 0 {step:.4g}", f"wrdata {name} v(p1) v(p3) i(vring)"]
    kick = f".ic v(p1)=0 v(p2)={corner.vdd} v(p3)=0\n"
    body = bench_body(corner, include) + kick + control(*lines)
    run(corner, "tuning", deck(corner, "ring tuning over bands and DAC codes", body))
    frequency = np.zeros((BANDS, len(TUNING_CODES)))
    power = np.zeros_like(frequency)
    for (band, code), (name, settle) in files.items():
        wave = read_wrdata(corner.dir / name)
        t = wave["time"]
        kept = t >= settle
        frequency[band, TUNING_CODES.index(code)] = 1.0 / np.mean(np.diff(
            measure.difference_crossings(t[kept], wave["v(p1)"][kept], wave["v(p3)"][kept], "rise")))
        power[band, TUNING_CODES.index(code)] = corner.vdd * np.mean(wave["i(vring)"][kept]) * 1e3
    return frequency, power


def dac_currents(corner, include):
    """itune over all 128 codes from one .dc: a swept voltage decoded to the seven bit levels."""
    vdd = corner.vdd
    decode = []
    for i in range(7):
        # level of driver i: 0 V when bit i of round(vcode) is 1, so the inverter asserts it
        decode.append(f"Bdecode{i} level_d{i} 0 v = {vdd} * (1 - floor(floor(v(vcode) + 0.5) / {2 ** i}) "
                      f"+ 2 * floor(floor(v(vcode) + 0.5) / {2 ** (i + 1)}))")
    # The DAC's DC load is the ring's own bias diode, copied from the ring under test. A .dc through the
    # whole ring stalled on its oscillating operating point.
    drivers = "\n".join(f"Xdrive_d{i} 0 vdd level_d{i} d{i} {DRIVER}" for i in range(7))
    for i, bit in enumerate(bits(RANGE_NOMINAL, 2)):
        drivers += f"\nVlevel_r{i} level_r{i} 0 dc {0.0 if bit else vdd}\nXdrive_r{i} 0 vdd level_r{i} r{i} {DRIVER}"
    dac = " ".join(f"d{i}" for i in range(7))
    body = f"""{include}

Vdd vdd 0 dc {vdd}
Vcode vcode 0 dc 0
{chr(10).join(decode)}
{drivers}

Xbias vdd 0 iref iconv ibias
Xdac vdd 0 iref r0 r1 {dac} itune idac
Vsense itune itune_load dc 0
{ring_diode(corner)}
Nload_conv iconv iconv vdd vdd pmos_lvt l=40n nfin=8
"""
    lines = [f"dc vcode 0 {CODES - 1} 1", "wrdata dac_dc.txt i(vsense)"]
    run(corner, "dac_dc", deck(corner, "DAC current over all codes", body + control(*lines)))
    wave = read_wrdata(corner.dir / "dac_dc.txt")
    current = wave["i(vsense)"]
    if current.size != CODES:
        raise SimulationError(f"DAC sweep gave {current.size} points, not {CODES}")
    return current


def ring_diode(corner):
    """The ring's bias diode (device Nbias of subcircuit ring) as a bench load on itune_load."""
    inside = False
    for line in Path(corner.netlist).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "ring"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].lower() == "nbias":
            return " ".join(["Nbias_load", "itune_load", "itune_load", "0", "0", *words[5:]])
    raise SimulationError("the ring has no device Nbias to load the DAC with")


def tuning_figures(frequency, current):
    """Range, overlap, span, LSB and monotonicity from the tuning grid and the DAC currents."""
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(current))):
        raise SimulationError("a band or DAC code gave no frequency or current (a ring that did not oscillate)")
    codes = np.array(TUNING_CODES)
    curve = np.zeros((BANDS, CODES))
    for band in range(BANDS):
        # the ring's gain df/dI: a quadratic in the DAC current through the five tuned codes
        fit = np.polyfit(current[codes], frequency[band], 2)
        curve[band] = np.polyval(fit, current)
    bottom, top = frequency[:, 0], frequency[:, -1]
    steps = np.log(bottom[:-1] / bottom[1:])
    steps = np.append(steps, steps[-1])
    span = np.log(top / bottom)
    overlap = [(top[b + 1] - bottom[b]) / min(top[b] - bottom[b], top[b + 1] - bottom[b + 1])
               for b in range(BANDS - 1)]
    lsb = (top - bottom) / (CODES - 1)
    dnl = np.diff(curve, axis=1) / lsb[:, None]
    return {
        "fmin_ghz": bottom[-1] / 1e9,
        "fmax_ghz": top[0] / 1e9,
        "overlap_min_pct": 100 * min(overlap),
        "dac_span_bands": float(np.min(span / steps)),
        "dac_dnl_min_lsb": float(dnl.min()),
        "lsb_pct": 100 * lsb / np.sqrt(top * bottom),
        "step_pct": 100 * (np.exp(steps) - 1),
        "curve": curve,
    }


def setting_for(curve, target):
    """The band that reaches target nearest its middle code, and the code there."""
    best = None
    for band in range(BANDS):
        if curve[band, 0] <= target <= curve[band, -1]:
            code = int(np.argmin(np.abs(curve[band] - target)))
            if best is None or abs(code - CODES // 2) < abs(best[1] - CODES // 2):
                best = (band, code)
    if best is None:
        raise SimulationError(f"no band reaches {target / 1e9:.2f} GHz")
    return best


# phase transfer

def lower_crossings(wave):
    return measure.difference_crossings(wave["time"], wave["v(p1)"], wave["v(p3)"], "rise")


def pulse_centre(wave, vdd):
    gate = wave["v(g_all)"]
    rise = measure.crossings(wave["time"], gate, vdd / 2, "rise")
    fall = measure.crossings(wave["time"], gate, vdd / 2, "fall")
    if rise.size != 1 or fall.size != 1:
        raise SimulationError(f"expected one injection pulse, saw {rise.size} rising and {fall.size} falling edges")
    return 0.5 * (rise[0] + fall[0]), fall[0] - rise[0]


def ptc_session(corner, include, band, code, runs, stop):
    """Transients that differ only in the reference edge time and strength. runs: (name, strength, edge)."""
    vdd = corner.vdd
    lines = code_levels(corner, band, code, strength=7, enable=1)
    step = 1.0 / TARGET_HZ / STEPS_PER_PERIOD
    for name, strength, edge in runs:
        lines += [line for line in code_levels(corner, band, code, strength=strength, enable=1)
                  if line.split()[1].startswith("vlevel_s")]
        lines += [f"alter @vref[pulse] = [ 0 {vdd} {edge:.6g} 20p 20p 1 2 ]",
                  f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                  f"wrdata {name}.txt v(p1) v(p3) v(g_all)"]
    kick = f".ic v(p1)=0 v(p2)={vdd} v(p3)=0\n"
    # the three segment gates OR-ed only for reading the pulse; the B-source loads nothing
    probe = "Bg_all g_all 0 v = max(max(v(g0), v(g1)), v(g2))\n"
    body = bench_body(corner, include) + probe + kick + control(*lines)
    run(corner, runs[0][0].split("_")[0], deck(corner, "phase transfer of one injection", body))
    return {name: read_wrdata(corner.dir / f"{name}.txt") for name, _, _ in runs}


def phase_transfer(corner, include, band, code):
    """PTC(e) in seconds for each strength: how far one pulse at error e moves the ring forward."""
    stop = PTC_PULSE_AT + PTC_AFTER
    late = stop + 1e-9
    first = ptc_session(corner, include, band, code, [("free_none", 7, late), ("free_probe", 7, PTC_PULSE_AT)], stop)
    free = lower_crossings(first["free_none"])
    centre, width = pulse_centre(first["free_probe"], corner.vdd)
    delay = centre - PTC_PULSE_AT
    period = float(np.mean(np.diff(free[free > PTC_PULSE_AT - 4e-10][:4])))
    anchor = free[np.searchsorted(free, PTC_PULSE_AT)]

    runs = []
    for strength in STRENGTHS:
        for k, phase in enumerate(PHASES):
            # e = crossing - pulse centre, so the pulse goes at the crossing minus e
            edge = anchor - phase * period - delay
            runs.append((f"ptc_s{strength}_p{k}", strength, edge))
    waves = ptc_session(corner, include, band, code, runs, stop)

    read = free[free > stop - PTC_READ * period - 1e-12][-PTC_READ:]
    ptc = {}
    for strength in STRENGTHS:
        errors, moves = [], []
        for k, phase in enumerate(PHASES):
            wave = waves[f"ptc_s{strength}_p{k}"]
            centre_k, _ = pulse_centre(wave, corner.vdd)
            crossing = free[np.argmin(np.abs(free - centre_k))]
            errors.append(crossing - centre_k)
            shifted = lower_crossings(wave)
            shift = np.mean([shifted[np.argmin(np.abs(shifted - t))] - t for t in read])
            # a shift past half a period is the neighbouring edge
            shift = (shift + period / 2) % period - period / 2
            moves.append(-shift)
        ptc[strength] = (np.array(errors), np.array(moves))
    return ptc, period, width


def main():
    corner = Corner()
    (corner.dir / "kit_cells.sp").write_text(kit_cells([DRIVER]))
    include = f".include {corner.dir / 'kit_cells.sp'}"

    # band 0 near 9 GHz and about 6% a band, only to size each run
    frequency, power = tuning(corner, include, lambda band: 9.0e9 / 1.06 ** band)
    current = dac_currents(corner, include)
    figures = tuning_figures(frequency, current)
    for name in ("fmin_ghz", "fmax_ghz", "overlap_min_pct", "dac_span_bands", "dac_dnl_min_lsb"):
        print_figure(name, figures[name])
    for band in range(BANDS):
        print_figure(f"lsb_pct_b{band}", figures["lsb_pct"][band])
    for band in range(BANDS - 1):
        print_figure(f"band_step_pct_b{band}", figures["step_pct"][band])

    curve = figures["curve"]
    rows = [(band, code, curve[band, code] / 1e9) for band in range(BANDS) for code in range(CODES)]
    np.savetxt(corner.dir / "tuning.csv", rows, delimiter=",", header="band,dac,f_ghz", comments="",
               fmt=["%d", "%d", "%.5f"])
    band, code = setting_for(curve, TARGET_HZ)
    gain = (curve[band, min(code + 8, CODES - 1)] - curve[band, max(code - 8, 0)]) / (
        min(code + 8, CODES - 1) - max(code - 8, 0))
    print_figure("band_6g", band)
    print_figure("dac_6g", code)
    print_figure("kdco_6g_mhz_per_code", gain / 1e6)
    print_figure("ring_power_6g_mw", float(np.interp(code, TUNING_CODES, power[band])))
    print_figure("itune_code0_ua", current[0] * 1e6)
    print_figure("itune_code127_ua", current[-1] * 1e6)

    ptc, period, width = phase_transfer(corner, include, band, code)
    print_figure("ptc_period_ps", period * 1e12)
    print_figure("pulse_width_ps", width * 1e12)
    null = PHASES.index(0.0)
    for strength in STRENGTHS:
        errors, moves = ptc[strength]
        early = (moves[null] - moves[null - 1]) / (errors[null] - errors[null - 1])
        late = (moves[null + 1] - moves[null]) / (errors[null + 1] - errors[null])
        print_figure(f"ptc_slope_early_s{strength}", early)
        print_figure(f"ptc_slope_late_s{strength}", late)
        print_figure(f"ptc_null_ps_s{strength}", moves[null] * 1e12)
        for k in range(len(PHASES)):
            print(f"# ptc s{strength} e = {errors[k] * 1e12:.2f} ps, move = {moves[k] * 1e12:.3f} ps", flush=True)
    # The row is judged on the steeper side of the null, not on the mean of the two.
    errors, moves = ptc[max(STRENGTHS)]
    beta = max((moves[null + 1] - moves[null]) / (errors[null + 1] - errors[null]),
               (moves[null] - moves[null - 1]) / (errors[null] - errors[null - 1]))
    if not 0 < beta < 1:
        raise SimulationError(f"phase-transfer slope at the null is {beta:.3f}, outside (0, 1)")
    print_figure("ptc_beta", beta)
    print_figure("ilo_bw_mhz", -np.log(1 - beta) * REF_HZ / (2 * np.pi) / 1e6)
    return 0
