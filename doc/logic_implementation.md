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

The current testbench (benches/current.sp) runs the whole chain with the gate netlist in place of
the co-simulated logic. cal_en is high and rst_n is released at 315 degrees of the first period, as
in every chain testbench. The current is averaged over periods 12 to 16, which lie in the search
frames after the six settling periods and the two check frames. The run fails with no figure unless trk
and stb each rise at least twice in that window, within 20 ns of their 0 and 270 degree clock edges.

The logic and the drivers share vccd inside ocaqps, so the testbench prints the analog supply
(idd_analog_ua), vccd (idd_digital_ua, drivers and logic together) and their sum (idd_ua), which
the specification's row bounds.

The figures below come from `signoff sim signoff/ocaqps.toml current --corner tt -j 2` (apf_core
extracted, every other block schematic, the logic as synthesised gates), which took about 4 minutes.
The RTL of that run holds code 16 while cal_en is high, so the bank drivers did not switch in the
window.

| figure (tt) | value |
|---|---|
| idd_analog_ua | 164.20 uA |
| idd_digital_ua | 0.21 uA |
| idd_ua | 164.41 uA |

The flow figures come from `signoff sim signoff/ocaqps.toml logic_flow -j 2` on the same RTL, which
took 73 s.

| figure | slow | fast | worst |
|---|---|---|---|
| setup slack | 3.03 ns | 4.20 ns | 3.03 ns |
| hold slack | 0.38 ns | 0.09 ns | 0.09 ns |

The router left no violation and no antenna-violating net. The worst setup path is the trk and stb
budget, and the worst hold check is the removal of the reset synchroniser's output at the quadrant
counter.
