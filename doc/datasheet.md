# ocaqps datasheet

ocaqps returns a copy of the 159 kHz bioimpedance excitation that lags it by 90 degrees, with a gain of
10 (20 dB). It is built on SKY130 from two CMOS DDCCs, three res_high_po resistors and MIM capacitors,
with a 5-bit capacitor bank that a comparator-driven search trims to 90 degrees.

All figures here are schematic simulations. None comes from an extracted layout yet.

## Operation

The all-pass has a gain of R2 / (R2 - R3) and a lag of 2 atan(w R1 C) plus the DDCCs' own extra lag.
The bank C sits between vc and vcm and is 3.5 pF plus code x 0.1935 pF at tt. While cal_en is low, the
sequencer loads code_in into the bank at each 0 degree clock edge. After reset the bank holds code 16.

The sequencer counts the clock's quadrants. The sample-and-hold tracks vout from the 0 to the 90 degree
edge and then holds it. The comparator strobes at the 270 degree edge and compares the held sample
with the live output. For vout = A sin(wt - lag) the difference is 2 A cos(lag), so the decision is
high while the lag is short of 90 degrees, and a DC offset cancels. The decision is registered at the
next 0 degree edge and appears on the decision pin. The successive-approximation search over the code
is run outside the chip for now, one decision for each trial code (`make sim`).

Reset must be released between 300 and 330 degrees of the excitation. The synchroniser releases the
sequencer two clock edges later, and the quadrant counter is preset for that latency.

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

## Characteristics

The table of results, with the run that made each figure, is in doc/results.md, generated from the
sign-off run. Supply rejection is given for the output taken as vout against vcm, since the
demodulator that uses vout shares vcm. The supply-rejection bench also prints vout against ground
(psrr_gnd_db) for the record. That figure is much lower when vcm is derived from the supply, because
vcm then carries half of the ripple. The main curve is the lag against code at tt, from `make code-sweep CORNER=tt` on the
circuits of commit 926d22e (schematic, code on pins, each point a sine fit over two periods):

![Lag against code at tt](lag_vs_code_tt.png)

## Departures from the specification

- The bank's fixed part is 3.5 pF, not 7.5 pF, so the code range spans 3.5 to 9.5 pF at tt. The
  specification's span left the range short of 90 degrees at ff_hot, and a 6.0 pF fixed part still
  missed at the crossings of the supply, temperature and process ranges once mismatch and the drawn
  core's extra lag were counted. The arithmetic is in the notes on the code range. A code step is
  then up to about 2 degrees at code 0, which the calibration's centred step must take in.
- Two small MIM capacitors in the core return to vssa rather than vcm. They balance the
  vssa-referred capacitance of each DDCC's X and Z sides, which keeps a ripple on vcm out of the
  Z currents.
- The calibration search, its check frames and cal_done and cal_err are not built yet. cal_done and
  cal_err read low.
