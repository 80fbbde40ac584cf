# ocaqps

ocaqps is a self-calibrating quadrature phase shifter for the bioimpedance front end of a wearable
body-composition chip on SKY130. It takes the 159 kHz excitation (20 mV peak about vcm) and returns a
copy that lags it by 90 degrees with a gain of 10, for the synchronous demodulator's I and Q
references. The signal path is a first-order all-pass of two CMOS DDCCs with grounded passives, gain
K = R2 / (R2 - R3) and lag 2 atan(w R1 C). A 5-bit MIM bank C is trimmed until a comparator sees the
output held at 90 degrees equal to the output at 270 degrees, which is exactly a 90 degree lag.

```
                 +-----------+  vc   +----------+
  vin --1k--+--->| ddcc_int  |------>| cap_bank |<-- c[4:0] --+
            |    | R1 to vcm |       | 7.5 pF + |             |
            |    +-----------+       | 31 units |             |
            |          | vc          +----------+             |
            |    +-----------+ vx2 +---------+ vout           |
            +--->| ddcc_gain |---->| out_buf |----+---> pin   |
                 | R2, R3, Cz|     +---------+    |           |
                 +-----------+              +-----+-----+     |
                                            |           |     |
                                     +-------------+  +------------+
                                     | sample_hold |->| comparator |
                                     +-------------+  +------------+
                                        ^ trk            ^ strobe  | dec
                                     +-------------------------------+
  clk, rst_n, cal_en, code_in ------>| drivers  <-  ocaqps_ctrl      |--> code_out, cal_done,
                                     +-------------------------------+    cal_err, decision
                 bias_tree: 10 uA ibias mirrored to each block
```

## Results

<!-- results -->
<!-- /results -->

## Ports

| port | direction | description |
|---|---|---|
| vdda, vssa | supply | analog supply, 1.62 to 1.98 V |
| vccd, vssd | supply | logic and driver supply, same voltage as vdda |
| vin | in | excitation, 20 mV peak about vcm at 159 kHz |
| vcm | in | mid-rail reference, source impedance at most 20 ohm; every passive returns to it |
| ibias | in | 10 uA sunk into an NMOS diode |
| clk | in | 636 kHz, rising edges at the excitation's 0, 90, 180 and 270 degrees |
| rst_n | in | active-low reset, released between 300 and 330 degrees of the excitation |
| cal_en | in | high to calibrate after reset, low to take code_in |
| code_in[4:0] | in | bank code while cal_en is low |
| vout | out | quadrature output, load 2 pF |
| code_out[4:0], cal_done, cal_err, decision | out | bank code, calibration done, calibration fault, last comparator decision |

## Using it

The project needs ngspice with XSPICE, Verilator, Python 3 with numpy, scipy and pytest, and
`signoff`, the sign-off command that judges every bench against the specification's limits. Only a
last line of SIGNOFF PASS from `signoff run signoff/ocaqps.toml` counts as signed off. Open items are
listed in signoff/pending, and the run prints them.

```
make sim     # the comparator-driven trim search at tt, printing the code, lag and gain
make test    # what CI runs: the measurement tests and the whole signoff run
make bench BENCH=gain CORNER=ss_cold    # one bench at one corner
```

## Layout of the repository

| folder | holds |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block |
| rtl/ | the sequencer in SystemVerilog, its d_cosim wrapper and build |
| benches/ | ngspice testbenches |
| ocaqps/ | sine fit, THD, supply rejection and settling measurements, and the trim search |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | pytest for the measurements, with hand-written inputs in tests/cases |
| doc/ | design review, design notes and failure notes |
