// Trim logic reset test
`timescale 1ns / 1ps

module trim_reset_tb;

  localparam int STDERR = 32'h8000_0002;
  localparam real CLOCK_NS = 500.0;

  logic       CLK = 1'b0;
  logic       RST_N = 1'b1;
  logic       TEST = 1'b0;
  logic [4:0] TRIM_PIN = 5'b01101;
  logic       TRIM_CMP = 1'b0;
  wire  [4:0] TRIM;
  wire        DONE;

  int checks = 0;
  int unknown = 0;

  trim_ctrl dut (
      .CLK(CLK),
      .RST_N(RST_N),
      .TEST(TEST),
      .TRIM_PIN(TRIM_PIN),
      .TRIM_CMP(TRIM_CMP),
      .TRIM(TRIM),
      .DONE(DONE)
  );

  // Count unknown or floating outputs
  task automatic check(input string where);
    checks++;
    if ((^{TRIM, DONE}) === 1'bx) begin
      unknown++;
      $fdisplay(STDERR, "trim_reset: FAIL at %0.1f ns, %s: TRIM %b DONE %b", $realtime, where, TRIM, DONE);
    end
  endtask

  // Run clocks and check every half period
  task automatic clocks(input int count, input string where);
    repeat (2 * count) begin
      #(CLOCK_NS / 2);
      CLK = ~CLK;
      #1;
      check(where);
    end
  endtask

  initial begin
    // Reset with the clock stopped
    // The flops start unknown, and only the asynchronous reset can clear them here.
    $fdisplay(STDERR, "trim_reset: RST_N low, clock stopped");
    #100.0;
    RST_N = 1'b0;
    for (int value = 0; value < 32; value += 5) begin
      TRIM_PIN = value;
      #10.0;
      check("clock stopped, TEST low");
    end
    TEST = 1'b1;
    #10.0;
    check("clock stopped, TEST high");

    // Clock with RST_N low and TRIM_CMP moving
    $fdisplay(STDERR, "trim_reset: RST_N low, clock running");
    TRIM_CMP = 1'b1;
    clocks(4, "RST_N low, TEST high");
    TEST = 1'b0;
    clocks(4, "RST_N low, TEST low");

    // Release RST_N with TEST low, then search
    $fdisplay(STDERR, "trim_reset: RST_N released with TEST low");
    #123.0;
    RST_N = 1'b1;
    check("RST_N released, TEST low");
    TRIM_PIN = 5'b10010;
    clocks(6, "TEST low after reset");
    TEST = 1'b1;
    for (int step = 0; step < 8; step++) begin
      TRIM_CMP = step[0];
      clocks(4, "searching after reset");
    end
    TEST = 1'b0;
    clocks(4, "TEST low after a search");

    // Reset again with TEST high, then search
    $fdisplay(STDERR, "trim_reset: RST_N pulsed with TEST high");
    TEST = 1'b1;
    clocks(5, "searching");
    #77.0;
    RST_N = 1'b0;
    #1;
    check("RST_N low during a search");
    #300.0;
    RST_N = 1'b1;
    check("RST_N released, TEST high");
    for (int step = 0; step < 8; step++) begin
      TRIM_CMP = step[1];
      clocks(4, "searching after reset");
    end
    TEST = 1'b0;
    TRIM_PIN = 5'b00111;
    clocks(4, "TEST low after a search");

    $fdisplay(STDERR, "trim_reset: %0d checks", checks);
    $display("unknown_after_reset = %0d", unknown);
    $finish;
  end

endmodule
