// Reference for the 5 V gate netlist of spice/logic.spice and for the real-number model.
module skip_ctrl (
    input  logic zc,
    input  logic skip_req,
    input  logic pre_skip,
    input  logic pgood,
    input  logic ref_ok,
    input  logic ov,
    input  logic en,
    input  logic reg_en,
    input  logic mid_lo,
    input  logic mid_hi,
    output logic act_p,
    output logic act_n,
    output logic drive
);

  logic request;
  logic skip;
  logic armed;

  // the loop follows pre_skip until the reference has settled
  assign request = ref_ok ? skip_req : pre_skip;
  assign skip    = !en || ov || (reg_en && request);

  // ov clears both half-cycles at once, which ends a conduction in progress
  assign armed = pgood && !ov;

  // gate drivers enabled in passive mode too while ov is high, so ov holds both switches off
  assign drive = pgood || ov;

  // positive half-cycle, decided at the rising crossing and held off while vmid is low
  always_ff @(posedge zc or negedge armed) begin
    if (!armed) act_p <= 1'b0;
    else        act_p <= !skip && !mid_lo;
  end

  // negative half-cycle, decided at the falling crossing and held off while vmid is high
  always_ff @(negedge zc or negedge armed) begin
    if (!armed) act_n <= 1'b0;
    else        act_n <= !skip && !mid_hi;
  end

endmodule
