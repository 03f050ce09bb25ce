`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam real PERIOD = 20.0;
  localparam real LAUNCH = 1.5;
  localparam int REPORTED = 20;

  // one sequencer for each clock during reset: running, stopped low, stopped high
  localparam int RUNNING = 0;
  localparam int STOPPED_LOW = 1;
  localparam int STOPPED_HIGH = 2;

  logic [2:0] clk = 3'bxxx;
  logic [2:0] rst_n = 3'bxxx;
  logic [2:0] sleep = 3'bxxx;
  wire [26:0] observed;

  int samples;
  int unknowns;
  int unknown_at_start;

  for (genvar unit = 0; unit < 3; unit++) begin : units
    sequencer dut (
      .clk(clk[unit]),
      .rst_n(rst_n[unit]),
      .sleep(sleep[unit]),
      .ready(observed[9 * unit + 8]),
      .access_en(observed[9 * unit + 7]),
      .iso_n(observed[9 * unit + 6]),
      .wl_clamp(observed[9 * unit + 5]),
      .p_off(observed[9 * unit + 4]),
      .p_dis(observed[9 * unit + 3]),
      .bias(observed[9 * unit + 2]),
      .ret(observed[9 * unit + 1]),
      .asleep(observed[9 * unit])
    );
  end

  function automatic string name_of(input int position);
    case (position)
      8:       return "ready";
      7:       return "access_en";
      6:       return "iso_n";
      5:       return "wl_clamp";
      4:       return "p_off";
      3:       return "p_dis";
      2:       return "bias";
      1:       return "ret";
      default: return "asleep";
    endcase
  endfunction

  task automatic sample(input int unit, input string phase);
    logic [8:0] outputs;
    outputs = observed[9 * unit +: 9];
    samples++;
    for (int position = 0; position < 9; position++)
      if (outputs[position] !== 1'b0 && outputs[position] !== 1'b1) begin
        unknowns++;
        if (unknowns <= REPORTED)
          $display("sequencer_reset_tb: %s is %b at %0.1f ns, unit %0d, %s",
                   name_of(position), outputs[position], $realtime, unit, phase);
      end
  endtask

  task automatic count_start(input int unit);
    for (int position = 0; position < 9; position++)
      if (observed[9 * unit + position] !== 1'b0 && observed[9 * unit + position] !== 1'b1)
        unknown_at_start++;
  endtask

  // clocked cycles from the launch point, sampled before each rise and after it
  task automatic cycles(input int unit, input int count, input logic request,
                        input string phase);
    repeat (count) begin
      sleep[unit] = request;
      #(PERIOD / 2 - LAUNCH) clk[unit] = 1'b0;
      #(PERIOD / 2 - 0.5) sample(unit, phase);
      #0.5 clk[unit] = 1'b1;
      #(LAUNCH) sample(unit, phase);
    end
  endtask

  // reset with the clock running
  // Inputs stay unknown for two cycles, then rst_n is asserted at a launch point with sleep
  // still unknown.
  task automatic reset_running(input int unit);
    repeat (2) begin
      #(PERIOD / 2) clk[unit] = 1'b0;
      #(PERIOD / 2) clk[unit] = 1'b1;
    end
    #(LAUNCH) count_start(unit);
    rst_n[unit] = 1'b0;
    #1.5 sample(unit, "reset asserted");
    cycles(unit, 3, 1'bx, "reset, clock running");
    rst_n[unit] = 1'b1;
  endtask

  // reset and release with the clock stopped
  task automatic reset_stopped(input int unit, input logic level);
    clk[unit] = level;
    #(2 * PERIOD) count_start(unit);
    rst_n[unit] = 1'b0;
    repeat (10) #(PERIOD / 2) sample(unit, "reset, clock stopped");
    sleep[unit] = 1'b0;
    rst_n[unit] = 1'b1;
    repeat (10) #(PERIOD / 2) sample(unit, "released, clock stopped");
    if (level) begin
      #(PERIOD / 2) clk[unit] = 1'b0;
      #(PERIOD / 2 - LAUNCH);
    end
    #(LAUNCH) clk[unit] = 1'b1;
    #(LAUNCH);
  endtask

  // after release: wake, a whole entry, and wake again
  task automatic after_release(input int unit);
    cycles(unit, 6, 1'b0, "released, sleep low");
    cycles(unit, 12, 1'b1, "entry");
    cycles(unit, 8, 1'b0, "wake");
  endtask

  initial begin
    reset_running(RUNNING);
    after_release(RUNNING);

    reset_stopped(STOPPED_LOW, 1'b0);
    after_release(STOPPED_LOW);

    reset_stopped(STOPPED_HIGH, 1'b1);
    after_release(STOPPED_HIGH);

    $display("sequencer_reset_tb: %0d unknown outputs before reset", unknown_at_start);
    $display("sequencer_reset_tb: %0d samples, %0d unknown outputs", samples, unknowns);
    $display("sequencer_reset_tb: end");
    $finish;
  end

endmodule
