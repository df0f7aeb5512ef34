"""Figure and run lines as the benches print them, and the CPU and worker counts behind them."""

import os


def say(name, value, note=""):
    """One figure line as signoff reads it, with its source after a hash on the line above."""
    if note:
        print(f"# {note}")
    print(f"{name} = {value:.6g}", flush=True)


def log_run(label, cpu_s, steps=0, devices=0):
    print(f"# run {label}: {devices} transistors, {steps} time steps, {cpu_s:.1f} CPU s", flush=True)


def workers():
    return int(os.environ.get("LEMCLK_JOBS", max(1, (os.cpu_count() or 2) // 4)))


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system
