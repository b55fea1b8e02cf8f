# ctrl: the settle logic

`rtl/subcia_ctrl.sv`, synthesisable SystemVerilog, to be built from sky130_fd_sc_hd by the stock
OpenROAD flow. In the transistor runs it acts through ngspice's d_cosim (below): `netlist/subcia.spice`
instantiates it in `subcia_core`, and its FAST drives the servo.

## Function
- Reset: rst_n = EN and RDY (asynchronous, no clock needed), so a power-up with EN high is held in
  reset until the bias is ready.
- FAST = 1 for 512 CLK cycles after reset is released, and again for 512 cycles after BYP falls
  (BYP synchronised in ctrl for the count only). Without CLK, FAST stays 0.
- Every state the register can hold outside the counting ones decodes to FAST = 0.
- SHORT is not ctrl's: SHORT = BYP or not RDY or not EN comes from the `shortlogic` cell, with no
  clock.

## Rule for the chip: CLK runs for all of EN = 1, or for none of it
CLK must either run for the whole time that EN is 1 or stay stopped for all of it. If CLK stops
during a FAST count, the count freezes with FAST = 1 and the servo stays 16 times too fast: the
high-pass corner sits at 16 x (10-25 Hz) = 160-400 Hz, outside the specification's 5-50 Hz, until
EN is cycled or CLK returns. A chip that gates CLK must do so only while EN is 0.

The self-checking bench holds a case with CLK stopped after 100 of the 512 cycles, which shows
FAST staying 1 for 20 ms (the behaviour this rule guards against) and the count running on, 512
cycles in all, when CLK returns (`clk_stop/*` below). The datasheet (doc/datasheet.md) states
the rule under the pin description of CLK.

## Self-checking bench and reset test (benches/logic/, `make logic`, bench `logic`)
Icarus 13 (`-g2012`) on the RTL, around the model `subcia_model` (model/subcia.sv), which instantiates
ctrl. `benches/logic/run_logic.py` compiles and runs both benches and prints `failures` and
`reset_unknown_outputs`, with every failed check or unknown output named above them; it exits
non-zero, with no figure, when a bench does not compile or run, prints no figure, or lists a
different number of items than its count.

`tb_logic.sv` checks FAST in four ways:
- a scoreboard: FAST of the model against a reference of the bench's own (edges since the reset
  released, the last three BYP samples, a down-count), compared at every CLK edge, every reset edge
  and every change of FAST, one check for each phase;
- named checks of what the interface states: FAST rises at the third CLK edge after the reset
  releases or BYP falls and stays 1 for 512 cycles (`release`, `byp_fall`); 0 while BYP is high,
  falling at the third edge after BYP rises in mid-count, and a new count after BYP falls
  (`byp_idle`, `byp_mid_count`); EN falling in mid-count clears FAST within 1 ns, with no CLK edge
  (`reset_mid_count`; RTL samples are taken 1 ns after each edge); no CLK for 31 ms after the
  release, BYP pulsed: FAST stays 0, and the count starts at the third edge once CLK runs
  (`no_clk`); BYP pulses of half a period, between two edges (not sampled: no start, a count runs
  on to 512) and over one edge (sampled once: a start when idle; in mid-count FAST drops for one
  cycle, then 512 more) (`byp_pulse`); CLK stopped after 100 of the 512 cycles (`clk_stop`, above),
  and EN falling with CLK stopped;
- every idle state with cnt != 0 (cnt = 1 ... 511, fast = 0), deposited into a bare subcia_ctrl
  beside the model by force and release, reads FAST = 0 at once and keeps its state over two CLK edges
  (`idle_states`);
- and on the model: two more instances take a 30 mV electrode offset with BYP high; BYP falls in both,
  one with CLK (FAST for 512 cycles), one without; OUT must come within 20 mV of VDD/2 in under half
  the time with FAST (`model/*`).

`tb_reset.sv` watches FAST and the model's RDY (sampled every microsecond and a picosecond after
every change) in 9 model instances from power-up (every register X at time zero), with EN low or
high at power-up, CLK running, stopped low or stopped high, and EN falling in mid-count with CLK
running or stopped, and FAST in 3 bare subcia_ctrl instances whose registers are all set to X by
deposit before EN or RDY falls with CLK running or stopped. A scenario whose reset edge never comes
counts as an unknown output too.

Results (`make logic`, Icarus, RTL, with model/subcia.sv at its default (tt) parameters, 2026-12-26):
`failures = 0` of 42 checks; the model's recovery after BYP falls 4.24 ms with FAST and 69.09 ms
without; `reset_unknown_outputs = 0`. (A first draft of the model raised RDY only on a rising edge
of EN, so the three scenarios with EN high from power-up never reached their reset edge and read as
3 unknown outputs; the model's RDY count now starts at time zero when EN is already high.)
Each of these slips, planted in a copy of rtl/subcia_ctrl.sv and run against that first draft of the model,
made `failures` non-zero (1 to 16 failed checks): a count of 511, a count on BYP's rise, no BYP
priority, a one-stage reset synchroniser, an unsynchronised BYP, FAST reset only on CLK (also 15
unknown outputs), an idle state that counts; `assign rst_n` (the failure in doc/failures.md) raised
`reset_unknown_outputs` from 3 to 6. The fault check plants the BYP-edge slip
(tests/faults/ctrl_byp_edge_swapped.patch, row logic_bench).

## Flow (flow/ctrl/, `make flow`, bench `flow`)
`flow/ctrl/run.sh` runs the kit's stock OpenROAD-flow-scripts (`$FLOW_HOME`, platform sky130hd, one
thread, TMPDIR=/tmp) from flow/ctrl/config.mk in a build folder (build/flow/ctrl, or the bench's
run folder), through routing, fill and the final report, then `readback.tcl` opens the routed
design (6_final.odb with its RCX parasitics, 6_final.spef, and the SDC the flow wrote) in one
OpenSTA session with both corners, and `figures.py` prints the figures. Corners: CORNERS = slow fast,
ss -40 C 1.60 V and ff -40 C 1.95 V, the kit's views that bound the specification's 1.62-1.98 V and
0-70 C most closely (the flow repairs setup at slow and hold at fast, HOLD_SLACK_MARGIN 0.1 ns).
Constraints (constraint.sdc): CLK 32.768 kHz (30 517.578 ns) with 0.25 ns uncertainty; BYP, EN and
RDY asynchronous, timed against CLK with input delays from 0 to a fifth of the period; FAST with
an output delay of up to a fifth of the period and 20 fF; every input driven as by a buf_2; 5 %
derate, early 0.95 and late 1.05.
Figures: the worst setup (and recovery) and hold (and removal) slack of every path group at each
corner, the worse of the two printed; the derate as the session applies it, from the summed arrival
times at the 16 registers' outputs (clock tree and clock-to-Q) with the SDC's derate and with it
unset; the route's DRC violations, the larger of the detailed router's markers in the odb and the
entries of its report. The read-back also counts max-slew, capacitance and fanout violators
(printed as a comment, no row).

Results (`flow/ctrl/run.sh build/flow/ctrl`, 66 s; routed layout with extracted wiring):

| figure | slow (ss -40 C 1.60 V) | fast (ff -40 C 1.95 V) | printed | row |
|---|---|---|---|---|
| worst setup/recovery slack | 24 410.21 ns | 24 412.53 ns | setup_slack_ns = 24410.2084 | >= 0 |
| worst hold/removal slack | 0.903 ns | 0.104 ns | hold_slack_ns = 0.1041 | >= 0 |
| derate read back | late 5.00 %, early 5.00 % | | derate_pct = 5.00 | >= 5 |
| route DRC violations | | | route_violations = 0 | 0 |

0 electrical violators. 16 registers (sky130_fd_sc_hd__dfrtp_1) and 16 delay cells
(dlygate4sd3_1) from the flow's hold repair (0 ns least input delay, 0.1 ns margin); 986 um2 of
cells on a 53.3 x 53.3 um die (40 % of the core).

The self-checking bench with the routed netlist (6_final.v of the same run, on the kit's functional
cell models with unit delays) in place of the RTL, `make logic-gates`, against the first draft of the model:
`failures = 0` of 39 checks (samples 100 ns after each edge; the idle-state deposits and the reset
test are RTL only and were not run on it); recovery 4.24 ms with FAST, 69.09 ms without.

The layout (doc/ctrl_layout.png, written by `make flow-png` with layout/plot.py from the same
run's 6_final.gds):

![ctrl routed by the stock flow](ctrl_layout.png)

## In the transistor runs (d_cosim)
- `make netlist` builds `build/ctrl/subcia_ctrl_cosim.so` with ngspice's vlnggen script (Verilator,
  `-Wall`, registers at 0 but for the start state below) from the RTL under
  `netlist/subcia_ctrl_cosim.v`, a wrapper with one input vector {clk, en, rdy, byp} and one output
  vector {fast}, since vlnggen need not list scalar ports in the module's order. `make test`, `make typical` and `make bypass` depend on it.
- `netlist/ctrl.spice` (`.subckt ctrl VDD VSS CLK EN RDY BYP FAST`): adc_bridges on the four pins at
  one threshold, VDD/2 of the corner, with 1 ns delay; the d_cosim instance, which loads
  `$ROOT/build/ctrl/subcia_ctrl_cosim.so` (signoff puts the project's root for `$ROOT`, so each run
  folder finds it); a dac_bridge from 0 to the corner's VDD with 1 ns edges into a kit buf_2
  (sky130_fd_sc_hd__buf_2, from the kit's netlist, which signoff supplies) on the real VDD, whose
  output is FAST. A missing object is "d_cosim failed to load", which voids a run under signoff.
- Why Verilator and not Icarus: ngspice sets each code model up again for every analysis, and
  Icarus's libvvp runs once a process, so under `simulation="ivlng"` the logic acted in a deck's first
  analysis only; every whole-amplifier deck runs an operating point first (doc/failures.md).
- State at time 0: the model is two-state, and starts idle with the reset's release already through
  its synchroniser (the wrapper's `initial`; every other register 0). A deck that starts from an
  operating point with EN and RDY high stands for a chip enabled long before, whose count is over, so
  FAST stays 0 until the deck makes a release or a BYP fall; a deck that starts with EN or RDY low
  resets the logic at the first CLK edge. Started in the reset state instead (all 0), the logic saw a
  release at time 0 in every such deck and counted, which spoilt func's THD (doc/failures.md).

One top serves every bench. Runs at tt, nominal sample (`signoff sim signoff/subcia.toml BENCH
--corner tt --samples 0 --at vcm=0.5`, func at vcm 0.3 V; pre-amplifier extracted, the other blocks'
schematics), ctrl in against the same tree with FAST tied to VSS:

| bench | ctrl in | FAST tied low |
|---|---|---|
| ac | gain_1k_db 39.92, hp_hz 12.384, bw_hz 18550, hp_peak_db 2.0963, op_out_err_mv -0.57812 | 39.92, 12.384, 18550, 2.0963, -0.57814 |
| noise | vn_uvrms 9.6113 | 9.6113 |
| cmrr, vcm 0.3 V | cmrr_db 121.35, cmrr_off_db 78.808..79.149, every term the same (46 s) | the same (43 s) |
| outdc | err_mv 0.52804..0.63016, ota_in_uv -8.606..-2.5281 (14 s) | 0.52788..0.63016, -8.6055..-2.5185 (15 s) |
| idd | idd_ua 14.824 (51 s, beside another run) | 14.824 (34 s) |
| func, vcm 0.3 V | gain_db 39.883, thd_pct 0.052257 (5 min 23 s) | 39.883, 0.052257 (3 min 52 s) |
| startup | ready_us 316.29, rdy_us 24.826 (51 s) | 316.69, 24.822 (33 s) |
| settle | settle_ms 54.1; 110 ms of record in 10 min 11 s and in 12 min 0 s (two runs, each beside another) | 128.2 (12 min) |
| bypass (`make bypass`) | recover_ms 54, dc_gain_db 39.731; 110 ms of record in 11 min 18 s | 76.2, 39.73 |

A one-off deck with the ac bench's circuit (operating point, EN high, CLK at 0 until its first edge
at 5 us, then 300 us of transient) read FAST = 2.1 nV at the operating point, and FAST did not cross
VDD/2 in the transient: the small-signal benches (ac, noise, cmrr, outdc, servo_pm, xloop_pm) and
the transients that start from an operating point with EN high (func, idd) see FAST at 0, so no
bench needs a core without ctrl. Of these ac, noise, cmrr, outdc, idd and func were run with ctrl in
(the table); servo_pm ran with ctrl in under `make test` (schematic, pm_deg 67.174; not compared).
In startup, settle and bypass the deck itself releases the reset or drops BYP, and FAST counts.
Settle's and bypass's figures with FAST tied low are the recorded ones (doc/failures.md,
doc/design_review.rst R7), not rerun beside these.

ngspice lowers trtol from 7 to 1 for the whole circuit once an XSPICE device is in it; that is most
of func's extra time. func with `set xtrtol=7` (trtol kept at 7) took 4 min 9 s and gave the same
gain and THD to the printed digits.

With FAST the output reaches VDD/2 within ~10 ms of EN (1 ms means), but when FAST ends the
servo's switch back to its normal tail pulls OUT's mean ~0.5 V low (0.90 to 0.40 V in 5 ms), and the
normal-rate servo takes ~35 ms to bring it back: settle_ms is 54.1 ms, not ~10 ms; the recovery after
BYP shows the same step (doc/failures.md).
The figures of this section are from the first-cut servo. With the split-output servo (its mirror
nodes' poles near 1 kHz) the dip when FAST ends is 17 mV, settle_ms 27.6 ms (sign-off run on 8d38617)
and the recovery after BYP 24.4 ms (`make bypass`, tt, the same design).
