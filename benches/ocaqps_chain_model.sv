// Behavioural bank, sample-and-hold and comparator around ocaqps_ctrl for the logic testbenches.
`timescale 1ns / 1ps

module ocaqps_chain_model #(
    parameter real PERIOD_NS = 1.0e9 / 159.0e3,
    parameter real STEP_DEG  = 0.55  // lag per half step near 90 degrees
) (
    input  logic [4:0] code,
    input  logic       half,
    input  logic       trk,
    input  logic       stb,
    output logic       dec  // unknown until the first strobe, as the latch's power-up state
);

  localparam real PI          = 3.14159265358979;
  localparam real DECISION_NS = 5.0;

  // Set by the testbench
  real crossing   = 31.5;  // trial word {code, half} at which the lag passes 90 degrees
  bit  stuck_high = 1'b0;
  bit  stuck_low  = 1'b0;

  // The output settles within one period of a code step, so the lag follows the word that
  // the bank held one period earlier. A strobe in a frame's first period sees the old word.
  logic [5:0] settled_word;
  real        held = 0.0;  // hold capacitor from power-up, at vcm

  always @(code, half) settled_word <= #(PERIOD_NS) {code, half};

  function automatic real lag_deg(input real word);
    return 90.0 + STEP_DEG * (word - crossing);
  endfunction

  function automatic real output_now(input logic [5:0] word);
    real angle;
    angle = 2.0 * PI * $realtime / PERIOD_NS;
    return $sin(angle - lag_deg(word) * PI / 180.0);
  endfunction

  // SAMPLE AND HOLD
  always @(negedge trk)
    if (trk === 1'b0 && !$isunknown(settled_word)) held = output_now(settled_word);

  // COMPARATOR
  // High while the held sample is above the output, which is the case while the lag is short
  // of 90 degrees when the hold falls at 90 degrees and the strobe at 270 degrees.
  always @(posedge stb)
    if (stb === 1'b1) begin
      if (stuck_high)                    dec <= #(DECISION_NS) 1'b1;
      else if (stuck_low)                dec <= #(DECISION_NS) 1'b0;
      else if ($isunknown(settled_word)) dec <= #(DECISION_NS) 1'bx;
      else                               dec <= #(DECISION_NS) (held > output_now(settled_word));
    end

endmodule
