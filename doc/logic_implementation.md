# Logic implementation

The calibration logic (rtl/ocaqps_ctrl.sv) is small, and we take it two ways from the same RTL. The
kit's stock OpenROAD flow places and routes it on sky130hd to prove that it closes timing with no
routing violation. A separate yosys run maps it to sky130_fd_sc_hd cells and writes those cells as a
SPICE subcircuit, so that the supply-current testbench can simulate the logic at transistor level.
Both read rtl/ocaqps_ctrl.sv as it stands at build time.

## OpenROAD flow

flow/logic_flow.py runs ORFS from $FLOW_HOME with flow/config.mk, out of tree, in build/flow (or in
the signoff run's own folder). It builds up to the finish stage and reads the figures from the
flow's own metrics and reports. A missing or unreadable report stops the script with an error.

| setting | value | reason |
|---|---|---|
| front end | read_slang | SystemVerilog |
| corners | slow (ss, 100 C, 1.60 V), fast (ff, -40 C, 1.95 V) | the nearest kit views outside 1.62 to 1.98 V and 0 to 70 C |
| derate | 5 % early and late, cells and nets | the specification's timing rule |
| hold margin | 0.1 ns | hold repair at both corners |
| utilisation | 30 %, place density 0.5 | a short, clean route |

The SDC (flow/ocaqps_ctrl.sdc) sets clk at 636 kHz. Every input has an input delay of half the
period (max) and zero (min), with a buf_2 as driver. rst_n is released between 300 and 330 degrees
of the excitation, so its window is 33 % to 67 % of the clock period. Outputs carry 10 fF and an
output delay of half the period. trk and stb are tighter. They set the sample and strobe instants,
and one degree of lag is 17.5 ns at 159 kHz, so their delay from the clock pin is held to 5 ns.
That budget is what the setup slack measures, since nothing else comes near the period.

The script prints these figures:

| figure | source |
|---|---|
| route_violations | detailed router's violations plus antenna-violating nets (5_2_route metrics), checked against the count in 5_route_drc.rpt |
| setup_slack_ns, hold_slack_ns | worst over both corners at the finish stage, on the extracted routing (6_report metrics) |
| setup_slack_CORNER_ns, hold_slack_CORNER_ns | per corner, written by flow/corner_slack.tcl after the final report; their minimum must equal the worst figure |
| cells, flow_s | instance count and run time |

The flow's `make lvs` is not used, since it fails as installed.

## Gate netlist

`make gates` runs the flow into build/flow and then flow/gates.py, which reads the flow's final
netlist (6_final.v) through yosys and writes build/logic/ocaqps_ctrl_gates.spice, the subcircuit
ocaqps_ctrl with the same ports, in the same order, as the co-simulation subcircuit in
rtl/ocaqps_ctrl_cosim.spice. It stops if the netlist lacks an interface pin or has one too many.
Without --routed the script synthesises the RTL itself, which served the first runs.

- The netlist is the routed one, with the clock tree, the input buffers and the hold buffers that
  the flow inserted. The synthesised netlist drives every flop straight from the clk pin, and the
  transistor-level runs of it lost clock edges (failure note on the gate-level logic's clock
  edges). Each net carries an estimated 2 fF of wire (the routed nets of this block average 1.6 fF
  in the flow's extraction).
- Each cell's VPWR and VPB go to vccd, and VGND and VNB to vssd.
- The file does not include the cell library. A deck must include the kit's
  sky130_fd_sc_hd.spice, which signoff supplies on its own for the cells that a deck instantiates.
- The kit's cell netlists carry no junction areas, so the logic's switching current is somewhat
  low.

## Supply current

The current testbench (benches/current.sp) runs the whole chain with the routed gate netlist in
place of the co-simulated logic. cal_en is high and rst_n is released at 315 degrees of the first
period, as in every chain testbench. The current is averaged over periods 4 to 6, inside the
calibration's settle wait at code 16, where the logic clocks its sequencer, the S/H and the
comparator every period as it does in the search. A run on to the search frames (periods 12 to
16) took over 20 minutes with the logic at transistor level, against signoff's 30 minute limit for
one run, and the bank's drivers switch only once a frame there. The run fails with no figure
unless trk and stb each rise twice in the window, within 20 ns of their 0 and 270 degree clock
edges, so a slipped or stopped sequencer gives no figure (failure note on the gate-level logic's
clock edges).

The logic and the drivers share vccd inside ocaqps, so the testbench prints the analog supply
(idd_analog_ua), vccd (idd_digital_ua, drivers and logic together) and their sum (idd_ua), which
the specification's row bounds. CI's figure is in the results page.

Outside CI, the same testbench with the window at periods 12 to 16, in the search frames, ran
21 minutes at tt (`signoff sim signoff/ocaqps.toml current --corner tt -j 1` on commit 3853b64
with that window) and gave idd_analog_ua 164.27, idd_digital_ua 0.76 and idd_ua 165.03 uA, with
trk and stb on their edges. The settle-wait window of the committed testbench gave 164.88 uA in
the same tree, so the search adds about 0.15 uA.
