// Power-up and reset test of ocaqps_ctrl that counts outputs left unknown after reset.
`timescale 1ns / 1ps

module ocaqps_ctrl_reset_tb;

  localparam real PERIOD_NS    = 1.0e9 / 159.0e3;
  localparam real QUARTER_NS   = PERIOD_NS / 4.0;
  localparam real RESET_NS     = 20.0;    // power-on reset reaches the pin
  localparam real CLOCK_NS     = 1000.0;  // the excitation's clock starts
  localparam real INPUTS_NS    = 3000.0;  // cal_en and code_in are driven
  localparam int  PHASES       = 14;
  localparam int  RUNS         = 2 * PHASES;
  localparam int  RUN_PERIODS  = 60;
  localparam int  OUTPUT_BITS  = 19;
  localparam int  CALIBRATED_STROBES = 30;  // about 11 before the second reset and 26 after it
  localparam real END_NS       = CLOCK_NS + RUN_PERIODS * PERIOD_NS - QUARTER_NS;

  `include "release_phases.svh"

  // CLOCK
  // Unknown until the excitation starts, then on an absolute grid of quadrant edges
  logic   clk = 1'bx;
  longint edges;

  initial begin
    #(CLOCK_NS) clk = 1'b0;
    edges = longint'($ceil(CLOCK_NS / QUARTER_NS));
    repeat (4 * RUN_PERIODS) begin
      #(edges * QUARTER_NS - $realtime) clk = 1'b1;
      #(QUARTER_NS / 2.0) clk = 1'b0;
      edges++;
    end
  end

  // RUNS
  // Even runs calibrate, odd runs take code_in. Each run is reset again in the middle of its
  // search and released at the same phase.
  int unknown_bits[RUNS];
  int strobes[RUNS];
  int strobes_after_done[RUNS];
  bit finished[RUNS];

  for (genvar run = 0; run < RUNS; run++) begin : runs
    localparam int  PHASE_INDEX = run / 2;
    localparam bit  CALIBRATE   = (run % 2) == 0;

    logic                   rst_n = 1'bx;
    logic                   cal_en = 1'bx;
    logic [4:0]             code_in = 5'bx;
    logic                   dec;
    logic [4:0]             code;
    logic [4:0]             code_out;
    logic                   trk;
    logic                   stb;
    logic                   cal_done;
    logic                   cal_err;
    logic                   decision;
    logic                   half;
    logic                   servo_fast;
    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] seen_unknown = '0;
    real                    phase;
    bit                     in_window;

    assign outputs = {servo_fast, half, decision, cal_err, cal_done, code_out, stb, trk, code};

    ocaqps_ctrl dut (
        .clk, .rst_n, .cal_en, .code_in, .dec, .code, .trk, .stb, .code_out, .cal_done,
        .cal_err, .decision, .half, .servo_fast
    );

    ocaqps_chain_model #(.PERIOD_NS(PERIOD_NS)) chain (.code, .half, .trk, .stb, .dec);

    initial begin
      phase     = release_phase(PHASE_INDEX);
      in_window = phase > 270.0 && phase < 360.0;
      #(RESET_NS) rst_n = 1'b0;
      #(INPUTS_NS - RESET_NS);
      cal_en  = CALIBRATE;
      code_in = 5'((7 * run + 3) % 32);
      #(3.0 * PERIOD_NS + phase / 360.0 * PERIOD_NS - $realtime) rst_n = 1'b1;
      #(12.4 * PERIOD_NS) rst_n = 1'b0;
      #(PERIOD_NS * ($floor($realtime / PERIOD_NS) + 2.0 + phase / 360.0) - $realtime) rst_n = 1'b1;
    end

    // Any output change and every clock edge is looked at from the power-on reset on
    always @(clk or outputs)
      if ($realtime > RESET_NS) seen_unknown = seen_unknown | outputs_unknown(outputs);

    always @(posedge stb)
      if (stb === 1'b1) begin
        strobes[run]++;
        if (cal_done === 1'b1) strobes_after_done[run]++;
      end

    initial begin
      #(END_NS - 1.0);
      unknown_bits[run] = count_ones(seen_unknown);
      if (!CALIBRATE)     finished[run] = (code === code_in) && !cal_done && !cal_err;
      else if (in_window) finished[run] = (cal_done === 1'b1) && (cal_err === 1'b0);
      else                finished[run] = (cal_err === 1'b1) && (cal_done === 1'b0);
    end
  end

  function automatic logic [OUTPUT_BITS-1:0] outputs_unknown(input logic [OUTPUT_BITS-1:0] value);
    for (int index = 0; index < OUTPUT_BITS; index++)
      outputs_unknown[index] = $isunknown(value[index]);
  endfunction

  function automatic int count_ones(input logic [OUTPUT_BITS-1:0] value);
    count_ones = 0;
    for (int index = 0; index < OUTPUT_BITS; index++) count_ones += int'(value[index]);
  endfunction

  // RESULT
  // A run whose clock or sequencer stopped, or that did not reach its end state, gives no figure.
  int total_unknown;
  int dead_runs;

  initial begin
    #(END_NS);
    total_unknown = 0;
    dead_runs     = 0;
    for (int run = 0; run < RUNS; run++) begin
      total_unknown += unknown_bits[run];
      if (unknown_bits[run] > 0)
        $display("run %0d (release at %0.1f degrees, cal_en %0d): %0d output bits unknown", run,
                 release_phase(run / 2), (run % 2) == 0, unknown_bits[run]);
      // A calibrated run rests its detector from cal_done on, so it strobes only until then.
      if (strobes[run] < ((finished[run] && (run % 2) == 0 && strobes_after_done[run] == 0)
                          ? CALIBRATED_STROBES : RUN_PERIODS - 20)
          || strobes_after_done[run] > 0 || (!finished[run] && unknown_bits[run] == 0)) begin
        dead_runs++;
        $display("run %0d (release at %0.1f degrees): %0d strobes, %0d after cal_done, end state not reached",
                 run, release_phase(run / 2), strobes[run], strobes_after_done[run]);
      end
    end
    $display("%0d runs from power-up, reset released in every quadrant", RUNS);
    if (dead_runs > 0) $fatal(1, "%0d runs did not complete", dead_runs);
    $display("unknown_outputs = %0d", total_unknown);
    $finish;
  end

endmodule
