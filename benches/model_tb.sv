// Sante model bench
`timescale 1ns / 1ps

module model_tb;

  `include "sante_params.svh"

  localparam real PI = 3.141592653589793;
  localparam real STEP = 0.25e-9;
  localparam real SWING = 2.0;
  localparam real R_BATTERY = 0.1;  // battery wiring and decoupling, as the transistor benches have them
  localparam real C_BATTERY = 10e-6;

  logic tick = 1'b0;
  logic buck_en = 1'b0;
  real  env, vbat, vbat_source, vrail, g_load;
  real  vout, vlx, il, i_lin, i_rail, i_bat;
  logic comp;
  int   cycles;

  sante_model #(
      .BW_HZ(BW_HZ), .L_OUT(L_OUT), .SLEW_RISE(SLEW_RISE), .SLEW_FALL(SLEW_FALL),
      .VOUT_HIGH(VOUT_HIGH), .VOUT_LOW(VOUT_LOW), .OFFSET(OFFSET), .IQ(IQ), .I_RAIL_IDLE(I_RAIL_IDLE),
      .I_RISE(I_RISE), .I_FALL(I_FALL), .T_COMP(T_COMP),
      .T_DRV_ON(T_DRV_ON), .T_DRV_OFF(T_DRV_OFF), .T_DEAD_HL(T_DEAD_HL), .T_DEAD_LH(T_DEAD_LH),
      .RON_HIGH(RON_HIGH), .RON_LOW(RON_LOW),
      .I_ZCD_TRIP(I_ZCD_TRIP), .T_ZCD(T_ZCD), .V_RCD_TRIP(V_RCD_TRIP), .R_DAMP(R_DAMP),
      .E_SWITCH(E_SWITCH), .I_BAT_DRV(I_BAT_DRV), .L_IND(L_IND), .R_IND(R_IND), .STEP(STEP)
  ) dut (
      .tick, .buck_en, .env, .vbat, .vrail, .g_load,
      .vout, .vlx, .il, .i_lin, .i_rail, .i_bat, .comp, .cycles
  );

  real record [];
  real record_step;
  string record_file, wave_file;
  int wave = 0;

  // Read the envelope record, one value a line after its sample interval
  task automatic read_record(input string name);
    int file, count, status;
    real value;
    file = $fopen(name, "r");
    if (file == 0) begin
      $display("model: cannot open %s", name);
      $fatal(1);
    end
    status = $fscanf(file, "%f %d\n", record_step, count);
    if (status != 2 || count < 2) begin
      $display("model: %s has no header line", name);
      $fatal(1);
    end
    record = new[count];
    for (int k = 0; k < count; k++) begin
      status = $fscanf(file, "%f\n", value);
      if (status != 1) begin
        $display("model: %s ends after %0d of %0d samples", name, k, count);
        $fatal(1);
      end
      record[k] = value;
    end
    $fclose(file);
  endtask

  // Interpolate the record at time t
  function automatic real record_at(input real t);
    int k;
    real share;
    k = int'($floor(t / record_step));
    if (k >= record.size() - 1) return record[record.size()-1];
    share = t / record_step - k;
    return record[k] + share * (record[k+1] - record[k]);
  endfunction

  // Step the model once and advance time
  task automatic step;
    #0.125 tick = 1'b1;
    #0.125 tick = 1'b0;
  endtask

  initial begin
    real t, t_from, t_to, settle, f_env;
    real p_out, p_rail, p_bat, err_sq, il_from, p_store, eff;
    int  steps, cycles_from;
    logic sine;

    if (!$value$plusargs("vbat=%f", vbat_source) || !$value$plusargs("vrail=%f", vrail) ||
        !$value$plusargs("rload=%f", g_load)) begin
      $display("model: give +vbat, +vrail and +rload");
      $fatal(1);
    end
    g_load = 1.0 / g_load;
    vbat = vbat_source;
    sine = $test$plusargs("sine");
    if (!sine) begin
      if (!$value$plusargs("record=%s", record_file)) begin
        $display("model: give +sine or +record=FILE");
        $fatal(1);
      end
      read_record(record_file);
    end
    if ($value$plusargs("wave=%s", wave_file)) wave = $fopen(wave_file, "w");

    // Set the windows: three envelope cycles to settle, then ten, or the whole record after 2 us
    f_env = 1e6;
    settle = 3e-6;
    if (sine) begin
      t_from = settle;
      t_to = settle + 10.0 / f_env;
    end else begin
      t_from = 2e-6;
      t_to = (record.size() - 1) * record_step;
    end
    env = sine ? 2.5 : record_at(0.0);
    steps = 0;
    p_out = 0.0;
    p_rail = 0.0;
    p_bat = 0.0;
    err_sq = 0.0;
    il_from = 0.0;
    cycles_from = 0;
    $display("model: %s from %.2f to %.2f us, VBAT %.2f V, VRAIL %.2f V", sine ? "sine" : "record",
             t_from * 1e6, t_to * 1e6, vbat_source, vrail);

    // Enable the buck 20 ns in, as the transistor benches do
    for (t = 0.0; t < t_to; t = t + STEP) begin
      buck_en = t >= 20e-9;
      env = sine ? 2.5 + $sin(2.0 * PI * f_env * t) : record_at(t);
      step();
      vbat = vbat + ((vbat_source - vbat) / R_BATTERY - i_bat) * STEP / C_BATTERY;
      if (wave != 0 && steps % 4 == 0) $fdisplay(wave, "%.4e %.5f %.5f %.5f", t, env, vout, il);
      steps = steps + 1;
      if (t >= t_from && t - STEP < t_from) begin
        il_from = il;
        cycles_from = cycles;
      end
      if (t >= t_from) begin
        p_out  = p_out + vout * vout * g_load * STEP;
        p_rail = p_rail + vrail * i_rail * STEP;
        p_bat  = p_bat + vbat * i_bat * STEP;
        err_sq = err_sq + (vout - env) * (vout - env) * STEP;
      end
    end
    if (wave != 0) $fclose(wave);

    // Report over whole cycles, less the inductor's stored energy
    p_store = 0.5 * L_IND * (il * il - il_from * il_from);
    eff = 100.0 * p_out / (p_rail + p_bat - p_store);
    if (sine) begin
      $display("eff_model_pct = %.4f", eff);
      $display("err_model_pct = %.4f", 100.0 * $sqrt(err_sq / (t_to - t_from)) / SWING);
      $display("fsw_model_mhz = %.4f", (cycles - cycles_from) / (t_to - t_from) / 1e6);
      $display("prail_model_mw = %.4f", 1e3 * p_rail / (t_to - t_from));
      $display("pbat_model_mw = %.4f", 1e3 * p_bat / (t_to - t_from));
    end else begin
      $display("track_err_pct = %.4f", 100.0 * $sqrt(err_sq / (t_to - t_from)) / SWING);
    end
    $finish;
  end

endmodule
