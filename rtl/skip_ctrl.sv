// Reference for the 5 V gate netlist of spice/logic.spice and for the real-number model.
module skip_ctrl (
    input  logic zc,
    input  logic skip_req,
    input  logic pgood,
    input  logic ref_ok,
    input  logic ov,
    input  logic en,
    input  logic reg_en,
    output logic act_p,
    output logic act_n
);

  logic skip;
  logic enable;

  assign skip   = !en || ov || (reg_en && ref_ok && skip_req);
  assign enable = pgood && !skip;

  // positive half-cycle, decided at the rising crossing
  always_ff @(posedge zc or negedge pgood) begin
    if (!pgood) act_p <= 1'b0;
    else        act_p <= enable;
  end

  // negative half-cycle, decided at the falling crossing
  always_ff @(negedge zc or negedge pgood) begin
    if (!pgood) act_n <= 1'b0;
    else        act_n <= enable;
  end

endmodule
