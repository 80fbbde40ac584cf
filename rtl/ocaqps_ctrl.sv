// Quadrant sequencer and bank code register of the ocaqps phase trim.
module ocaqps_ctrl (
    input  logic       clk,       // 636 kHz, rising edges at 0, 90, 180 and 270 degrees
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic [4:0] code_in,
    input  logic       dec,       // comparator latch, high while the lag is short of 90 degrees
    output logic [4:0] code,
    output logic       trk,
    output logic       stb,
    output logic [4:0] code_out,
    output logic       cal_done,
    output logic       cal_err,
    output logic       decision,
    output logic       half       // half-LSB bank unit, in during the search
);

  localparam logic [4:0] RESET_CODE = 5'd16;

  // rst_n is released between 300 and 330 degrees, and the synchroniser lets go after the
  // 0 and 90 degree edges. The counter waits at 1 so that it reads 2 after the 180 degree edge.
  localparam logic [1:0] QUADRANT_PRESET = 2'd1;

  typedef enum logic [2:0] {
    MANUAL = 3'd0,  // bank follows code_in
    SETTLE = 3'd1   // calibration requested, bank at the reset code
  } cal_state_t;

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // QUADRANT SEQUENCER
  logic [1:0] quadrant;
  logic       frame_edge;  // the coming edge is the 0 degree edge

  assign frame_edge = (quadrant == 2'd3);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      quadrant <= QUADRANT_PRESET;
      trk      <= 1'b0;
      stb      <= 1'b0;
    end else begin
      quadrant <= quadrant + 2'd1;
      trk      <= (quadrant == 2'd3);
      stb      <= (quadrant == 2'd2);
    end

  // DECISION REGISTER
  // dec comes from the comparator's SR latch and has been steady for most of the strobe
  // quadrant when it is taken, so it needs no synchroniser.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)        decision <= 1'b0;
    else if (frame_edge) decision <= dec;

  // CODE PATH
  cal_state_t state;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state <= MANUAL;
      code  <= RESET_CODE;
    end else if (frame_edge) begin
      if (!cal_en) begin
        state <= MANUAL;
        code  <= code_in;
      end else if (state == MANUAL) begin
        state <= SETTLE;
        code  <= RESET_CODE;
      end
    end

  assign code_out = code;

  // STATUS
  assign cal_done = 1'b0;
  assign cal_err  = 1'b0;
  assign half     = 1'b0;

endmodule
