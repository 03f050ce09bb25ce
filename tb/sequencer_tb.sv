`timescale 1ns / 1ps

module sequencer_tb;

  localparam real PERIOD = 20.0;
  localparam real LAUNCH = 1.5;
  localparam real GUARD = 0.5;
  localparam int REPORTED = 20;

  // bits of the outputs vector
  localparam int READY = 8;
  localparam int ACCESS_EN = 7;
  localparam int ISO_N = 6;
  localparam int WL_CLAMP = 5;
  localparam int P_OFF = 4;
  localparam int P_DIS = 3;
  localparam int BIAS = 2;
  localparam int RET = 1;
  localparam int ASLEEP = 0;

  localparam logic [8:0] ACTIVE = (9'd1 << READY) | (9'd1 << ACCESS_EN) | (9'd1 << ISO_N);
  localparam logic [8:0] RESET = 9'd0;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic sleep = 1'b0;
  wire ready, access_en, iso_n, wl_clamp, p_off, p_dis, bias, ret, asleep;
  wire [8:0] outputs = {ready, access_en, iso_n, wl_clamp, p_off, p_dis, bias, ret, asleep};

  sequencer dut (
    .clk(clk),
    .rst_n(rst_n),
    .sleep(sleep),
    .ready(ready),
    .access_en(access_en),
    .iso_n(iso_n),
    .wl_clamp(wl_clamp),
    .p_off(p_off),
    .p_dis(p_dis),
    .bias(bias),
    .ret(ret),
    .asleep(asleep)
  );

  // step table
  // Each step is the set of controls it drives and the levels it drives them to. The model
  // takes the first step whose controls are not yet at their levels, which is also how it
  // walks back when sleep changes part-way.
  logic [8:0] entry_mask [1:8];
  logic [8:0] entry_level [1:8];
  logic [8:0] wake_mask [1:5];
  logic [8:0] wake_level [1:5];

  logic [8:0] expected;
  logic [8:0] seen;
  int rises;
  bit slept;
  bit reset_seen;
  int stepped;
  int checks;
  int failures;
  integer seed;

  // model state and sleep request at each check, {request, state}
  bit visited [0:1023];

  function automatic logic [8:0] control(input int position);
    return 9'd1 << position;
  endfunction

  function automatic string name_of(input int position);
    case (position)
      READY:     return "ready";
      ACCESS_EN: return "access_en";
      ISO_N:     return "iso_n";
      WL_CLAMP:  return "wl_clamp";
      P_OFF:     return "p_off";
      P_DIS:     return "p_dis";
      BIAS:      return "bias";
      RET:       return "ret";
      default:   return "asleep";
    endcase
  endfunction

  task automatic load_steps();
    entry_mask[1] = control(READY);
    entry_mask[2] = control(ACCESS_EN);
    entry_mask[3] = control(ISO_N);
    entry_mask[4] = control(WL_CLAMP) | control(P_OFF);
    entry_mask[5] = control(P_DIS);
    entry_mask[6] = control(BIAS);
    entry_mask[7] = control(RET);
    entry_mask[8] = control(ASLEEP);
    for (int step = 1; step <= 3; step++)
      entry_level[step] = 9'd0;
    for (int step = 4; step <= 8; step++)
      entry_level[step] = entry_mask[step];

    wake_mask[1] = control(RET) | control(ASLEEP);
    wake_mask[2] = control(BIAS);
    wake_mask[3] = control(P_DIS);
    wake_mask[4] = control(P_OFF) | control(WL_CLAMP);
    wake_mask[5] = ACTIVE;
    for (int step = 1; step <= 4; step++)
      wake_level[step] = 9'd0;
    wake_level[5] = ACTIVE;
  endtask

  // the model's next state at a clk rise
  // The last wake step also waits for the third rise after release.
  function automatic logic [8:0] next_state(input logic [8:0] state, input logic request,
                                            input int rise);
    if (request) begin
      for (int step = 1; step <= 8; step++)
        if ((state & entry_mask[step]) != entry_level[step])
          return (state & ~entry_mask[step]) | entry_level[step];
    end else begin
      for (int step = 1; step <= 5; step++)
        if ((state & wake_mask[step]) != wake_level[step]) begin
          if (step == 5 && rise < 3)
            return state;
          return (state & ~wake_mask[step]) | wake_level[step];
        end
    end
    return state;
  endfunction

  function automatic void fail(input string text);
    failures++;
    if (failures <= REPORTED)
      $display("sequencer_tb: fail at %0.1f ns, %s", $realtime, text);
  endfunction

  // checks before each clk rise
  task automatic check();
    logic [8:0] changed;
    int groups;
    checks++;
    visited[{sleep === 1'b1, expected}] = 1;
    for (int position = 0; position < 9; position++)
      if (outputs[position] !== expected[position])
        fail($sformatf("%s is %b, model %b", name_of(position), outputs[position],
                       expected[position]));

    changed = outputs ^ seen;
    groups = (changed[RET] !== 1'b0) + (changed[BIAS] !== 1'b0)
             + ((changed[P_OFF] | changed[P_DIS]) !== 1'b0);
    if (!reset_seen && groups > 1)
      fail("one step changed more than one of ret, bias and p_off/p_dis");

    if (!reset_seen && seen[READY] !== 1'b1 && outputs[READY] === 1'b1 && rises < 3)
      fail($sformatf("ready rose on rise %0d after release", rises));
    if (!reset_seen && stepped > 0 && rises == 3 && !slept && outputs[READY] !== 1'b1)
      fail("ready is not high after the third rise after release");

    if (outputs[ASLEEP] === 1'b1 && outputs[RET] !== 1'b1)
      fail("asleep is high with ret low");
    if (!reset_seen && seen[ASLEEP] !== 1'b1 && outputs[ASLEEP] === 1'b1 && seen[RET] !== 1'b1)
      fail("asleep rose in the step that raised ret");

    seen = outputs;
    reset_seen = 0;
    stepped = 0;
  endtask

  // one cycle from the launch point
  // sleep and rst_n change at the launch point, 1.5 ns after the rise. The outputs are
  // checked just before the next rise, which then samples the new sleep.
  task automatic tick(input logic request, input logic reset_level, input bit clocked);
    if (!reset_level && rst_n !== 1'b0) begin
      expected = RESET;
      rises = 0;
      slept = 0;
      reset_seen = 1;
    end
    rst_n = reset_level;
    sleep = request;
    #(PERIOD / 2 - LAUNCH) clk = 1'b0;
    #(PERIOD / 2 - GUARD) check();
    #(GUARD);
    if (clocked) begin
      clk = 1'b1;
      stepped++;
      if (rst_n) begin
        rises++;
        slept |= sleep;
        expected = next_state(expected, sleep, rises);
      end
    end
    #(LAUNCH);
  endtask

  // coverage of the step table
  // A stimulus that never leaves some steps would pass with every check met, so each state
  // that the model can reach from reset must have been checked under both sleep levels.
  task automatic check_coverage();
    logic [8:0] queue [0:511];
    bit known [0:511];
    int head;
    int tail;
    logic [8:0] state;
    logic [8:0] next;
    head = 0;
    tail = 1;
    queue[0] = RESET;
    known[RESET] = 1;
    while (head < tail) begin
      state = queue[head];
      head++;
      for (int request = 0; request < 2; request++) begin
        if (!visited[{request[0], state}])
          fail($sformatf("state %b never checked with sleep %0d", state, request));
        next = next_state(state, request[0], 3);
        if (!known[next]) begin
          known[next] = 1;
          queue[tail] = next;
          tail++;
        end
      end
    end
    $display("sequencer_tb: %0d states of the step table checked under both sleep levels", tail);
  endtask

  task automatic run(input int count, input logic request);
    repeat (count) tick(request, 1'b1, 1'b1);
  endtask

  task automatic halt(input int count, input logic request);
    repeat (count) tick(request, 1'b1, 1'b0);
  endtask

  task automatic hold_reset(input int count, input logic request);
    repeat (count) tick(request, 1'b0, 1'b1);
  endtask

  task automatic until_active();
    for (int count = 0; count < 20 && expected != ACTIVE; count++)
      run(1, 1'b0);
    run(2, 1'b0);
  endtask

  task automatic until_asleep();
    for (int count = 0; count < 20 && !expected[ASLEEP]; count++)
      run(1, 1'b1);
    run(2, 1'b1);
  endtask

  initial begin
    load_steps();
    expected = RESET;
    seen = RESET;
    seed = 1;

    // power-up reset and release
    #(LAUNCH);
    hold_reset(3, 1'b0);
    run(6, 1'b0);

    // entry, with the clock stopped after each step
    for (int step = 1; step <= 8; step++) begin
      run(1, 1'b1);
      halt(10, 1'b1);
    end
    run(4, 1'b1);

    // clock stopped while asleep, sleep dropped meanwhile
    halt(50, 1'b1);
    halt(50, 1'b0);

    // wake, with the clock stopped after each step
    for (int step = 1; step <= 5; step++) begin
      run(1, 1'b0);
      halt(10, 1'b0);
    end
    until_active();

    // walk back at every entry step
    for (int step = 1; step <= 8; step++) begin
      run(step, 1'b1);
      until_active();
    end

    // walk back at every wake step
    for (int step = 1; step <= 5; step++) begin
      until_asleep();
      run(step, 1'b0);
      until_asleep();
      until_active();
    end

    // reset at every entry step
    for (int step = 0; step <= 8; step++) begin
      run(step, 1'b1);
      hold_reset(2, 1'b0);
      until_active();
    end

    // reset at every wake step
    for (int step = 1; step <= 5; step++) begin
      until_asleep();
      run(step, 1'b0);
      hold_reset(2, 1'b0);
      until_active();
    end

    // released with sleep high
    run(3, 1'b1);
    hold_reset(2, 1'b1);
    until_asleep();
    until_active();

    // sleep raised on each rise before ready
    for (int step = 1; step <= 3; step++) begin
      hold_reset(2, 1'b0);
      run(step - 1, 1'b0);
      run(1, 1'b1);
      until_active();
    end

    // reset with the clock stopped while asleep
    until_asleep();
    halt(5, 1'b1);
    tick(1'b0, 1'b0, 1'b0);
    tick(1'b0, 1'b0, 1'b0);
    hold_reset(2, 1'b0);
    until_active();

    // random sleep, reset and clock stops
    for (int count = 0; count < 5000; count++) begin
      logic request;
      int draw;
      request = sleep;
      draw = $unsigned($random(seed)) % 256;
      if (draw < 32)
        request = !request;
      if (draw == 255)
        hold_reset(1 + $unsigned($random(seed)) % 3, request);
      else if (draw == 254)
        halt(1 + $unsigned($random(seed)) % 10, request);
      else
        run(1, request);
    end
    until_active();
    check_coverage();

    $display("sequencer_tb: %0d checks, %0d failures", checks, failures);
    $display("sequencer_tb: end");
    $finish;
  end

endmodule
