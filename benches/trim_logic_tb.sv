// Trim logic bench
`timescale 1ns / 1ps

module trim_logic_tb;

  localparam int STDERR = 32'h8000_0002;
  localparam real CLOCK_NS = 500.0;
  localparam int MAX_CLOCKS = 20000;
  localparam real TARGET_UA = 100.0;
  localparam real TRIP_UA = 101.5;
  localparam real START_NS = 2000.0;
  localparam int FIRST_DECISION_EDGE = 9;
  localparam int DONE_EDGE = 25;
  localparam logic [4:0] FIRST_TRIAL = 5'b10000;

  logic       CLK = 1'b0;
  logic       RST_N = 1'b1;
  logic       TEST = 1'b0;
  logic [4:0] TRIM_PIN = 5'b00000;
  logic       TRIM_CMP = 1'b0;
  logic [4:0] TRIM;
  logic       DONE;

  int   seed = 7;
  int   failures = 0;
  int   searches = 0;
  real  gain_ua = 30.0;
  real  offset_ua = 520.0;
  logic powered = 1'b0;
  int   power_events = 0;
  int   code_events = 0;

  trim_ctrl dut (
      .CLK(CLK),
      .RST_N(RST_N),
      .TEST(TEST),
      .TRIM_PIN(TRIM_PIN),
      .TRIM_CMP(TRIM_CMP),
      .TRIM(TRIM),
      .DONE(DONE)
  );

  // Run the 2 MHz clock
  initial begin
    #137.29;
    repeat (2 * MAX_CLOCKS) #(CLOCK_NS / 2) CLK = ~CLK;
  end

  // Draw from the fixed seed
  function automatic real uniform(input real low, input real high);
    int unsigned draw;
    draw = $random(seed);
    return low + (high - low) * (real'(draw) / 4294967296.0);
  endfunction

  function automatic int pick(input int low, input int high);
    return low + int'($floor(uniform(0.0, 1.0) * (high - low + 1)));
  endfunction

  // Model Iq against code
  function automatic real iq_ua(input int code);
    return offset_ua + gain_ua * code;
  endfunction

  function automatic real distance(input real a, input real b);
    return (a > b) ? a - b : b - a;
  endfunction

  function automatic logic [4:0] nearest_code();
    int best;
    best = 0;
    for (int code = 1; code < 32; code++)
      if (distance(iq_ua(code) / 10.0, TARGET_UA) < distance(iq_ua(best) / 10.0, TARGET_UA)) best = code;
    return best[4:0];
  endfunction

  // Place the target on a code, or beyond either end
  // The target lies within 0.4 LSB of its code, so that the fixed trip at 101.5 uA stays between that code
  // and the next for every gain drawn.
  task automatic place_target(input int target);
    real position;
    gain_ua = uniform(27.0, 33.0);
    position = uniform(-0.4, 0.4);
    offset_ua = 10.0 * TARGET_UA + (position - target) * gain_ua;
  endtask

  // Start trimcomp with TEST
  task automatic power_up(input int event_id);
    #(START_NS);
    if (event_id == power_events) powered = 1'b1;
  endtask

  always @(TEST) begin
    power_events++;
    if (TEST !== 1'b1) powered = 1'b0;
    else
      fork
        power_up(power_events);
      join_none
  end

  // Answer each code on TRIM with TRIM_CMP
  // TRIM_CMP holds its old level for the comparator's delay, then takes a random level while Iq settles
  // through the trip, then Iq/10 against the trip. trimcomp reads low while it starts.
  task automatic respond(input int event_id);
    real decide_ns;
    real settle_ns;
    decide_ns = uniform(30.0, 200.0);
    settle_ns = uniform(300.0, 700.0);
    #(decide_ns);
    if (event_id == code_events) TRIM_CMP = powered ? uniform(0.0, 1.0) > 0.5 : 1'b0;
    #(settle_ns);
    if (event_id == code_events) TRIM_CMP = powered && iq_ua(TRIM) / 10.0 > TRIP_UA;
  endtask

  always @(TRIM or powered) begin
    code_events++;
    fork
      respond(code_events);
    join_none
  end

  // Count failed checks
  task automatic check(input logic ok, input string what);
    if (ok !== 1'b1) begin
      failures++;
      $fdisplay(STDERR, "trim_logic: FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // Watch TRIM with TEST low
  always @(negedge CLK) begin
    #3;
    if (TEST === 1'b0)
      check(TRIM === TRIM_PIN, $sformatf("TRIM %b with TRIM_PIN %b and TEST low", TRIM, TRIM_PIN));
  end

  // Wait for DONE and check the code
  // The edges count from TEST rising, or from RST_N rising where it rises later.
  task automatic expect_search(input string label, input int target);
    logic [4:0] expected;
    int done_edge;
    expected  = nearest_code();
    done_edge = 0;
    check(expected == ((target < 0) ? 0 : (target > 31) ? 31 : target), $sformatf("%s: model setup", label));
    for (int edge_count = 1; edge_count <= DONE_EDGE + 2; edge_count++) begin
      @(posedge CLK);
      #1;
      if (DONE === 1'b1 && done_edge == 0) done_edge = edge_count;
      check(DONE === (edge_count >= DONE_EDGE), $sformatf("%s: DONE %b on edge %0d", label, DONE, edge_count));
      if (edge_count < FIRST_DECISION_EDGE)
        check(TRIM === FIRST_TRIAL, $sformatf("%s: TRIM %b on edge %0d", label, TRIM, edge_count));
      TRIM_PIN = pick(0, 31);
    end
    check(TRIM === expected, $sformatf("%s: TRIM %b, nearest code %b", label, TRIM, expected));
    searches++;
    $fdisplay(STDERR, "trim_logic: %s, gain %0.2f uA per code, ended on %0d, nearest %0d, DONE on edge %0d", label,
              gain_ua, TRIM, expected, done_edge);
  endtask

  // Lower TEST and check the pins
  task automatic lower_test(input string label);
    TEST = 1'b0;
    TRIM_PIN = pick(0, 31);
    #1;
    check(TRIM === TRIM_PIN, $sformatf("%s: TRIM %b with TRIM_PIN %b after TEST fell", label, TRIM, TRIM_PIN));
    repeat (3) @(posedge CLK);
    #1;
    check(DONE === 1'b0, $sformatf("%s: DONE %b three edges after TEST fell", label, DONE));
    #(uniform(100.0, 900.0));
  endtask

  // Raise TEST and check the reset state
  task automatic raise_test(input string label);
    TEST = 1'b1;
    #1;
    check(TRIM === FIRST_TRIAL && DONE === 1'b0, $sformatf("%s: TRIM %b DONE %b as TEST rose", label, TRIM, DONE));
  endtask

  initial begin
    string label;
    int target;

    // Reset at power-up with TEST low
    $fdisplay(STDERR, "trim_logic: reset with TEST low");
    TRIM_PIN = 5'b10110;
    #300.0;
    RST_N = 1'b0;
    #1;
    check(DONE === 1'b0 && TRIM === TRIM_PIN, $sformatf("reset: TRIM %b DONE %b", TRIM, DONE));
    #(uniform(500.0, 900.0));
    RST_N = 1'b1;

    // Follow TRIM_PIN with TEST low
    $fdisplay(STDERR, "trim_logic: TRIM_PIN with TEST low");
    for (int value = 0; value < 32; value++) begin
      TRIM_PIN = value;
      #1;
      check(TRIM === TRIM_PIN && DONE === 1'b0, $sformatf("pins: TRIM %b DONE %b with TRIM_PIN %b", TRIM, DONE,
                                                          TRIM_PIN));
      #(uniform(100.0, 400.0));
    end

    // Search every code and beyond both ends
    // Every fourth search starts from a held reset released after TEST, as a tester may also run it.
    for (target = -3; target <= 34; target++) begin
      label = $sformatf("target %0d", target);
      place_target(target);
      if (target % 4 == 0) begin
        RST_N = 1'b0;
        raise_test(label);
        #(uniform(500.0, 3000.0));
        RST_N = 1'b1;
      end else begin
        raise_test(label);
      end
      expect_search(label, target);
      lower_test(label);
    end

    // Drop RST_N in the middle of searches
    for (int run = 0; run < 6; run++) begin
      target = pick(0, 31);
      label  = $sformatf("RST_N dropped, target %0d", target);
      place_target(target);
      raise_test(label);
      repeat (pick(1, DONE_EDGE - 1)) @(posedge CLK);
      #(uniform(10.0, 490.0));
      RST_N = 1'b0;
      #1;
      check(TRIM === FIRST_TRIAL && DONE === 1'b0, $sformatf("%s: TRIM %b DONE %b as RST_N fell", label, TRIM,
                                                             DONE));
      #(uniform(200.0, 1500.0));
      check(TRIM === FIRST_TRIAL && DONE === 1'b0, $sformatf("%s: TRIM %b DONE %b with RST_N low", label, TRIM,
                                                             DONE));
      RST_N = 1'b1;
      expect_search(label, target);
      lower_test(label);
    end

    // Drop TEST in the middle of searches, then search another target
    for (int run = 0; run < 6; run++) begin
      target = pick(0, 31);
      label  = $sformatf("TEST dropped, target %0d", target);
      place_target(target);
      raise_test(label);
      repeat (pick(1, DONE_EDGE - 1)) @(posedge CLK);
      #(uniform(10.0, 490.0));
      lower_test(label);
      target = pick(0, 31);
      label  = $sformatf("TEST raised again, target %0d", target);
      place_target(target);
      raise_test(label);
      expect_search(label, target);
      lower_test(label);
    end

    // Drop RST_N after DONE
    target = pick(0, 31);
    label  = $sformatf("RST_N after DONE, target %0d", target);
    place_target(target);
    raise_test(label);
    expect_search(label, target);
    #(uniform(10.0, 490.0));
    RST_N = 1'b0;
    #1;
    check(TRIM === FIRST_TRIAL && DONE === 1'b0, $sformatf("%s: TRIM %b DONE %b as RST_N fell", label, TRIM,
                                                           DONE));
    #(uniform(200.0, 1500.0));
    RST_N = 1'b1;
    lower_test(label);

    $fdisplay(STDERR, "trim_logic: %0d searches", searches);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
