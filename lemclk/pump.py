"""Charge pump, PFD, loop filter and reference buffer measurements."""

import argparse
import re
from pathlib import Path

import numpy as np

from lemclk import measure, spice


def refbuf_skew(setup, folder):
    """REF against REFB delay and the 10-90 % edges into the ring_inject and select_logic loads."""
    result = spice.run(setup, spice.deck("refbuf"), Path(folder) / "refbuf", stop_time=4.2e-9)
    m = result
    return {
        "skew_rise_ps": (m["d_refb_fall"] - m["d_ref_rise"]) * 1e12,
        "skew_fall_ps": (m["d_refb_rise"] - m["d_ref_fall"]) * 1e12,
        "delay_ps": m["d_ref_rise"] * 1e12,
        "edges_ps": {key: m[key] * 1e12 for key in ("ref_rise", "ref_fall", "refb_rise", "refb_fall")},
        "power_uw": -m["i_avg"] * setup.corner.vdd * 1e6,
        "cpu_s": result.cpu_s,
    }


def code_bits(code):
    """ICP0 and ICP1 of an ICP code 0..3."""
    if int(code) != code or not 0 <= code <= 3:
        raise ValueError(f"ICP code must be an integer 0 to 3, got {code!r}")
    return {"icp0": int(code) & 1, "icp1": int(code) >> 1}


def pump_currents(setup, folder, inj_en, vctrls, code=1):
    """Static up-only and down-only currents at each VCTRL, from the DC sweep of the pfd_pump bench.

    Currents are positive magnitudes in A. Mismatch is (up - down) over their mean, in %.
    """
    text = spice.deck("pfd_pump", inj=int(bool(inj_en)), tstop="20p", **code_bits(code))
    folder = Path(folder) / f"static_inj{int(bool(inj_en))}_icp{code}"
    result = spice.run(setup, text, folder, stop_time=20e-12)
    sweep, columns = spice.read_wrdata(folder / "static.txt")
    up, down = columns[:, 0], -columns[:, 1]
    rows = []
    for v in vctrls:
        i_up = float(np.interp(v, sweep, up))
        i_down = float(np.interp(v, sweep, down))
        rows.append({"vctrl": float(v), "up": i_up, "down": i_down,
                     "mismatch_pct": 200 * (i_up - i_down) / (i_up + i_down)})
    return {"rows": rows, "cpu_s": result.cpu_s, "sweep": (sweep, up, down)}


def checked_sweep(sweep, up, down):
    """The VCTRL sweep and both currents as arrays, or MeasureError when they can't be read."""
    sweep, up, down = (np.asarray(values, dtype=float) for values in (sweep, up, down))
    if sweep.ndim != 1 or sweep.size < 2 or up.shape != sweep.shape or down.shape != sweep.shape:
        raise measure.MeasureError("sweep, up and down must be columns of one length, at least two")
    if not np.all(np.isfinite(np.concatenate([sweep, up, down]))):
        raise measure.MeasureError("sweep or currents hold NaN or infinite values")
    if np.any(np.diff(sweep) <= 0):
        raise measure.MeasureError("VCTRL sweep must be strictly increasing")
    return sweep, up, down


def matched_range(sweep, up, down, limit_pct=5.0, centre=0.3):
    """Widest VCTRL span around centre where up and down stay within limit_pct, or None."""
    sweep, up, down = checked_sweep(sweep, up, down)
    if np.any(up <= 0) or np.any(down <= 0):
        raise measure.MeasureError("currents must be positive magnitudes")
    mismatch = 200 * np.abs(up - down) / (up + down)
    inside = mismatch <= limit_pct
    k = int(np.argmin(np.abs(sweep - centre)))
    if not inside[k]:
        return None
    low = high = k
    while low > 0 and inside[low - 1]:
        low -= 1
    while high < len(sweep) - 1 and inside[high + 1]:
        high += 1
    return float(sweep[low]), float(sweep[high])


VCTRL_RANGE = (0.10, 0.50)


def worst_mismatch(sweep, up, down, span=VCTRL_RANGE):
    """Largest up against down mismatch (%) inside span and the VCTRL where it lies.

    The sign is kept: positive when the up current (the sink) is the larger.
    """
    sweep, up, down = checked_sweep(sweep, up, down)
    low, high = span
    if sweep[0] > low + 1e-9 or sweep[-1] < high - 1e-9:
        raise measure.MeasureError(f"sweep {sweep[0]:g} to {sweep[-1]:g} V does not cover {low:g} to {high:g} V")
    inside = (sweep >= low - 1e-9) & (sweep <= high + 1e-9)
    if np.any(up[inside] <= 0) or np.any(down[inside] <= 0):
        raise measure.MeasureError("currents must be positive magnitudes")
    mismatch = 200 * (up[inside] - down[inside]) / (up[inside] + down[inside])
    k = int(np.argmax(np.abs(mismatch)))
    return float(mismatch[k]), float(sweep[inside][k])


STOP = 16.3e-9  # tstop of the pfd_pump deck: four reference periods after its first REF edge, less 200 ps


def pfd_cycle(setup, folder, inj_en, offset_ps, vctrl, code=1):
    """Net charge into the loop filter over one reference cycle, positive when DN outweighs UP.

    The pump drives the real filter from a supply ramp, with INJ_EN raised after the second
    REF edge as in the loop deck. charge is the cycle after the first with injection on, and
    first_charge that first cycle, both from a probe in series with the pump. dv is the VCTRL
    change over the measured cycle; with injection off it also holds C2 settling into C1 through R1.
    """
    text = spice.deck("pfd_pump", inj=int(bool(inj_en)), offset=f"{offset_ps}p", vctrl=vctrl, static=0,
                      **code_bits(code))
    name = f"cycle_inj{int(bool(inj_en))}_icp{code}_{offset_ps:+g}ps_{vctrl:g}v"
    result = spice.run(setup, text, Path(folder) / name, stop_time=STOP)
    m = result.values
    return {"charge": result["q_cycle"], "first_charge": result["q_first"],
            "dv": result["v_end"] - result["v_start"], "power_w": -m["i_vdd"] * setup.corner.vdd,
            "up_width": m.get("up_width"), "dn_width": m.get("dn_width"), "cpu_s": result.cpu_s}


def held_figures(values, vdd):
    """Largest UP and DN levels (fractions of VDD) and charge of the pfd_pump run with TRACK_EN low.

    A pulse shows as a level near VDD, so pulse is true when either output passed half of VDD.
    """
    missing = [key for key in ("up_peak", "dn_peak", "q_first", "q_cycle") if key not in values]
    if missing:
        raise measure.MeasureError(f"no {', '.join(missing)} in the TRACK_EN low run")
    if not vdd > 0:
        raise measure.MeasureError(f"VDD must be positive, got {vdd!r}")
    up, down = values["up_peak"] / vdd, values["dn_peak"] / vdd
    charges = (values["q_first"], values["q_cycle"])
    if not all(np.isfinite(x) for x in (up, down, *charges)):
        raise measure.MeasureError("TRACK_EN low run gave a non-finite level or charge")
    return {"up_peak": float(up), "dn_peak": float(down), "pulse": bool(max(up, down) > 0.5),
            "charge_c": float(max(charges, key=abs))}


def pfd_held(setup, folder, offset_ps, vctrl=0.3, code=1):
    """The pfd_pump run with TRACK_EN low from the supply ramp, REF and FB running offset_ps apart.

    header_bias holds VCTRL, and the PFD must stay reset, so UP and DN stay low.
    """
    text = spice.deck("pfd_pump", inj=0, track=0, static=0, offset=f"{offset_ps}p", vctrl=vctrl,
                      **code_bits(code))
    name = f"held_icp{code}_{offset_ps:+g}ps"
    result = spice.run(setup, text, Path(folder) / name, stop_time=STOP)
    figures = held_figures(result.values, setup.corner.vdd)
    figures.update(offset_ps=offset_ps, code=code, cpu_s=result.cpu_s)
    return figures


def pfd_transfer(setup, folder, inj_en, offsets_ps, vctrl, code=1):
    """Net charge per cycle against REF-to-FB offset (positive offset: REF leads).

    The gain is the slope of the charge against offset (A, negative because UP pulls VCTRL
    down), icp is its magnitude (A), and zero_offset is the offset where the fitted charge is
    zero (s, positive when REF leads FB). null_ps is the same offset in ps, and first_null_ps
    the one of the first cycle after INJ_EN rises.
    """
    cycles = [pfd_cycle(setup, folder, inj_en, offset, vctrl, code) for offset in offsets_ps]
    offsets = np.array(offsets_ps, dtype=float) * 1e-12
    charge = np.array([c["charge"] for c in cycles])
    gain, intercept = np.polyfit(offsets, charge, 1)
    zero_offset = float(-intercept / gain)
    first_gain, first_intercept = np.polyfit(offsets, [c["first_charge"] for c in cycles], 1)
    return {"offsets_ps": list(offsets_ps), "charge_c": charge.tolist(), "gain_a": float(gain),
            "icp": float(abs(gain)), "zero_offset": zero_offset, "null_ps": zero_offset * 1e12,
            "first_null_ps": float(-first_intercept / first_gain) * 1e12,
            "cycles": cycles,
            "cpu_s": sum(c["cpu_s"] for c in cycles)}


def filter_values(circuits=None):
    """R1, C1, C2, Icp_off and Icp_on as the .param lines of the circuits give them."""
    folder = Path(circuits) if circuits is not None else spice.CIRCUITS
    values = {}
    for cell, names in (("loop_filter", ("r1", "c1", "c2")), ("charge_pump", ("icp_off", "icp_on"))):
        text = (folder / f"{cell}.sp").read_text()
        for line in text.splitlines():
            if line.lower().startswith(".param"):
                for word in line.split()[1:]:
                    key, _, value = word.partition("=")
                    if key.lower() in names:
                        values[key.lower()] = number(value)
    missing = {"r1", "c1", "c2", "icp_off", "icp_on"} - values.keys()
    if missing:
        raise ValueError(f"no .param for {', '.join(sorted(missing))} in {folder}")
    return {"R1": values["r1"], "C1": values["c1"], "C2": values["c2"],
            "Icp_off": values["icp_off"], "Icp_on": values["icp_on"]}


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE number such as 36p or 6k."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    scale = match.group(2).lower()
    for suffix in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if scale.startswith(suffix):
            return float(match.group(1)) * SUFFIX[suffix]
    return float(match.group(1))


def switch_resistance(setup, folder, vctrl):
    """Series resistance that the R1 bypass leaves in the C1 branch, at one VCTRL.

    Once C2 has charged, a constant current I ramps both capacitors at I/(C1 + C2), so the
    C1 branch carries I*C1/(C1 + C2) and the drop across the switch gives its resistance.
    """
    drive = 10e-6
    text = spice.deck("filter_switch", vctrl=f"{vctrl:.6g}", idrive=f"{drive:.6g}")
    result = spice.run(setup, text, Path(folder) / f"switch_{vctrl:.4f}")
    values = filter_values()
    cscale = setup.corner.params.get("cscale", 1.0)
    c1, c2 = values["C1"] * cscale, values["C2"] * cscale
    slope = (result["late"] - result["early"]) / 0.4e-9
    if not 0.5 < slope * (c1 + c2) / drive < 1.5:
        raise spice.SimulationError(f"filter ramp {slope:.4g} V/s does not fit C1 + C2")
    return result["drop"] * (c1 + c2) / (drive * c1)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst up against down mismatch over the VCTRL range in use")
    parser.add_argument("--corner", default="tt_25c")
    parser.add_argument("--codes", type=int, nargs="+", default=[0, 1, 2, 3])
    parser.add_argument("--folder", default="build/pump_matching")
    args = parser.parse_args(argv)
    folder = Path(args.folder) / args.corner
    setup = spice.Setup.local(args.corner, folder / "setup")
    cpu = 0.0
    for code in args.codes:
        for inj_en, mode in ((False, "off"), (True, "on")):
            static = pump_currents(setup, folder, inj_en, (VCTRL_RANGE[0], 0.3, VCTRL_RANGE[1]), code)
            worst, where = worst_mismatch(*static["sweep"])
            cpu += static["cpu_s"]
            print(f"mismatch_{mode}_icp{code}_pct = {worst:.3f}  (at VCTRL {where:.2f} V; "
                  f"up {static['rows'][1]['up'] * 1e6:.3f} uA at 0.3 V)")
    print(f"cpu_s = {cpu:.2f}")


if __name__ == "__main__":
    main()
