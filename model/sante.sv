// Sante real-number model
`timescale 1ns / 1ps

module sante_model #(
    // linear stage
    parameter real BW_HZ       = 50e6,    // closed-loop bandwidth at Iq, Thevenin load at VOUT's level
    parameter real L_OUT       = 60e-9,   // closed-loop output inductance at Iq
    parameter real SLEW_RISE   = 60e6,    // V/s
    parameter real SLEW_FALL   = 60e6,    // V/s
    parameter real VOUT_HIGH   = 4.5,     // output limit against 80 mA sourced
    parameter real VOUT_LOW    = 0.5,     // output limit against 60 mA sunk
    parameter real OFFSET      = 0.0,
    parameter real IQ          = 1e-3,    // output-stage quiescent current
    parameter real I_RAIL_IDLE = 2.5e-3,  // rail draw at idle, buck enabled, load off
    // hysteretic comparator, referred to the output stage's current through the replica
    parameter real I_RISE      = 10e-3,
    parameter real I_FALL      = -10e-3,
    parameter real T_COMP      = 20e-9,
    // gate driver and switches
    parameter real T_DRV_ON    = 10e-9,   // request to the high side closed, from the low side on
    parameter real T_DRV_OFF   = 5e-9,    // request ended to the high side open
    parameter real T_DEAD_HL   = 3e-9,    // high side open to low side closed
    parameter real T_DEAD_LH   = 3e-9,    // low side open to high side closed
    parameter real RON_HIGH    = 1.0,
    parameter real RON_LOW     = 0.7,
    parameter real I_ZCD_TRIP  = 0.0,     // inductor current at the zero-current trip
    parameter real T_ZCD       = 10e-9,   // zero-current trip to the low side open
    parameter real V_RCD_TRIP  = 5e-3,    // LX above VBAT at the reverse-current trip
    parameter real T_RCD_CLEAR = 200e-9,  // detector clear this long releases the hold
    parameter real R_DAMP      = 1e3,
    parameter real E_SWITCH    = 0.25e-9, // driver energy for one cycle of both gates
    parameter real I_BAT_DRV   = 100e-6,  // driver standing draw
    parameter real V_BODY      = 0.7,     // body diode, not characterised
    // inductor and time step
    parameter real L_IND       = 10e-6,
    parameter real R_IND       = 2.09,    // 2*pi*1 MHz*L/Q
    parameter real STEP        = 0.25e-9
) (
    input  logic tick,
    input  logic buck_en,
    input  real  env,
    input  real  vbat,
    input  real  vrail,
    input  real  g_load,
    output real  vout,
    output real  vlx,
    output real  il,
    output real  i_lin,
    output real  i_rail,
    output real  i_bat,
    output logic comp,
    output int   cycles
);

  localparam real PI = 3.141592653589793;
  localparam real FOLLOW = 1.0 - $exp(-2.0 * PI * BW_HZ * STEP);
  localparam int COMP_STEPS = (T_COMP / STEP) < 1.0 ? 1 : int'(T_COMP / STEP);

  // Switch states: the request's edges start the timed states, which end in a new conduction
  typedef enum int {OFF, LOW, TO_HIGH, HIGH, TO_LOW, DEAD_TO_LOW} switch_state_t;
  typedef enum int {DAMPED, LOW_ON, HIGH_ON, BODY} conduction_t;

  switch_state_t state;
  conduction_t   path;
  real  vcore, t_state, t_zcd, t_clear;
  logic decided, zcd_armed, rcd_hold, low_was_on;
  logic comp_line [COMP_STEPS];
  int   comp_head, cycles_last;

  initial begin
    vcore       = env;
    vout        = env;
    vlx         = env;
    il          = 0.0;
    i_lin       = 0.0;
    state       = OFF;
    path        = DAMPED;
    t_state     = 0.0;
    t_zcd       = 0.0;
    t_clear     = 0.0;
    decided     = 1'b0;
    comp        = 1'b0;
    zcd_armed   = 1'b0;
    rcd_hold    = 1'b0;
    low_was_on  = 1'b0;
    cycles      = 0;
    cycles_last = 0;
    comp_head   = 0;
    for (int k = 0; k < COMP_STEPS; k++) comp_line[k] = 1'b0;
  end

  // Output-stage current for a net current i, the two halves' product held at Iq^2
  function automatic real pull_up(input real i);
    return 0.5 * (i + $sqrt(i * i + 4.0 * IQ * IQ));
  endfunction

  function automatic real limit(input real x, input real low, input real high);
    return x < low ? low : (x > high ? high : x);
  endfunction

  always @(posedge tick) begin
    real rate, ramp;
    logic request;

    // Follow the envelope with a first-order loop, slew-limited, within the output limits
    // The step response is taken exactly over one step, so a loop much faster than the step stays stable.
    rate  = FOLLOW * (env + OFFSET - vcore) / STEP;
    rate  = limit(rate, -SLEW_FALL, SLEW_RISE);
    vcore = limit(vcore + rate * STEP, VOUT_LOW, VOUT_HIGH);

    // Solve the output node: inductive output impedance, load and inductor current (backward Euler)
    // i_lin still holds the last step's current here.
    vout  = (vcore + L_OUT / STEP * (il + i_lin)) / (1.0 + g_load * L_OUT / STEP);
    i_lin = g_load * vout - il;

    // Compare the replica current with the two thresholds, then delay the decision
    if (!decided && i_lin > I_RISE) decided = 1'b1;
    else if (decided && i_lin < I_FALL) decided = 1'b0;
    comp = comp_line[comp_head];
    comp_line[comp_head] = decided;
    comp_head = (comp_head + 1) % COMP_STEPS;
    request = comp && buck_en;

    // Step the switch state
    t_state = t_state + STEP;
    case (state)
      OFF: begin
        if (rcd_hold) begin
          t_clear = (vlx < vbat + V_RCD_TRIP) ? t_clear + STEP : 0.0;
          if (!comp || t_clear >= T_RCD_CLEAR) rcd_hold = 1'b0;
        end
        if (request && !rcd_hold) begin
          state = TO_HIGH;
          low_was_on = 1'b0;
          t_state = 0.0;
        end
      end
      LOW: begin
        if (request) begin
          state = TO_HIGH;
          low_was_on = 1'b1;
          t_state = 0.0;
        end else begin
          if (!zcd_armed && il <= I_ZCD_TRIP) begin
            zcd_armed = 1'b1;
            t_zcd = 0.0;
          end
          if (zcd_armed) t_zcd = t_zcd + STEP;
          if (zcd_armed && t_zcd >= T_ZCD) state = OFF;
        end
      end
      TO_HIGH:
        if (!request) begin
          if (low_was_on) state = DEAD_TO_LOW;
          else state = OFF;
          t_state = 0.0;
        end else if (t_state >= T_DRV_ON) begin
          state = HIGH;
          cycles = cycles + 1;
        end
      HIGH:
        if (!request) begin
          state = TO_LOW;
          t_state = 0.0;
        end else if (vbat - RON_HIGH * il > vbat + V_RCD_TRIP) begin
          state = OFF;
          rcd_hold = 1'b1;
          t_clear = 0.0;
        end
      TO_LOW:
        if (request) state = HIGH;
        else if (t_state >= T_DRV_OFF) begin
          state = DEAD_TO_LOW;
          t_state = 0.0;
        end
      DEAD_TO_LOW:
        if (t_state >= T_DEAD_HL) begin
          state = LOW;
          zcd_armed = 1'b0;
        end
      default: state = OFF;
    endcase

    // Find the conducting path: a channel, a body diode, or the damping switch to VOUT
    case (state)
      HIGH, TO_LOW: path = HIGH_ON;
      LOW:          path = LOW_ON;
      DEAD_TO_LOW:  path = BODY;
      TO_HIGH:
        if (!low_was_on) path = DAMPED;
        else if (t_state < T_DRV_ON - T_DEAD_LH) path = LOW_ON;
        else path = BODY;
      default:      path = DAMPED;
    endcase

    // Set LX by that path
    case (path)
      HIGH_ON: vlx = vbat - RON_HIGH * il;
      LOW_ON:  vlx = -RON_LOW * il;
      DAMPED:  vlx = vout - R_DAMP * il;
      default: vlx = il > 0.0 ? -V_BODY : (il < 0.0 ? vbat + V_BODY : vout);
    endcase

    // Step the inductor, L di/dt = vlx - vout - R i
    // Through the damping switch the step is implicit, because R_DAMP/L is near the step. A body diode stops at
    // zero current.
    if (path == DAMPED) begin
      il = il / (1.0 + (R_DAMP + R_IND) * STEP / L_IND);
    end else begin
      ramp = (vlx - vout - R_IND * il) / L_IND;
      if (path == BODY && il * (il + ramp * STEP) < 0.0) ramp = -il / STEP;
      il = il + ramp * STEP;
    end

    // Draw the supply currents at the pins, with each cycle's driver energy in the step that starts it
    i_rail = I_RAIL_IDLE - IQ + pull_up(i_lin);
    i_bat  = I_BAT_DRV;
    if (path == HIGH_ON || (path == BODY && il < 0.0)) i_bat = i_bat + il;
    if (cycles != cycles_last) i_bat = i_bat + E_SWITCH / (vbat * STEP);
    cycles_last = cycles;
  end

endmodule
