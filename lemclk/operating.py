"""Reference, divide modes and the ring and loop operating points that the benches share."""

from pathlib import Path

from lemclk import model, pump, ring
from lemclk.report import log_run, say

F_REF = 250e6
MODES = {10: 2.5e9, 12: 3.0e9, 16: 4.0e9}
VMID = 0.3


def ring_at(setup, folder, f_out=4.0e9):
    """Band, VCTRL and tuning points that put the transistor ring on f_out.

    The band is searched at VMID like the start-up sequencer does: four binary steps on the
    band code and a check of the neighbour, then VCTRL is found in that band to 0.2 mV.
    """
    folder = Path(folder)
    probed = {}

    def speed(band):
        if band not in probed:
            probed[band] = ring.frequency(setup, folder / "search", band, VMID)
        return probed[band]

    band = 0
    for bit in (8, 4, 2, 1):
        if speed(band + bit) >= f_out:
            band += bit
    neighbours = [b for b in (band, band + 1) if 0 <= b <= 15]
    band = min(neighbours, key=lambda b: abs(speed(b) - f_out))
    vctrl = ring.vctrl_for(setup, folder / "vctrl", band, f_out)
    points = []
    for offset in (-0.02, 0.0, 0.02):
        row = ring.point(setup, folder / "fit", band, vctrl + offset)
        points.append((vctrl + offset, row["freq"], row["vddr"]))
    kv = (points[2][1] - points[0][1]) / 0.04
    return band, vctrl, kv, points


def loop_params(setup, folder, kv, n, vctrl, code=0, bypass_ohm=None):
    """Model records of both loop modes from the measured pump at ICP code, filter and gain.

    With injection on, the R1 bypass still leaves its own resistance in the C1 branch,
    so the injection-on record carries that resistance in place of R1. The loop bench
    should pass code=icp.table_code(n, band) for the band it found. bypass_ohm reuses a
    bypass resistance already measured at this VCTRL.
    """
    folder = Path(folder)
    values = pump.filter_values()
    rscale = setup.corner.params.get("rscale", 1.0)
    cscale = setup.corner.params.get("cscale", 1.0)
    transfer_on = pump.pfd_transfer(setup, folder / "pump_on", True, (-10, 10), vctrl, code)
    transfer_off = pump.pfd_transfer(setup, folder / "pump_off", False, (-10, 10), vctrl, code)
    switch = pump.switch_resistance(setup, folder, vctrl) if bypass_ohm is None else bypass_ohm
    common = dict(Kv_hz_per_v=abs(kv), n=n, f_ref=F_REF, icp_off=transfer_off["icp"],
                  icp_on=transfer_on["icp"], c1=values["C1"] * cscale, c2=values["C2"] * cscale)
    off = model.LoopParams(r1=values["R1"] * rscale, **common)
    on = model.LoopParams(r1=switch, r1_switched=False, **common)
    for label, transfer in (("injection on", transfer_on), ("injection off", transfer_off)):
        log_run(f"pump transfer at ICP code {code}, {label}", transfer["cpu_s"])
        say(f"icp_{label.split()[-1]}_ua", transfer["icp"] * 1e6, f"schematic, pump gain at ICP code {code}, {label}")
        say(f"pump_null_{label.split()[-1]}_ps", transfer["zero_offset"] * 1e12,
            f"schematic, REF lead at zero net charge, ICP code {code}, {label}")
    if bypass_ohm is None:
        say("bypass_ohm", switch, "schematic, R1 bypass resistance at the lock VCTRL")
    return off, on, transfer_on


def print_model(params_off, params_on, label_mode="N = 16"):
    """Both modes' bandwidth and margin; a loop the model cannot solve prints no figure,
    so its rows fail as not measured rather than stopping the bench."""
    for mode, params, label in (("off", params_off, "injection off"), ("on", params_on, "injection on")):
        try:
            bandwidth, margin = model.bandwidth_and_margin(params, mode)
        except ValueError as error:
            print(f"# model, {label_mode}, {label}: no bandwidth or margin: {error}")
            continue
        say("bandwidth_mhz", bandwidth, f"model, {label_mode}, {label}, from the measured Kv, pump and filter")
        say("phase_margin_deg", margin, f"model, {label_mode}, {label}")
