// Reference for the 5 V gate netlist of spice/logic.spice and for the real-number model.
module skip_ctrl (
    input  logic zc,
    input  logic skip_req,
    input  logic pgood,
    input  logic ref_ok,
    input  logic ov,
    input  logic en,
    input  logic reg_en,
    input  logic mid_lo,
    input  logic mid_hi,
    output logic act_p,
    output logic act_n
);

  logic skip;
  logic enable;

  assign skip   = !en || ov || (reg_en && ref_ok && skip_req);
  assign enable = pgood && !skip;

  // positive half-cycle, decided at the rising crossing and held off while vmid is low
  always_ff @(posedge zc or negedge pgood) begin
    if (!pgood) act_p <= 1'b0;
    else        act_p <= enable && !mid_lo;
  end

  // negative half-cycle, decided at the falling crossing and held off while vmid is high
  always_ff @(negedge zc or negedge pgood) begin
    if (!pgood) act_n <= 1'b0;
    else        act_n <= enable && !mid_hi;
  end

endmodule
