// Quadrant sequencer and successive-approximation phase trim of the ocaqps capacitor bank.
module ocaqps_ctrl #(
    parameter int FRAME_PERIODS  = 2,  // one period settles the bank, the last one measures
    parameter int SETTLE_PERIODS = 6
) (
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
    output logic       half,      // half-LSB bank unit, in during the search
    output logic       servo_fast // DC servo at its fast speed, through reset and the settle wait but its last period
);

  localparam logic [4:0] RESET_CODE = 5'd16;
  localparam logic [4:0] LOW_CODE   = 5'd0;
  localparam logic [4:0] HIGH_CODE  = 5'd31;
  localparam logic [5:0] FIRST_BIT  = 6'b100000;

  // rst_n is released between 300 and 330 degrees, and the synchroniser lets go after the
  // 0 and 90 degree edges. The counter waits at 1 so that it reads 2 after the 180 degree edge.
  localparam logic [1:0] QUADRANT_PRESET = 2'd1;

  localparam int LONGEST = (SETTLE_PERIODS > FRAME_PERIODS) ? SETTLE_PERIODS : FRAME_PERIODS;
  localparam int COUNT_WIDTH = $clog2(LONGEST + 1);
  localparam logic [COUNT_WIDTH-1:0] FRAME_LAST  = COUNT_WIDTH'(FRAME_PERIODS - 1);
  localparam logic [COUNT_WIDTH-1:0] SETTLE_LAST = COUNT_WIDTH'(SETTLE_PERIODS - 1);

  typedef enum logic [2:0] {
    MANUAL     = 3'd0,  // bank follows code_in
    SETTLE     = 3'd1,  // bank at the reset code
    CHECK_LOW  = 3'd2,  // code 0 must read short
    CHECK_HIGH = 3'd3,  // code 31 must read past
    SEARCH     = 3'd4,
    DONE       = 3'd5,
    FAULT      = 3'd6   // range or quadrant fault, bank back at the reset code
  } cal_state_t;

  cal_state_t state;
  logic       detector_idle;  // calibrated, so the hold and strobe stay low
  logic       entering_done;  // the coming frame edge ends the search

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
      trk      <= (quadrant == 2'd3) && !detector_idle && !entering_done;
      stb      <= (quadrant == 2'd2) && !detector_idle;
    end

  // DECISION REGISTER
  // dec comes from the comparator's SR latch and has been steady for most of the strobe
  // quadrant when it is taken, so it needs no synchroniser. The search acts on the same
  // value at the same edge, because the next frame's code goes out on that edge.
  logic decision_next;

  assign decision_next = dec;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)        decision <= 1'b0;
    else if (frame_edge) decision <= decision_next;

  // SEARCH WORD
  // The trial word is {code, half} in half steps. The final code rounds it up by half a step,
  // which centres the code step on the crossing.
  logic [COUNT_WIDTH-1:0] period_count;  // periods done in the settle wait or frame
  logic                   low_short;     // what the code 0 frame read
  logic [5:0]             trial_bit;
  logic [5:0]             kept;
  logic [5:0]             rounded;
  logic [4:0]             final_code;
  logic                   settle_end;
  logic                   frame_end;

  assign kept       = decision_next ? {code, half} : ({code, half} & ~trial_bit);
  assign rounded    = {1'b0, kept[5:1]} + {5'd0, kept[0]};
  assign final_code = rounded[5] ? HIGH_CODE : rounded[4:0];
  assign settle_end = (period_count == SETTLE_LAST);
  assign frame_end  = (period_count == FRAME_LAST);

  // Tracking loads the output that the demodulator takes as its reference. Once calibrated the
  // detector rests, and the hold is not connected again from the frame edge that enters DONE on.
  assign detector_idle = cal_en && (state == DONE);
  assign entering_done = cal_en && (state == SEARCH) && frame_end && trial_bit[0];

  // CALIBRATION SEQUENCE
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state        <= MANUAL;
      code         <= RESET_CODE;
      half         <= 1'b0;
      period_count <= '0;
      low_short    <= 1'b0;
      trial_bit    <= '0;
      cal_done     <= 1'b0;
      cal_err      <= 1'b0;
    end else if (frame_edge) begin
      period_count <= period_count + 1'b1;

      if (!cal_en) begin
        state    <= MANUAL;
        code     <= code_in;
        half     <= 1'b0;
        cal_done <= 1'b0;
        cal_err  <= 1'b0;
      end else begin
        case (state)
          MANUAL: begin
            state        <= SETTLE;
            code         <= RESET_CODE;
            period_count <= '0;
          end

          SETTLE:
            if (settle_end) begin
              state        <= CHECK_LOW;
              code         <= LOW_CODE;
              period_count <= '0;
            end

          CHECK_LOW:
            if (frame_end) begin
              state        <= CHECK_HIGH;
              code         <= HIGH_CODE;
              low_short    <= decision_next;
              period_count <= '0;
            end

          CHECK_HIGH:
            if (frame_end) begin
              period_count <= '0;
              if (low_short && !decision_next) begin
                state        <= SEARCH;
                {code, half} <= FIRST_BIT;
                trial_bit    <= FIRST_BIT;
              end else begin
                state   <= FAULT;
                code    <= RESET_CODE;
                cal_err <= 1'b1;
              end
            end

          SEARCH:
            if (frame_end) begin
              period_count <= '0;
              if (trial_bit[0]) begin
                state    <= DONE;
                code     <= final_code;
                half     <= 1'b0;
                cal_done <= 1'b1;
              end else begin
                {code, half} <= kept | (trial_bit >> 1);
                trial_bit    <= trial_bit >> 1;
              end
            end

          // DONE and FAULT hold until cal_en falls or reset
          default: period_count <= '0;
        endcase
      end
    end

  assign code_out = code;

  // SERVO SPEED
  // Fast from reset until the frame edge that starts the settle wait's last period. The switch to
  // the slow speed freezes the integrator where the fast loop's ripple stands and stops the fast
  // loop's share of the output at the excitation, and vout's period mean takes about a period to
  // settle from that; the last period of the wait takes it, so that the check frames begin on the
  // slow speed's settled level. The count runs in manual mode too, so the servo settles the same
  // way whatever cal_en holds.
  logic [COUNT_WIDTH-1:0] warm_count;  // frame edges since reset

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      warm_count <= '0;
      servo_fast <= 1'b1;
    end else if (frame_edge && servo_fast) begin
      warm_count <= warm_count + 1'b1;
      if (warm_count == COUNT_WIDTH'(SETTLE_PERIODS - 1)) servo_fast <= 1'b0;
    end

endmodule
