// Single-vector shell of ocaqps_ctrl for d_cosim, whose generator reorders named ports.
module ocaqps_ctrl_cosim (
    input  logic [8:0]  din,   // {dec, code_in[4:0], cal_en, rst_n, clk}
    output logic [16:0] dout   // {servo_fast, half, decision, cal_err, cal_done, code_out[4:0], stb, trk, code[4:0]}
);

  ocaqps_ctrl ctrl (
      .clk      (din[0]),
      .rst_n    (din[1]),
      .cal_en   (din[2]),
      .code_in  (din[7:3]),
      .dec      (din[8]),
      .code     (dout[4:0]),
      .trk      (dout[5]),
      .stb      (dout[6]),
      .code_out (dout[11:7]),
      .cal_done (dout[12]),
      .cal_err  (dout[13]),
      .decision (dout[14]),
      .half     (dout[15]),
      .servo_fast (dout[16])
  );

endmodule
