# lemclk: benches, tests and sign-off
PYTHON ?= python3
CORNER ?= tt_25c
export PYTHONPATH := $(CURDIR)

.PHONY: all loop blocks edges logic flow flow-png check test signoff review capture trim-sweep step-signs settle-full injection off-step crossings wire-loads mismatch-shares outbuf-events clean

all: loop

loop:
	$(PYTHON) -m lemclk.bench loop --corner $(CORNER)

blocks:
	$(PYTHON) -m lemclk.bench blocks --corner $(CORNER)

edges:
	$(PYTHON) -m lemclk.bench edges --corner $(CORNER)

logic:
	$(PYTHON) -m lemclk.logic

# ORFS on asap7 in build/flow, then routed timing at both library corners
flow:
	$(PYTHON) -m lemclk.flow

flow-png:
	$(or $(PYTHON_EXE),/opt/eda/bin/python3) flow/layout_png.py build/flow --out doc/logic_layout.png

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/lemclk.toml

# design-review runs (R2, R5, R11, C3, C1 and R19), every corner, one ngspice at a time; CASES="r5 c3" picks some
review:
	$(PYTHON) -m lemclk.review $(if $(CASES),--cases $(CASES))

# transistor loop at ss_125c with injection switched on at a 30 ps error (R12)
capture:
	$(PYTHON) -m lemclk.loop_bench capture --corner ss_125c

# transistor loop runs at TRIM 3 and 1 codes either side of the calibrated code, from a loop
# bench's printed output at CORNER; SAMP_Q's vote on each side against the calibration's direction,
# and about the transistor null that the runs' own edge offsets give
BENCH_OUTPUT ?= build/signoff/lemclk.sim.loop/spec/loop/$(CORNER)/command.log
trim-sweep:
	$(PYTHON) -m lemclk.loop_bench trim-sweep --corner $(CORNER) --bench-output $(BENCH_OUTPUT)

# the loop deck with its PFD held idle, VCTRL a millivolt either side of the lock, injection on
# and off: how much of the ring's error an injected edge removes (R31); BENCH_OUTPUT is the loop
# bench's printed output at CORNER
injection:
	$(PYTHON) -m lemclk.injection --corner $(CORNER) --bench-output $(BENCH_OUTPUT)

# run B and four runs A side by side, TRIM stepped 6 and 3 codes either way from the calibrated
# code, each response as A less B against the model's, from a loop bench's output at CORNER (R31)
step-signs:
	$(PYTHON) -m lemclk.loop_bench step-signs --corner $(CORNER) --bench-output $(BENCH_OUTPUT)

# one transistor run of the loop with injection off from a VCTRL offset, against the model (R31)
off-step:
	$(PYTHON) -m lemclk.off_step --corner $(CORNER) --bench-output $(BENCH_OUTPUT)

# the whole loop on transistors from a VCTRL offset, timed
settle-full:
	$(PYTHON) -m lemclk.bench settle-full --corner $(CORNER)

crossings:
	$(PYTHON) -m lemclk.crossings

# blocks and loop at tt_25c with cwire doubled, against nominal; BASELINE=DIR reuses nominal bench logs
wire-loads:
	$(PYTHON) -m lemclk.wire_loads $(if $(BASELINE),--baseline $(BASELINE))

# strobe shares of the 30-seed mismatch run (ring draws only, buffer draws only, the ring's
# fingers merged) and the whole run with every group of fingers drawn as one device, logs in build/mismatch
mismatch-shares:
	mkdir -p build/mismatch
	$(PYTHON) -m lemclk.mismatch --corner tt_25c --draws ring > build/mismatch/tt_25c_ring.log
	$(PYTHON) -m lemclk.mismatch --corner tt_25c --draws buffers > build/mismatch/tt_25c_buffers.log
	$(PYTHON) -m lemclk.mismatch --corner tt_25c --draws ring --merged > build/mismatch/tt_25c_ring_merged.log
	$(PYTHON) -m lemclk.mismatch --corner tt_25c --merged > build/mismatch/tt_25c_merged.log

# out_buf from power-up, through the 2.5 to 4.0 GHz step and after a stop, the three corners in turn
outbuf-events:
	$(PYTHON) -m lemclk.outbuf_events --corner tt_25c
	$(PYTHON) -m lemclk.outbuf_events --corner ss_125c
	$(PYTHON) -m lemclk.outbuf_events --corner ff_m40c

clean:
	rm -rf build
