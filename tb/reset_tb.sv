// Trim sequencer reset test

`timescale 1ns/1ps

module reset_tb;

  localparam int SETTLE_CYCLES = 450;
  localparam int RESETS = 15;
  localparam int WAIT_CYCLES = 20000;
  localparam int AFTER_CYCLES = 40;
  localparam real PERIOD_NS = 10.0;

  logic clk = 1'b0;
  logic reset_n = 1'bx;
  logic start = 1'bx;
  logic strobe = 1'bx;
  logic [7:0] power = 8'hxx;
  logic request, done;
  logic [4:0] s, d;

  trim_sequencer #(.SETTLE_CYCLES(SETTLE_CYCLES)) dut (
    .clk(clk), .reset_n(reset_n), .start(start), .strobe(strobe), .power(power),
    .request(request), .s(s), .d(d), .done(done));

  always #(PERIOD_NS / 2) clk = ~clk;

  int unknown_outputs = 0;
  int checks = 0;
  integer seed = 7411;
  bit answering = 1'b0;

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
  endfunction

  // Count each output that is not a known level
  task automatic check_outputs(input string when);
    checks++;
    if (^request === 1'bx) begin
      unknown_outputs++;
      $display("unknown request %b %s at %0.3f ns", request, when, $realtime);
    end
    if (^s === 1'bx) begin
      unknown_outputs++;
      $display("unknown s %b %s at %0.3f ns", s, when, $realtime);
    end
    if (^d === 1'bx) begin
      unknown_outputs++;
      $display("unknown d %b %s at %0.3f ns", d, when, $realtime);
    end
    if (^done === 1'bx) begin
      unknown_outputs++;
      $display("unknown done %b %s at %0.3f ns", done, when, $realtime);
    end
  endtask

  // Answer requests with short handshakes while the test lets the tester run
  initial begin : tester
    forever begin
      @(posedge request);
      if (answering) begin
        #(uniform(1.0, 300.0));
        power = $random(seed);
        #(uniform(0.5, 3.0));
        strobe = 1'b1;
        wait (request !== 1'b1);
        #(uniform(1.0, 300.0));
        strobe = 1'b0;
      end
    end
  end

  // Hold reset with unknown inputs, then release it with random ones
  task automatic reset_pulse(input string when);
    answering = 1'b0;
    start = 1'bx;
    strobe = 1'bx;
    power = 8'hxx;
    reset_n = 1'b0;
    #0.5;
    check_outputs({"just after reset fell ", when});
    repeat (4) begin
      @(negedge clk);
      check_outputs({"in reset ", when});
    end
    #(uniform(0.2, 4.8));
    start = $random(seed);
    strobe = $random(seed);
    power = $random(seed);
    reset_n = 1'b1;
    repeat (AFTER_CYCLES) begin
      @(negedge clk);
      check_outputs({"after release ", when});
      start = ($random(seed) & 7) == 0;
      strobe = $random(seed);
      power = $random(seed);
    end
  endtask

  initial begin : main
    int index, cycles;

    // Power-on reset from unknown flops
    #3.3;
    reset_pulse("at power-on");

    // Resets that fall between clock edges in each state of a trim
    for (index = 0; index < RESETS; index++) begin
      @(negedge clk);
      start = 1'b1;
      strobe = 1'b0;
      @(negedge clk);
      start = 1'b0;
      answering = 1'b1;
      cycles = 0;
      // Aim at SETTLE, MEASURE, RELEASE, FINISH and DONE in turn
      while (dut.state != index % 5 + 1 && cycles < WAIT_CYCLES) begin
        @(posedge clk);
        cycles++;
      end
      #(uniform(0.2, 9.8) + PERIOD_NS * ($unsigned($random(seed)) % 3));
      $display("reset %0d falls at %0.3f ns in state %0d", index, $realtime, dut.state);
      reset_pulse($sformatf("in trim %0d", index));
    end

    $display("reset test: %0d output checks over %0d resets", checks, RESETS + 1);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
