# Calibration logic

ocaqps_ctrl trims the bank with a successive-approximation search over a 6-bit trial word
n = {code[4:0], half}, in half steps of the bank. The half-LSB unit is switched in only while the
search runs. Each trial holds the bank for one frame, and the comparator's reading in the frame's
last period decides whether the trial bit is kept. Two check frames at the ends of the range come
first, so that a quadrant slip or a range that does not cross 90 degrees ends in cal_err rather
than in a wrong code.

## Frames

Every step is counted in excitation periods of four clk edges. A frame is FRAME_PERIODS periods
(2 by default). We need two because the bank settles within one period after the largest code
step at ss_cold, so the first period settles and the second one measures.

- The bank code and the half unit change on the frame's first 0 degree edge.
- In the last period the S/H tracks during the first quadrant and holds at the 90 degree edge.
- The comparator strobes at the 270 degree edge.
- The decision register takes dec at the next 0 degree edge, which ends the frame. dec is high
  while the lag is short of 90 degrees.

The search acts on dec at that same edge, because the next frame's code goes out on it. The
decision pin is loaded at every 0 degree edge, as in manual mode, so in the middle of a frame it
shows the settling period's reading.

## Sequence

With cal_en high at reset release, the state leaves manual mode on the first 0 degree edge that
the quadrant counter sees. That edge is 1.08 to 1.17 periods after a release in the 300 to 330
degree window, because the reset synchroniser lets go only after the 0 and 90 degree edges.

| step | bank | periods | us at 159 kHz |
|---|---|---|---|
| release to first frame edge | code 16, half out | 1.08 to 1.17 | 6.8 to 7.3 |
| settle wait (the DC servo on its slow speed in the last period) | code 16, half out | 6 | 37.7 |
| check frame | code 0, half out | 2 | 12.6 |
| check frame | code 31, half out | 2 | 12.6 |
| search, six frames | trial word | 12 | 75.5 |
| cal_done from the first frame edge | final code, half out | 22 | 138.4 |
| cal_done from reset release | | 23.08 to 23.17 | 145.2 to 145.7 |

Done time is SETTLE_PERIODS + 8 frames after the first frame edge. The specification allows
200 us from reset release.

The search tries the bits of n from the top (weights 32, 16, 8, 4 and 2 on the code and 1 on the
half unit). Each step sets its bit, runs one frame, and keeps the bit while dec reads short. After
the sixth frame, n is the largest trial word that read short, so the crossing lies between n and
n + 1 half steps. The final code is (n + 1) >> 1, capped at 31, with the half unit out. This is
the code whose lag lies nearest 90 degrees, so the residual of the code step is half a step, not
the whole step that a truncating search leaves. cal_done then rises with the final code on
code_out and stays high.

## Check frames and cal_err

Code 0 must read short (dec 1) and code 31 must read past (dec 0). Any other pair raises cal_err
at the end of the second check frame, 10 periods after the first frame edge, and returns the bank
to code 16 with the half unit out. These cases end there:

- reset released one quadrant late, where every frame reads short
- reset released one quadrant early, where every frame reads past
- reset released two quadrants off, where every reading is inverted
- a range that does not cross 90 degrees
- a decision stuck high or low

cal_err stays high until reset or until cal_en falls. Note that the checks run with the half unit
out, so a crossing within half a step beyond either end of the range also raises cal_err, although
the end code would lie within half a step of 90 degrees.

## Manual mode and cal_en

cal_en is sampled on 0 degree edges. While it is low, the bank takes code_in on every 0 degree
edge, the half unit is out, and cal_done and cal_err are low. When cal_en falls in any step, the
next 0 degree edge returns the logic to manual mode. A later rise starts the sequence again from
the settle wait, and cal_done follows 22 periods after the first 0 degree edge that sees it.

## Parameters and registers

| parameter | default | meaning |
|---|---|---|
| FRAME_PERIODS | 2 | periods a check or search frame holds the bank |
| SETTLE_PERIODS | 6 | periods at code 16 before the first check frame |

| register | bits | holds |
|---|---|---|
| reset_sync | 2 | reset synchroniser |
| quadrant | 2 | quadrant counter, preset to 1 |
| state | 3 | manual, settle, check low, check high, search, done, fault |
| period_count | 3 | periods done in the settle wait or the frame |
| low_short | 1 | reading of the code 0 check frame |
| trial_bit | 6 | bit of n under trial |
| code, half | 6 | bank word, also the trial word during the search |
| decision, cal_done, cal_err, trk, stb | 5 | outputs |

## Testbenches

Both benches run the RTL in Icarus (`make logic-sim`, `make logic-reset`) around a behavioural
chain. The chain's lag rises by 0.55 degrees a half step, with an offset that places the crossing
at any trial word. Its output lags the code by one period, so a strobe in a frame's first period
still sees the previous code. The S/H holds at the falling edge of trk, and the comparator latches
at the rising edge of stb and is unknown before its first strobe.

logic_sim runs the default parameters and a second instance with FRAME_PERIODS 3 and
SETTLE_PERIODS 4 side by side. It covers:

- the crossing at every half step of the range, which reaches each of the 32 codes, and some off
  the half-step centre
- the trial word in every period against a reference search, and the done time in periods
- crossings beyond either end and a decision held high or held low, which must end in cal_err
- reset released in every quadrant and at 275, 300, 330 and 355 degrees
- cal_en dropped in the settle wait, the check frames, the search, after cal_done and after
  cal_err, and raised again
- a lag that drifts past either end during the search, which reaches the cap at code 31
- reset during the search, and code_in with cal_en low

logic_reset starts 28 instances from power-up with clk, cal_en, code_in and the comparator
unknown. Reset is released at 14 phases in every quadrant, with cal_en high and low, and asserted
and released again 12.4 periods later, in the middle of the search. It counts every output bit
seen unknown after the power-on reset, and gives no figure if a run's clock or sequencer stopped.

| bench | figure | result |
|---|---|---|
| logic_sim | failures | 0 |
| logic_sim | checks | 2344 |
| logic_reset | unknown_outputs | 0 |

These come from `signoff sim signoff/ocaqps.toml logic_sim logic_reset -j 1` on the RTL of commit 704ae03, and the CI run of commit 0e4347f gave the same three figures.
With tests/faults/decision_held_short.patch applied to a copy, which ties the decision high,
logic_sim fails 1230 of its 2344 checks, and every calibration ends in cal_err without cal_done.
Outside CI, 13 one-line slips of the RTL were each run through logic_sim (among them a truncating
final code, a missing check pair, a settle wait one period short, a one-period frame, a wrong
quadrant preset and a cal_err that clears itself). Each failed checks, the cap at code 31 only in
the drift case, since a monotonic lag cannot reach it otherwise.
