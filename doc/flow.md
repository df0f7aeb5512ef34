# Logic flow

lemclk_ctrl goes through the stock OpenROAD-flow-scripts flow of the asap7 platform, from the SystemVerilog in `rtl/` (read by Yosys's built-in read_slang) to a routed layout. `flow/config.mk` holds the design's settings and `flow/constraint.sdc` its constraints, and `python3 -m lemclk.flow` (`make flow`) runs the flow in `build/flow/` and then times the routed database. Under signoff the same script is the `flow` bench, run once with no transistor corner, in its own run folder.

![Routed lemclk_ctrl](logic_layout.png)

The plot is drawn by `make flow-png` (`flow/layout_png.py` under `$PYTHON_EXE`, KLayout's Python module) from `6_final.gds` of the run below.

## Constraints

The SDC is in ps and fF, as the asap7 libraries are.

| Clock | Port | Period | Use |
|---|---|---|---|
| REF | clk_ref | 4000 ps (250 MHz) | every register except the Gray counters |
| DIV_OUT | div_out | 4000 ps | the two 4-bit Gray counters, one on each edge |

DIV_OUT runs at the reference rate but with no fixed phase to REF. The Gray counts and the Johnson state reach REF through two-flop synchronisers, so the two clocks are declared asynchronous and never timed against each other. The register bus has 1000 ps of input and output delay on each side, because REG_RDATA is combinational from REG_ADDR and the bus master registers it on the next REF edge. The codes to the analog blocks leave through their own flops with 500 ps of output delay, and JS and SAMP_Q, which land on synchronisers, have 200 ps of input delay.

## Corners and derate

Synthesis maps at the slow library (CORNER = WC). Every repair after it sees both the slow and the fast libraries (CORNERS = slow fast, with the platform's WC and BC NLDM lists), with a hold margin of 20 ps. The stock repair after clock-tree synthesis is skipped and `flow/post_cts.tcl` runs it instead, once the SDC has been read again with the tree built and the clocks propagated. A 5 % derate (early 0.95, late 1.05) is set in the SDC, so the repairs work with it.

After the flow, `flow/sta.tcl` loads `6_final.odb` with the slow and fast libraries as two corners, reads the flow's OpenRCX parasitics (`6_final.spef`) for both, applies the same derate and prints the worst setup and hold slack at each corner. The bench reports the worse of the two corners for each check, and the detailed router's final violation count from its metrics (`5_2_route.json`).

The flow's `make lvs` fails as installed, so it is not used, and the layout has no LVS.

## Results

Layout figures of `signoff sim signoff/lemclk.toml flow` on commit 4243c7d (the five-bit OFS), with the flow files of this commit, routed with OpenRCX parasitics.

| Figure | Value |
|---|---|
| Setup slack, slow / fast (ns) | 1.288 / 1.660 |
| Hold slack, slow / fast (ns) | 0.041 / 0.027 |
| Routing violations | 0 |
| Standard cells (without fill) | 4812 |
| Core area (µm²) | 1223 |
| Utilisation (%) | 43.8 |
| Power, slow / fast (mW) | 0.74 / 1.19 |
| CPU of the flow and its timing (s) | 910 |

The power is the flow's own report_power with OpenSTA's default activity (0.1 toggles a REF cycle on the inputs), not a simulated workload. At the fast corner it is 1.19 mW, well over the 0.3 mW that the plan's power budget gives the logic, but with the 1.61 mW of the transistor blocks at tt_25c (loop bench, run B, CI run of commit 17734a0, schematic) the sum stays far under the 12 mW limit, which is judged on the transistors alone. The hold slack at the fast corner is 27 ps, a little above the 20 ps margin that the repair aims at, and the last run before the fifth OFS bit had 21 ps there, so the margin moves by a few ps from one placement to the next and is worth watching. In the run of commit 82f4c2c the worst setup path ran from a JS synchroniser flop into the window counter at the slow corner, and the worst hold path ended on a synchroniser's second stage at the fast corner. Of the 4812 cells, 475 are flops, 475 tie cells and 323 taps.

The flow takes 12 to 15 CPU minutes, against the 10 of the plan, and detailed routing alone about 540 s. Its first pass leaves many violations, mostly M2 end-of-line spacing next to cell pins (about 940 in the run of commit 82f4c2c), so the second pass reroutes nearly every region. Runs at 30 % utilisation with 0.40 density and at 45 % with 0.60 routed no faster, and the global router used under 30 % of M2 and M3, so congestion is not the cause.

## Planted layout fault

`tests/faults/flow_ref_period_mhz.patch` writes REF's period as its frequency in MHz (250), so the SDC asks for 250 ps. On a patched copy of the project, `python3 -m lemclk.flow` still finished and gave -2.165 ns of setup slack at the slow corner and -1.949 ns at the fast one, with hold slack 0.041 and 0.023 ns, 0 routing violations and 6046 cells, in 1276 CPU s (the extra timing repairs take about 6 minutes). The signoff configuration names it as a [[fault]] caught by `logic_setup_slack`. Because of that cost it runs only with `signoff run --release`.
