"""Calibration of the real-number model against the extracted write-assist core and the read column."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from meas.boost import boosts, read_signals
from meas.wavefile import WaveError

ROOT = Path(__file__).resolve().parent.parent
CORE_DECK = ROOT / "benches" / "core.sp"
READ_DECK = ROOT / "benches" / "readcol.sp"
SWEEP = ROOT / "build" / "model" / "rnm_sweep"
HIERARCHY = ["macro/bitcell.sp", "macro/rcell.sp"]

# Supply points as (VDD, lowrange). The fit and judged sets are fixed here and never chosen by
# their error: the nominal range is sampled every 60 mV for the fit, since the release law lives
# there, and the judged points fall between the fit points in both ranges.
FIT_POINTS = ((1.40, 1), (1.60, 1), (1.62, 0), (1.68, 0), (1.74, 0), (1.80, 0), (1.86, 0), (1.98, 0))
JUDGED_POINTS = ((1.46, 1), (1.54, 1), (1.65, 0), (1.71, 0), (1.77, 0), (1.92, 0))
ACCESS_POINTS = ((1.40, 1), (1.50, 1), (1.60, 1), (1.62, 0), (1.80, 0), (1.98, 0))

CORE_END = 7.3e-9
BOOST_STOP = 5.6e-9
ALPHA = 1.3
SENSE_STAGES = 3.0
# 90 % to 50 % of a linear plate ramp is 0.4 of its full swing
EDGE_SHARE = 0.4
# drawn MIM capacitance per area, fF/um^2
MIM_DENSITY = 2.0

# Wbias generator (macro/wbias.sp): drawn W/L of the WBIAS diode and of the reference device, each
# against the long pull-up, and a bulk slope factor for all three PMOS devices
DIODE_RATIO = (0.42 / 1.6) / (0.42 / 16)
REFERENCE_RATIO = (0.42 / 3) / (0.42 / 16)
SLOPE_FACTOR = 1.4
BOLTZMANN_V = 8.617e-5
BISECTIONS = 50
FIT_EVALUATIONS = 20000

# starting points of the multi-start fits
BIAS_STARTS = tuple({"v_tp": v_tp, "k_stack": k_stack, "v_on": v_on}
                    for v_tp in (0.5, 0.7, 0.9) for v_on in (0.8, 1.2, 1.5) for k_stack in (1.0, 10.0, 100.0))
BOOST_STARTS = ((0.2, 0.6, 0.05), (0.3, 0.7, 0.15), (0.5, 0.9, 0.3), (1.0, 1.4, 0.5))

CORE_FIGURES = ("plate_fall_ns", "wl_pulse_ns", "t_flip_ns", "wbias_v")
READ_FIGURES = ("t_wl_sae_ns", "t_sae_q_ns", "errors")
CTRL_FIGURES = ("t_clk_wl_ns",)


class FitError(Exception):
    """A simulation gave no figure or a fit did not converge."""


# decks

def deck_body(path):
    """The bench's netlist without its title, includes and control section."""
    text = path.read_text()
    if ".control" not in text:
        raise FitError(f"{path}: no .control section")
    netlist = text.split(".control")[0]
    return [line for line in netlist.splitlines()[1:] if not line.lower().startswith(".include")]


def deck_head(title, header, netlist):
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    lines = [f"* {title}", f".include {header}", f".include {kit}", f".include {netlist}"]
    return lines + [f".include {ROOT / path}" for path in HIERARCHY]


def core_deck(header, netlist, points):
    """The core bench's netlist, run once per point in one ngspice process."""
    lines = deck_head("core bench over supply points", header, netlist) + deck_body(CORE_DECK)
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, (vdd, low) in enumerate(points):
        lines += [
            f"alterparam vdd={vdd}", f"alterparam lowrange={low}", "reset", "run",
            "let half = 0.5 * v(vdd)[0]",
            "let edge = 0.9 * v(vdd)[0]",
            "meas tran t_we when v(we)=$&half rise=1",
            "meas tran t_wl when v(wl)=$&half rise=1",
            "meas tran t_wlf when v(wl)=$&half fall=1",
            "meas tran t_plate when v(xcore.plate)=$&half fall=1",
            "meas tran t_edge when v(xcore.plate)=$&edge fall=1",
            "meas tran t_flip0 when v(xc0u0.q)=v(xc0u0.qb) cross=1",
            "meas tran wbias_idle find v(xcore.wbias) at=$&t_we",
            # at high VDD in the nominal range Nd may not let go inside the window
            "let t_release = 0",
            "meas tran t_release when v(xcore.ws0)=$&half rise=1",
            "let plate_fall_ns = (t_plate - t_edge) * 1e9",
            "let wl_pulse_ns = (t_wlf - t_wl) * 1e9",
            "let t_flip_ns = (t_flip0 - t_wl) * 1e9",
            f"echo \"point = {index}\"",
            "echo \"plate_fall_ns = $&plate_fall_ns\"",
            "echo \"wl_pulse_ns = $&wl_pulse_ns\"",
            "echo \"t_flip_ns = $&t_flip_ns\"",
            "echo \"wbias_v = $&wbias_idle\"",
            "if t_release > 0",
            "  let release_lag_ns = (t_release - t_plate) * 1e9",
            "  echo \"release_lag_ns = $&release_lag_ns\"",
            "end",
            f"wrdata written_{index}.txt v(blu0) v(blu1) v(blbu3) v(blu4) v(blu5) v(blbu6) v(blbu7) v(blu8) v(blu9)"
            " v(blbu10) v(blbu11) v(blu12) v(blu13) v(blbu14) v(blbu15)",
            "destroy all",
        ]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def read_deck(header, netlist, points):
    """The read column's bench, run once per point in one ngspice process."""
    text = READ_DECK.read_text()
    figures = text.split(".control")[1].split(".endc")[0].splitlines()
    figures = [line for line in figures if line.strip() and line.strip() != "run"]
    lines = deck_head("read column over supply points", header, netlist) + deck_body(READ_DECK)
    lines.append(".control")
    for index, (vdd, low) in enumerate(points):
        lines += [f"alterparam vdd={vdd}", f"alterparam lowrange={low}", "reset", "run", f"echo \"point = {index}\""]
        lines += figures + ["destroy all"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def ctrl_deck(header, netlist, points):
    """CLK pin to wordline through the clock buffer, controller, input flops, decoder and driver."""
    lines = deck_head("control path over supply points", header, netlist)
    lines += [
        ".param tck={8n+4n*lowrange}",
        "Vdd vdd 0 {vdd}",
        "Vbuf vbuf 0 {vdd}",
        "* clock and inputs through kit buffers, 100 ps edges",
        "Vclks clks 0 pulse(0 {vdd} 2n 100p 100p {tck/2-100p} {tck})",
        "Xbclk clks 0 0 vbuf vbuf clk sky130_fd_sc_hd__buf_2",
        "Vcens cens 0 0",
        "Xbcen cens 0 0 vbuf vbuf cen sky130_fd_sc_hd__buf_2",
        "Vwens wens 0 {vdd}",
        "Xbwen wens 0 0 vbuf vbuf wen sky130_fd_sc_hd__buf_2",
        "* address 15 in the first cycle, 0 in the measured second one",
        "Vas as 0 pwl(0 {vdd} {2n+0.5*tck} {vdd} {2n+0.5*tck+100p} 0)",
    ]
    lines += [f"Xba{bit} as 0 0 vbuf vbuf a{bit} sky130_fd_sc_hd__buf_2" for bit in range(4)]
    lines += [
        "* a 2 ns SAE pulse from the clock's fall ends each read; the operating",
        "* point may start inside a cycle, so only the second cycle is measured",
        "Vsaes saes 0 pulse(0 {vdd} {2n+0.5*tck} 100p 100p 2n {tck})",
        "Xbsae saes 0 0 vbuf vbuf sae sky130_fd_sc_hd__buf_2",
        "Csae sae 0 60f",
        "XCTRL clk cen wenq hsel sae 0 clki pchbu pchbl pchbr wlen we rden isoub isolb vdd 0 ctrl",
        "XFA0 a0 clki a0q vdd 0 inreg",
        "XFA1 a1 clki a1q vdd 0 inreg",
        "XFA2 a2 clki a2q vdd 0 inreg",
        "XFA3 a3 clki hsel vdd 0 inreg",
        "XFW wen clki wenq vdd 0 inreg",
    ]
    lines += [f"XFD{bit} 0 clki wd{bit} vdd 0 inreg" for bit in range(16)]
    lines.append("XDEC a0q a1q a2q hsel p0 p1 p2 p3 r0 r1 r2 r3 vdd 0 decoder")
    for row in range(16):
        lines.append(f"XWL{row} p{row % 4} r{row // 4} wlen wl{row} vdd 0 wldriver")
        lines.append(f"CWL{row} wl{row} 0 18f")
    lines += ["XWLRR rden vdd wlen rwlr vdd 0 wldriver", "XWLRW we vdd wlen rwlw vdd 0 wldriver",
              "CWLRR rwlr 0 18f", "CWLRW rwlw 0 18f", "* the measured row's 16 cells, bitlines precharged"]
    lines += [f"Xcell{column} vdd vdd wl0 vdd 0 bitcell" for column in range(16)]
    lines += [".control"]
    for index, (vdd, low) in enumerate(points):
        lines += [
            f"alterparam vdd={vdd}", f"alterparam lowrange={low}", "reset",
            f"tran 10p {2 + 2 * (8 + 4 * low)}n",
            "let half = 0.5 * v(vdd)[0]",
            "meas tran t_clk when v(clk)=$&half rise=2",
            f"meas tran t_wl when v(wl0)=$&half rise=1 td={2 + 8 + 4 * low}n",
            "let t_clk_wl_ns = (t_wl - t_clk) * 1e9",
            f"echo \"point = {index}\"",
            "echo \"t_clk_wl_ns = $&t_clk_wl_ns\"",
            "destroy all",
        ]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


# simulation output

NUMBER = re.compile(r"^(\w+) = (\S+)\s*$")


def parse_points(text, count, names):
    """Figures of each point from ngspice's output; FitError if one is missing or not a number."""
    points, current = [], None
    for line in text.splitlines():
        match = NUMBER.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name == "point":
            current = {}
            points.append(current)
            continue
        if current is None:
            continue
        try:
            current[name] = float(value)
        except ValueError:
            raise FitError(f"point {len(points) - 1}: {name} is {value!r}, not a number") from None
    if len(points) != count:
        raise FitError(f"{len(points)} of {count} points printed figures")
    for index, figures in enumerate(points):
        for name in names:
            if name not in figures or not math.isfinite(figures[name]):
                raise FitError(f"point {index}: no figure {name}")
    return points


def results(work):
    """Figures of the core and the read column from the logs and waveforms in work."""
    points = FIT_POINTS + JUDGED_POINTS
    core = parse_points((work / "core.log").read_text(), len(points), CORE_FIGURES)
    for index, ((vdd, low), point) in enumerate(zip(points, core)):
        point.update(vdd=vdd, low=low, boost_mv=written_boosts(work / f"written_{index}.txt"))
    read = parse_points((work / "readcol.log").read_text(), len(ACCESS_POINTS), READ_FIGURES)
    ctrl = parse_points((work / "ctrl.log").read_text(), len(ACCESS_POINTS), CTRL_FIGURES)
    for (vdd, low), point, control in zip(ACCESS_POINTS, read, ctrl):
        if point["errors"] != 0:
            raise FitError(f"the read column read wrong data at {vdd} V")
        point.update(vdd=vdd, low=low, t_clk_wl_ns=control["t_clk_wl_ns"])
    return core, read


def written_boosts(path):
    """Lowest voltage of each written bitline in the boost window, in mV."""
    _, time, signals = read_signals(path)
    if time[-1] < CORE_END * (1 - 1e-6):
        raise WaveError(f"{path}: ends at {time[-1]:.4g} s, before {CORE_END:.4g} s")
    return 1000.0 * boosts(time, signals, None, BOOST_STOP)


def simulate(work, name, deck):
    (work / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True)
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FitError(f"ngspice failed on {name}.sp, see {work / (name + '.log')}")
    return result.stdout


# model equations, as in model/sram16x16_rnm.sv

def ekv(v, s):
    """EKV interpolation of a PMOS's normalised current, overdrive v, slope factor times U_T s."""
    z = np.minimum(v / (2 * s), 40.0)
    return np.where(z > 30.0, z * z, np.log1p(np.exp(z)) ** 2)


def node_current(x, vdd, v_tp, n_ut):
    """Current into the WBIAS node at VDD - WBIAS = x: the long pull-up and the diode, in pull-up units."""
    pull_up = ekv(vdd - v_tp, n_ut) - ekv(vdd - v_tp - SLOPE_FACTOR * x, n_ut)
    return pull_up + DIODE_RATIO * ekv(x - v_tp, n_ut)


def reference_left(vdd, c):
    """Reference current less the stack's mirror, in pull-up units; never below zero."""
    stack = c["k_stack"] * np.maximum(vdd - c["v_on"], 0.0) ** 2
    return np.maximum(REFERENCE_RATIO * ekv(vdd - c["v_tp"], c["n_ut"]) - stack, 0.0)


def source_gate(vdd, c):
    """VDD - WBIAS where the node's current meets what the mirror leaves of the reference."""
    vdd = np.asarray(vdd, dtype=float)
    target = reference_left(vdd, c)
    low, high = np.zeros_like(vdd), vdd.copy()
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        above = node_current(middle, vdd, c["v_tp"], c["n_ut"]) > target
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return 0.5 * (low + high)


def share(vdd, c):
    """Part of the reference current that flows in the WBIAS diode, which the release device mirrors."""
    diode = DIODE_RATIO * ekv(source_gate(vdd, c) - c["v_tp"], c["n_ut"])
    return diode / (REFERENCE_RATIO * ekv(vdd - c["v_tp"], c["n_ut"]))


def release_lag(vdd, low, c, diode_share=None):
    if diode_share is None:
        diode_share = share(vdd, c)
    nominal = c["t_rel_ns"] * (1 + c["f_floor"]) / (c["f_floor"] + diode_share) - c["t_lead_ns"]
    return np.where(low, c["lag_low_ns"], nominal)


def boost(vdd, low, c, diode_share=None):
    total = c["c_plate_ff"] + c["c_platel_ff"] + c["c_load_ff"]
    full = np.where(low, -(1000 * vdd * (c["c_plate_ff"] + c["c_platel_ff"]) / total + c["v_pre_low_mv"]),
                    -(1000 * vdd * c["c_plate_ff"] / total + c["v_pre_nom_mv"]))
    residual = -c["g_res_mv"] * vdd
    kept = 1.0 / (1.0 + np.exp(np.clip(4 * release_lag(vdd, low, c, diode_share) / c["t_fall_ns"], -60, 60)))
    return residual + (full - residual) * kept


def gate_delay(vdd, tau, v_t):
    return tau / (vdd - v_t)


def cell_delay(vdd, tau, v_t):
    return tau / (vdd - v_t) ** ALPHA


# fits

def solved(function, start, bounds, what, diff_step=None):
    names = list(start)
    lower = [bounds[name][0] for name in names]
    upper = [bounds[name][1] for name in names]
    result = least_squares(lambda x: function(dict(zip(names, x))), [start[name] for name in names],
                           bounds=(lower, upper), max_nfev=FIT_EVALUATIONS, diff_step=diff_step)
    if not result.success or not np.all(np.isfinite(result.fun)):
        raise FitError(f"{what}: the fit did not converge ({result.message})")
    return dict(zip(names, result.x)), float(np.sum(result.fun ** 2))


def fit_release_bias(vdd, v_sg, n_ut):
    """Threshold and stack law of the Wbias generator from VDD - WBIAS at the nominal points."""
    bounds = {"v_tp": (0.2, 1.3), "k_stack": (1e-3, 1e5), "v_on": (0.3, 1.9)}

    def residuals(c):
        return (source_gate(vdd, {**c, "n_ut": n_ut}) - v_sg) / 0.01

    best = None
    for start in BIAS_STARTS:
        fit = solved(residuals, start, bounds, "Wbias law", diff_step=1e-4)
        if best is None or fit[1] < best[1]:
            best = fit
    return {**best[0], "n_ut": n_ut}


def fit_boost(vdd, low, boost_mv, lag_ns, fixed):
    """Divider, Nd's residual and the release lag against the boost and the measured lags."""
    bounds = {"c_load_ff": (20, 2000), "v_pre_low_mv": (-100, 150), "v_pre_nom_mv": (-100, 150),
              "g_res_mv": (0, 60), "t_rel_ns": (0.01, 3), "t_lead_ns": (0.02, 5), "f_floor": (1e-4, 2),
              "lag_low_ns": (-3, 3)}
    has_lag = np.isfinite(lag_ns)
    # the Wbias law is already fitted, so the diode's share is fixed here
    diode_share = share(vdd, fixed)

    def residuals(c):
        coefficients = {**fixed, **c}
        errors = [boost(vdd, low, coefficients, diode_share) - boost_mv]
        if np.any(has_lag):
            # 10 ps of lag weighs as 1 mV of boost
            errors.append((release_lag(vdd, low, coefficients, diode_share)[has_lag] - lag_ns[has_lag]) / 0.01)
        return np.concatenate(errors)

    # The divider starts from a line through the low range, where the boost is always full, and Nd's
    # residual from the shallowest point.
    slope, intercept = np.polyfit(vdd[low], boost_mv[low], 1)
    ratio = min(max(-slope / 1000, 0.02), 0.9)
    drawn = fixed["c_plate_ff"] + fixed["c_platel_ff"]
    lowest = np.argmax(boost_mv)
    base = {"c_load_ff": drawn / ratio - drawn, "v_pre_low_mv": float(np.clip(-intercept, -90, 140)),
            "g_res_mv": float(np.clip(-boost_mv[lowest] / vdd[lowest], 0, 59))}
    base["v_pre_nom_mv"] = base["v_pre_low_mv"]
    best = None
    for rel, lead, floor in BOOST_STARTS:
        start = {**base, "t_rel_ns": rel, "t_lead_ns": lead, "f_floor": floor, "lag_low_ns": -0.4}
        fit = solved(residuals, start, bounds, "boost")
        if best is None or fit[1] < best[1]:
            best = fit
    return best[0]


def fit_delay(vdd, delay, law, what, t_bound):
    bounds = {"tau": (1e-4, 100), "v_t": (0.0, t_bound)}

    def residuals(c):
        return (law(vdd, c["tau"], c["v_t"]) - delay) / 0.001

    return solved(residuals, {"tau": 0.3, "v_t": 0.4}, bounds, what)[0]


def drawn_cboost(netlist):
    """Drawn MIM capacitance of one data slice on PLATE and on PLATEL, fF, from the extracted netlist."""
    totals = {"plate": 0.0, "platel": 0.0}
    slices = set()
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if len(fields) < 4 or "cap_mim" not in fields[3]:
            continue
        top, bottom = fields[1].lower(), fields[2].lower()
        match = re.match(r"xslice(\d+)_nb$", top)
        if not match or bottom not in totals:
            continue
        params = dict(field.split("=", 1) for field in fields[4:] if "=" in field)
        totals[bottom] += float(params["w"]) * float(params["l"]) * MIM_DENSITY
        slices.add(match.group(1))
    if not slices or not all(totals.values()):
        raise FitError(f"{netlist}: no boost capacitors on PLATE and PLATEL")
    return {"c_plate_ff": totals["plate"] / len(slices), "c_platel_ff": totals["platel"] / len(slices)}


def fit_part(points):
    """The points of the fit set only; the judged ones never reach the fit."""
    return [point for point in points if (point["vdd"], point["low"]) in FIT_POINTS]


def calibrate(core, read, cboost, temp):
    """All coefficients from the fit points of the core and the access points of the read column."""
    vdd = np.array([point["vdd"] for point in core])
    low = np.array([point["low"] for point in core], dtype=bool)
    mean_boost = np.array([np.mean(point["boost_mv"]) for point in core])
    lag = np.array([point.get("release_lag_ns", math.nan) for point in core])
    nominal = ~low

    coefficients = dict(cboost)
    coefficients["t_fall_ns"] = float(np.mean([point["plate_fall_ns"] for point in core])) / EDGE_SHARE
    v_sg = vdd[nominal] - np.array([point["wbias_v"] for point in core])[nominal]
    coefficients.update(fit_release_bias(vdd[nominal], v_sg, SLOPE_FACTOR * BOLTZMANN_V * (temp + 273.15)))
    coefficients.update(fit_boost(vdd, low, mean_boost, lag, coefficients))

    flip = fit_delay(vdd, np.array([point["t_flip_ns"] for point in core]), gate_delay, "flip time", 1.3)
    pulse = fit_delay(vdd, np.array([point["wl_pulse_ns"] for point in core]), gate_delay, "wordline pulse", 1.3)
    coefficients.update(tau_flip=flip["tau"], v_t_flip=flip["v_t"], tau_pulse=pulse["tau"], v_t_pulse=pulse["v_t"])

    read_vdd = np.array([point["vdd"] for point in read])
    cell = fit_delay(read_vdd, np.array([point["t_wl_sae_ns"] for point in read]), cell_delay, "cell delay", 1.3)
    gate = fit_delay(read_vdd, np.array([point["t_sae_q_ns"] for point in read]) / SENSE_STAGES, gate_delay,
                     "gate delay", 1.3)
    control = fit_delay(read_vdd, np.array([point["t_clk_wl_ns"] for point in read]), gate_delay,
                        "control delay", 1.3)
    coefficients.update(tau_cell=cell["tau"], v_t_cell=cell["v_t"], tau_gate=gate["tau"], v_t_gate=gate["v_t"],
                        sense_stages=SENSE_STAGES, tau_ctrl=control["tau"], v_t_ctrl=control["v_t"])
    return coefficients


# the Verilator model

LINE = re.compile(r"^point vdd=(\S+) range=(\d) boost_mv=(\S+) t_access_ns=(\S+) write_ok=(\d)")


def run_model(work, coefficients, points):
    if not SWEEP.exists():
        raise FitError(f"{SWEEP} is not built; run make model")
    (work / "points.txt").write_text("".join(f"{vdd:.3f} {low}\n" for vdd, low in points))
    plusargs = [f"+{name}={value:.9g}" for name, value in coefficients.items()]
    result = subprocess.run([str(SWEEP), f"+points={work / 'points.txt'}"] + plusargs,
                            capture_output=True, text=True)
    (work / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FitError(f"the model failed, see {work / 'model.log'}")
    figures = [LINE.match(line) for line in result.stdout.splitlines()]
    figures = [match for match in figures if match]
    if len(figures) != len(points) or "pin_errors = 0" not in result.stdout:
        raise FitError(f"the model printed {len(figures)} of {len(points)} points or pin errors, see {work / 'model.log'}")
    return [dict(vdd=float(m.group(1)), low=int(m.group(2)), boost_mv=float(m.group(3)),
                 t_access_ns=float(m.group(4)), write_ok=int(m.group(5))) for m in figures]


def worst_error(model, core):
    """Largest |model - bitline| over the points and every written bitline, mV."""
    return max(float(np.max(np.abs(np.asarray(point["boost_mv"]) - figures["boost_mv"])))
               for figures, point in zip(model, core))


def main():
    try:
        header, netlist, work = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        print(f"model_fit.py: {missing} is not set", file=sys.stderr)
        return 1
    work = Path(work)
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        print("model_fit.py: SIGNOFF_TEMP is not set to a temperature", file=sys.stderr)
        return 1
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    points = FIT_POINTS + JUDGED_POINTS

    try:
        if not SWEEP.exists():
            raise FitError(f"{SWEEP} is not built; run make model")
        cboost = drawn_cboost(netlist)
        simulate(work, "core", core_deck(header, netlist, points))
        simulate(work, "readcol", read_deck(header, netlist, ACCESS_POINTS))
        simulate(work, "ctrl", ctrl_deck(header, netlist, ACCESS_POINTS))
        core, read = results(work)

        coefficients = calibrate(fit_part(core), read, cboost, temp)
        model = run_model(work, coefficients, points + ((1.40, 1), (1.62, 0)))
    except (FitError, WaveError, OSError) as error:
        print(f"model_fit.py: {error}", file=sys.stderr)
        return 1

    for name, value in coefficients.items():
        print(f"coefficient {name}: {value:.6g}")
    for (vdd, low), point, figures in zip(points, core, model):
        role = "fit" if (vdd, low) in FIT_POINTS else "judged"
        print(f"{role} {vdd:.2f} V lowrange={low}: core {np.min(point['boost_mv']):.2f} to "
              f"{np.max(point['boost_mv']):.2f} mV, model {figures['boost_mv']:.2f} mV, write_ok {figures['write_ok']}")

    judged = len(FIT_POINTS)
    print(f"boost_err_mv = {worst_error(model[judged:len(points)], core[judged:]):.2f}")
    print(f"boost_fit_err_mv = {worst_error(model[:judged], core[:judged]):.2f}")
    at_140, at_162 = model[len(points)], model[len(points) + 1]
    print(f"boost_140_model_mv = {at_140['boost_mv']:.2f}")
    print(f"write_ok_140_model = {at_140['write_ok']}")
    for (vdd, low), point in zip(ACCESS_POINTS, read):
        if (vdd, low) not in ((1.40, 1), (1.62, 0)):
            continue
        tag = round(vdd * 100)
        model_path = (cell_delay(vdd, coefficients["tau_cell"], coefficients["v_t_cell"])
                      + SENSE_STAGES * gate_delay(vdd, coefficients["tau_gate"], coefficients["v_t_gate"]))
        at = at_140 if tag == 140 else at_162
        print(f"t_wl_q_{tag}_model_ns = {model_path:.4f}")
        print(f"t_wl_q_{tag}_sim_ns = {point['t_wl_sae_ns'] + point['t_sae_q_ns']:.4f}")
        print(f"t_clk_wl_{tag}_sim_ns = {point['t_clk_wl_ns']:.4f}")
        print(f"t_access_{tag}_model_ns = {at['t_access_ns']:.4f}")
        # control deck's CLK to WL plus the read column's WL to Q
        print(f"t_access_{tag}_sim_ns = {point['t_clk_wl_ns'] + point['t_wl_sae_ns'] + point['t_sae_q_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
