"""Sampler and output buffer measurements: duty cycle, strobe spacing, input capacitance, sampler offset."""

import re
from pathlib import Path

import numpy as np

from lemclk import measure, spice


# Mismatch copies

def mismatched_copy(text, cell, name, rng, sigma):
    """Subcircuit cell out of the netlist text, renamed, with delvtrand drawn at sigma on every device."""
    match = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends\b[^\n]*", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise spice.SimulationError(f"no subcircuit {cell} in the cell netlist")
    lines = []
    for line in match.group(0).splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            line = line.replace(words[1], name, 1)
        elif words and words[0].lower() == ".ends":
            line = f".ends {name}"
        elif words and words[0][0] in "Nn":
            line = f"{line.split('$')[0].rstrip()} delvtrand={rng.normal(0.0, sigma):.5f}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def mismatch_setup(setup, folder, cell, copies, seed):
    """A setup whose netlist adds copies of cell named cell_mc1 .. with their own delvtrand draws."""
    rng = np.random.default_rng(seed)
    sigma = float(setup.corner.params.get("vt_sigma", 0.015))
    text = Path(setup.netlist).read_text()
    extra = "".join(mismatched_copy(text, cell, f"{cell}_mc{index + 1}", rng, sigma) for index in range(copies))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"cells_{cell}_seed{seed}.spice"
    netlist.write_text(text + "\n" + extra)
    return spice.Setup(setup.corner, setup.header, netlist, list(setup.levels))


# Buffer bench

def buffer_run(setup, folder, vddr, freq=4e9, seed=None):
    """One run of benches/out_buf.sp; the figures it prints, by name.

    With a seed, the two buffers get their own threshold mismatch.
    """
    deck = spice.deck("out_buf", vddr=vddr, freq=freq)
    name = f"out_buf_{vddr:.3f}"
    if seed is not None:
        setup = mismatch_setup(setup, folder, "out_buf", 2, seed)
        deck = re.sub(r"^(xb(\d) .*) out_buf$", r"\1 out_buf_mc\2", deck, flags=re.MULTILINE)
        name += f"_seed{seed}"
    result = spice.run(setup, deck, Path(folder) / name, stop_time=2.1e-9)
    figures = {key: result[key] for key in ("duty", "spacing_error", "delay", "in_duty", "power_mw")}
    figures["in_edge_ps"] = result.values.get("in_edge_ps")
    figures["cpu_s"] = result.cpu_s
    return figures


def buffer_duty(setup, folder, vddr):
    """Duty cycle of OUT in %, driven by a complementary VDDR pair at 4 GHz."""
    return buffer_run(setup, folder, vddr)["duty"]


def strobe_spacing_error(setup, folder, vddr=0.55, seed=None):
    """Delay of a second buffer, driven 62.5 ps later, minus 62.5 ps (ps)."""
    return buffer_run(setup, folder, vddr, seed=seed)["spacing_error"]


INPUT_CAP_DECK = """out_buf input capacitance
vdd vdd 0 {vdd}
vp inp 0 dc {bias_p} ac {ac_p}
vn inn 0 dc {bias_n} ac {ac_n}
xb inp inn out vdd 0 out_buf
cl out 0 {20e-15*cscale}
.control
ac lin 1 1e9 1e9
let cin_ff = 1e15*imag(-i(vp)-i(vn))/(2*pi*1e9)
print cin_ff
rusage tranpoints
quit
.endc
.end
"""


def input_capacitance(setup, folder, vddr):
    """Small-signal capacitance in fF at 1 GHz of IN_P and of IN_N, at the crossing and with IN_P low and high."""
    caps = {}
    for state, (bias_p, bias_n) in {"cross": (vddr / 2, vddr / 2), "low": (0.0, vddr),
                                    "high": (vddr, 0.0)}.items():
        for side, (ac_p, ac_n) in {"in_p": (1, 0), "in_n": (0, 1)}.items():
            deck = (INPUT_CAP_DECK.replace("{bias_p}", f"{bias_p:.4f}").replace("{bias_n}", f"{bias_n:.4f}")
                    .replace("{ac_p}", str(ac_p)).replace("{ac_n}", str(ac_n)))
            result = spice.run(setup, deck, Path(folder) / f"out_buf_cin_{side}_{state}_{vddr:.3f}")
            caps[f"{side}_{state}"] = result["cin_ff"]
    return caps


# Sampler bench

def sampler_decision(setup, folder, dt_ps, vddr=0.5):
    """Q after two CK edges with D leading CK by dt_ps: True when Q is high."""
    deck = spice.deck("sampler", dt=f"{dt_ps:.4f}", vddr=vddr)
    if "bb_sampler_mc1" in Path(setup.netlist).read_text():
        deck = re.sub(r" bb_sampler$", " bb_sampler_mc1", deck, flags=re.MULTILINE)
    result = spice.run(setup, deck, Path(folder) / f"sampler_{vddr:.3f}_{dt_ps:+.4f}", stop_time=0.9e-9)
    late, end = result["q_late"], result["q_end"]
    vdd = setup.corner.vdd
    if (late > vdd / 2) != (end > vdd / 2) or min(abs(late - vdd / 2), abs(end - vdd / 2)) < 0.3 * vdd:
        raise spice.SimulationError(f"sampler at dt={dt_ps} ps gave no clean decision (Q {late:.3f}, {end:.3f} V)")
    return end > vdd / 2, result.cpu_s


def sampler_offset(setup, folder, vddr=0.5, low=-2.0, high=2.0, tolerance=0.05):
    """Lead of D over CK (ps) at which Q switches, by bisection.

    Q must be low at low and high at high. Near the switching point the latch may not resolve
    in time, so an unclean decision counts as the midpoint.
    """
    if sampler_decision(setup, folder, low, vddr)[0] or not sampler_decision(setup, folder, high, vddr)[0]:
        raise spice.SimulationError(f"sampler offset outside {low} .. {high} ps")
    while high - low > tolerance:
        middle = 0.5 * (low + high)
        try:
            is_high = sampler_decision(setup, folder, middle, vddr)[0]
        except spice.SimulationError:
            return middle
        if is_high:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def sampler_offset_mismatch(setup, folder, seeds, vddr=0.5):
    """Sampler offset (ps) for each seed, with delvtrand at vt_sigma on every device."""
    offsets = {}
    for seed in seeds:
        drawn = mismatch_setup(setup, folder, "bb_sampler", 1, seed)
        offsets[seed] = sampler_offset(drawn, Path(folder) / f"seed{seed}", vddr, low=-6.0, high=6.0)
    return offsets


def sampler_resolution(setup, folder, offset_ps, step_ps=1.0, vddr=0.5):
    """Decisions at offset minus and plus step_ps: (low side, high side); (False, True) is resolved."""
    return (sampler_decision(setup, folder, offset_ps - step_ps, vddr)[0],
            sampler_decision(setup, folder, offset_ps + step_ps, vddr)[0])


# Ring with buffers

RING_DECK = """ring with output buffers
.param band={band}
.param vctrl={vctrl}
vdd vdd 0 {{vdd}}

* band bits
vb0 b0 0 {{vdd*(band-2*floor(band/2))}}
vb1 b1 0 {{vdd*(floor(band/2)-2*floor(band/4))}}
vb2 b2 0 {{vdd*(floor(band/4)-2*floor(band/8))}}
vb3 b3 0 {{vdd*(floor(band/8)-2*floor(band/16))}}

* VCTRL through the loop filter resistance (estimate)
vctrl_src vctrl_src 0 {{vctrl}}
rctrl vctrl_src vctrl {{2e3*rscale}}

* one REF edge while SEL is high starts the ring, then it runs free
vref_in ref_in 0 pulse(0 {{vdd}} 100p 20p 20p 10n 20n)
Nref1p refb ref_in vdd vdd pmos_rvt l=20n nfin=3
Nref1n refb ref_in 0 0 nmos_rvt l=20n nfin=2
Nref2p ref refb vdd vdd pmos_rvt l=20n nfin=3
Nref2n ref refb 0 0 nmos_rvt l=20n nfin=2
vsel_in selb_in 0 pulse(0 {{vdd}} 200p 20p 20p 10n 20n)
Nsel1p sel selb_in vdd vdd pmos_rvt l=20n nfin=3
Nsel1n sel selb_in 0 0 nmos_rvt l=20n nfin=2
Nsel2p selb sel vdd vdd pmos_rvt l=20n nfin=3
Nsel2n selb sel 0 0 nmos_rvt l=20n nfin=2

xring ref refb sel selb b0 b1 b2 b3 vctrl s1p s1n s1r s2p s2n s3p s3n s4p s4n ref_r vdd 0 ring

* clock and strobe, dummies on stages 1 and 3, each into 20 fF
xclk s2p s2n clk vdd 0 out_buf
xdqs s4p s4n dqs vdd 0 out_buf
xdummy1 s1p s1n d1 vdd 0 out_buf
xdummy3 s3p s3n d3 vdd 0 out_buf
cclk clk 0 {{20e-15*cscale}}
cdqs dqs 0 {{20e-15*cscale}}
cd1 d1 0 {{20e-15*cscale}}
cd3 d3 0 {{20e-15*cscale}}
* sampler and divider on S1P, sampler on S1R, select_logic on S4N (estimates)
cs1p s1p 0 {{0.6e-15*cscale}}
cs1r s1r 0 {{0.3e-15*cscale}}
cs4n s4n 0 {{0.3e-15*cscale}}

.options method=trap
.tran 1p {tstop} 0 2p

.control
run
wrdata waves.txt v(clk) v(dqs) v(s2p) v(s2n) v(xring.vddr)
rusage tranpoints
quit
.endc
.end
"""


def ring_duty_strobe(setup, folder, band, vctrl, tstop=3e-9, skip_cycles=4):
    """Free-running ring with out_buf on (S2P,S2N) as CLK and (S4P,S4N) as DQS.

    Returns duty_pct of CLK, strobe_error_ps = |DQS rise after CLK rise - T/4|, and the frequency.
    """
    deck = RING_DECK.format(band=band, vctrl=vctrl, tstop=f"{tstop:.4g}")
    result = spice.run(setup, deck, Path(folder) / f"ring_buf_{band}_{vctrl:.4f}", stop_time=tstop)
    time_axis, columns = result.waves()
    vdd = setup.corner.vdd
    clk_rise = measure.crossings(time_axis, columns[:, 0], vdd / 2, "rise")
    clk_fall = measure.crossings(time_axis, columns[:, 0], vdd / 2, "fall")
    dqs_rise = measure.crossings(time_axis, columns[:, 1], vdd / 2, "rise")
    if len(clk_rise) < skip_cycles + 3:
        raise spice.SimulationError(f"{result.folder.name}: ring gave only {len(clk_rise)} CLK edges")
    steady = clk_rise[skip_cycles:]
    falls = clk_fall[(clk_fall > steady[0]) & (clk_fall < steady[-1])]
    period = 1 / measure.frequency(steady)
    duty = measure.duty(steady, falls)
    strobes = dqs_rise[dqs_rise > steady[0]]
    strobe_error = measure.spacing_error(steady[:-1], strobes, period)
    vddr = columns[time_axis > steady[0], 4].mean()
    return {"freq_ghz": float(1e-9 / period), "duty_pct": float(duty),
            "strobe_error_ps": float(strobe_error * 1e12), "vddr": float(vddr),
            "cpu_s": result.cpu_s, "devices": result.devices, "steps": result.steps}


def ring_duty_strobe_ends(setup, folder, band, vctrls=None):
    """The ring and buffer run at both ends of the VCTRL range in one band, keyed by VCTRL."""
    if vctrls is None:
        from lemclk import ring
        vctrls = (min(ring.VCTRLS), max(ring.VCTRLS))
    return {vctrl: ring_duty_strobe(setup, folder, band, vctrl) for vctrl in vctrls}


def duty_strobe_4ghz(setup, folder, table):
    """R11 run: the 4 GHz band of a tuning table from lemclk.ring, at VCTRL for 4.0 GHz and at both ends."""
    from lemclk import ring
    band = ring.band_for(table, 4.0e9)
    if band is None:
        raise spice.SimulationError("no band of the tuning table holds 4.0 GHz")
    vctrl = ring.vctrl_for(setup, Path(folder) / "vctrl", band, 4.0e9, tol=2e-3,
                           low=min(ring.VCTRLS), high=max(ring.VCTRLS))
    runs = ring_duty_strobe_ends(setup, folder, band)
    runs[vctrl] = ring_duty_strobe(setup, folder, band, vctrl)
    return band, runs
