// Iq trim search
`timescale 1ns / 1ps

module trim_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       TEST,
    input  logic [4:0] TRIM_PIN,
    input  logic       TRIM_CMP,
    output logic [4:0] TRIM,
    output logic       DONE
);

  localparam logic [2:0] START_COUNT = 3'd6;
  localparam logic [2:0] BIT_COUNT = 3'd3;

  logic [1:0] test_sync;
  logic [1:0] compare_sync;
  logic [2:0] count;
  logic [4:0] code;
  logic [4:0] trial_bit;

  // Synchronise TEST and TRIM_CMP
  // RST_N may rise with no relation to CLK. Every other flop's next state equals its reset value until TEST
  // has passed both flops of test_sync, so a release too close to an edge costs a clock and no more.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      test_sync    <= 2'b00;
      compare_sync <= 2'b00;
    end else begin
      test_sync    <= {test_sync[0], TEST};
      compare_sync <= {compare_sync[0], TRIM_CMP};
    end
  end

  // Search MSB first, one bit every four clocks
  // A decision reads TRIM_CMP as the first synchroniser flop took it two clocks earlier, so each trial code
  // stands two clocks before that sample. START_COUNT puts the first sample at least six clocks after TEST
  // rises, because trimcomp needs about 2 us to start. trimcomp trips 1.5 uA above the target of 100 uA of
  // Iq/10, so keeping each bit while TRIM_CMP is low ends on the last code below that trip, which is the code
  // nearest the target or the one next to it.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      count     <= START_COUNT;
      code      <= 5'b00000;
      trial_bit <= 5'b10000;
      DONE      <= 1'b0;
    end else if (!test_sync[1]) begin
      count     <= START_COUNT;
      code      <= 5'b00000;
      trial_bit <= 5'b10000;
      DONE      <= 1'b0;
    end else if (!DONE) begin
      if (count != 3'd0) begin
        count <= count - 3'd1;
      end else begin
        if (!compare_sync[1]) code <= code | trial_bit;
        trial_bit <= trial_bit >> 1;
        count     <= BIT_COUNT;
        DONE      <= trial_bit[0];
      end
    end
  end

  // Select the trial code in tester mode
  // The selection takes TEST as it stands, so that TRIM follows TRIM_PIN as soon as TEST falls, with or
  // without a clock.
  always_comb begin
    if (TEST) TRIM = code | trial_bit;
    else TRIM = TRIM_PIN;
  end

endmodule
