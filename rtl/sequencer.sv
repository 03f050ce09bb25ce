module sequencer (
  input  logic clk,
  input  logic rst_n,
  input  logic sleep,
  output logic ready,
  output logic access_en,
  output logic iso_n,
  output logic wl_clamp,
  output logic p_off,
  output logic p_dis,
  output logic bias,
  output logic ret,
  output logic asleep
);

  // The output flops are the state. Each standby step adds one control to a
  // thermometer code, so the step is recovered from them without extra flops.
  logic [3:0] step;
  logic [3:0] step_next;
  logic [1:0] settle;
  logic       settled;

  // step decode
  always_comb begin
    if (asleep)          step = 4'd8;
    else if (ret)        step = 4'd7;
    else if (bias)       step = 4'd6;
    else if (p_dis)      step = 4'd5;
    else if (p_off)      step = 4'd4;
    else if (!iso_n)     step = 4'd3;
    else if (!access_en) step = 4'd2;
    else if (!ready)     step = 4'd1;
    else                 step = 4'd0;
  end

  // next step
  always_comb begin
    step_next = step;
    if (sleep) begin
      if (step != 4'd8)
        step_next = step + 4'd1;
    end else begin
      case (step)
        4'd8, 4'd7:       step_next = 4'd6;
        4'd6, 4'd5, 4'd4: step_next = step - 4'd1;
        4'd3:             step_next = settled ? 4'd0 : 4'd3;
        default:          step_next = 4'd0;
      endcase
    end
  end

  // Reset leaves the outputs at step 3, and wake from there waits until
  // settle has counted two cycles, so ready rises on the third clk rise
  // after rst_n is released.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      settle <= 2'd0;
    else if (!settle[1])
      settle <= settle + 2'd1;
  end

  assign settled = settle[1];

  // output flops
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ready     <= 1'b0;
      access_en <= 1'b0;
      iso_n     <= 1'b0;
      wl_clamp  <= 1'b0;
      p_off     <= 1'b0;
      p_dis     <= 1'b0;
      bias      <= 1'b0;
      ret       <= 1'b0;
      asleep    <= 1'b0;
    end else begin
      ready     <= step_next == 4'd0;
      access_en <= step_next < 4'd2;
      iso_n     <= step_next < 4'd3;
      wl_clamp  <= step_next >= 4'd4;
      p_off     <= step_next >= 4'd4;
      p_dis     <= step_next >= 4'd5;
      bias      <= step_next >= 4'd6;
      ret       <= step_next >= 4'd7;
      asleep    <= step_next == 4'd8;
    end
  end

endmodule
