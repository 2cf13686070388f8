`timescale 1fs/1fs

// a pin above zero forces the frequency, a shift moves the whole table along vctrl (the frequency at v becomes
// the table's at v + shift), and the drift adds from drift_start_s. The floor current's error scales the table by
// 1 + floor_freq_error while floor_settle is high and decays with floor_tau_s from its fall; a ring whose
// floor_settle has never been high runs on the table alone.
module vco_model (
  input  real        vctrl,
  input  logic [3:0] band,
  input  logic       bias_ready,
  input  logic       floor_settle,
  input  real        freq_scale,
  input  real        pin_hz,
  input  real        drift_hz_per_s,
  input  real        drift_start_s,
  input  real        table_shift_v,
  output logic       out
);

  localparam int MAX_POINTS = 32;

  int points;
  real volts [MAX_POINTS];
  real tuning [16 * MAX_POINTS];
  real vdd, start;
  real floor_error, floor_tau;
  bit floor_held = 0;
  bit floor_released = 0;
  real floor_release = 0.0;
  bit ready = 0;
  bit started = 0;
  bit running = 0;
  bit extrapolating = 0;
  int exits = 0;

  // phase in half cycles since the last edge
  real phase = 0.0;
  real freq = 0.0;
  real time_last = 0.0;
  real edge_due = 0.0;
  bit pending = 0;
  event reschedule;
  real now, remaining;

  function real tuned(real v, int b);
    real f, low, high;
    int k;
    v = v + table_shift_v;

    // outside the fitted range is a warning, since band search and the drift case pass through it
    if (v < volts[0] || v > volts[points - 1]) begin
      if (!extrapolating) exits++;
      if (!extrapolating && exits <= 3)
        $display("rnm warning: vco_model: vctrl %.4f V (table shift %.4f V) outside the fitted %.3f .. %.3f V at %0t",
                 v - table_shift_v, table_shift_v, volts[0], volts[points - 1], $realtime);
      extrapolating = 1;
    end else begin
      extrapolating = 0;
    end

    // linear interpolation, end segments extended
    k = 0;
    while (k < points - 2 && v > volts[k + 1]) k++;
    low = tuning[b * MAX_POINTS + k];
    high = tuning[b * MAX_POINTS + k + 1];
    f = low + (high - low) * (v - volts[k]) / (volts[k + 1] - volts[k]);

    // a ring held by its floor current never stops, so the extrapolation is kept above a tenth of the band
    if (f < 0.1 * tuning[b * MAX_POINTS]) f = 0.1 * tuning[b * MAX_POINTS];
    return f;
  endfunction

  function real floor_factor();
    if (floor_held) return 1.0 + floor_error;
    if (floor_released) return 1.0 + floor_error * $exp(-(now - floor_release) / floor_tau);
    return 1.0;
  endfunction

  function real frequency();
    real f;
    if (pin_hz > 0.0) return pin_hz;
    f = freq_scale * tuned(vctrl, band) * floor_factor();
    if (now > drift_start_s) f += drift_hz_per_s * (now - drift_start_s);
    if (!(freq_scale > 0.0)) $fatal(1, "vco_model: frequency scale %g is not positive", freq_scale);
    if (!(f > 0.0)) $fatal(1, "vco_model: frequency %g Hz is not positive at %0t", f, $realtime);
    return f;
  endfunction

  task schedule();
    remaining = (1.0 - phase) / (2.0 * freq);
    if (remaining < 0.0) remaining = 0.0;
    edge_due = now + remaining;
    pending = 1;
    -> reschedule;
  endtask

  initial begin
    string name;
    out = 1'b0;
    vdd = rnm::positive("vdd");
    start = rnm::positive("vco_start_s");
    floor_error = rnm::param("floor_freq_error");
    floor_tau = rnm::param("floor_tau_s");
    if (!(floor_error > -0.5 && floor_error < 0.5))
      $fatal(1, "vco_model: floor_freq_error %g is not inside -0.5 .. 0.5", floor_error);
    if (!(floor_tau > 0.0)) $fatal(1, "vco_model: floor_tau_s %g is not positive", floor_tau);
    points = $rtoi(rnm::positive("vco_points"));
    if (points < 2 || points > MAX_POINTS) $fatal(1, "vco_model: vco_points %0d is not 2 .. %0d", points, MAX_POINTS);
    for (int k = 0; k < points; k++) begin
      volts[k] = rnm::param(rnm::indexed("vco_v", k));
      if (k > 0 && volts[k] <= volts[k - 1]) $fatal(1, "vco_model: vco_v_%0d does not rise", k);
    end
    if (volts[0] < 0.0 || volts[points - 1] > vdd) $fatal(1, "vco_model: tuning points outside the rails");
    for (int b = 0; b < 16; b++)
      for (int k = 0; k < points; k++) begin
        $sformat(name, "vco_f_%0d_%0d", b, k);
        tuning[b * MAX_POINTS + k] = rnm::positive(name);
      end

    // a band that falls with vctrl would turn the loop's feedback positive
    for (int b = 0; b < 16; b++)
      for (int k = 1; k < points; k++)
        if (tuning[b * MAX_POINTS + k] <= tuning[b * MAX_POINTS + k - 1])
          $fatal(1, "vco_model: band %0d does not rise with vctrl at point %0d", b, k);
    ready = 1;
    #(rnm::delay(start)) started = 1;
  end

  always @(vctrl, band, bias_ready, started, freq_scale, pin_hz, drift_hz_per_s, table_shift_v, floor_settle) begin
    now = $realtime * rnm::FEMTO;
    if (floor_settle === 1'b1) floor_held = 1;
    else if (floor_held) begin
      floor_held = 0;
      floor_released = 1;
      floor_release = now;
    end
    if (ready) begin
      if (running) begin
        phase += 2.0 * freq * (now - time_last);
        time_last = now;
      end
      if (started && bias_ready === 1'b1) begin
        if ($isunknown(band)) $fatal(1, "vco_model: band code is unknown at %0t", $realtime);
        if (vctrl < 0.0 || vctrl > vdd) $fatal(1, "vco_model: vctrl %g V outside the rails at %0t", vctrl, $realtime);
        if (!running) begin
          running = 1;
          phase = 0.0;
          time_last = now;
        end
        freq = frequency();
        schedule();
      end else if (running) begin
        $fatal(1, "vco_model: the bias dropped while the ring ran at %0t", $realtime);
      end
    end
  end

  // one timer, restarted on every change; delayed assignments would do in Icarus, but Verilator drops all
  // but the last of several pending ones
  always begin
    if (!pending) @(reschedule);
    else begin
      fork
        #(rnm::delay(edge_due) - $realtime);
        @(reschedule);
      join_any
      disable fork;
      if (pending && $realtime >= rnm::delay(edge_due) - 0.5) begin
        pending = 0;
        toggle_out();
      end
    end
  end

  // the edge lands on the femtosecond grid, and the rounding is carried into the next half cycle
  task toggle_out();
    now = $realtime * rnm::FEMTO;
    out = ~out;
    phase = 2.0 * freq * (now - edge_due);
    time_last = now;
    freq = frequency();
    schedule();
  endtask

endmodule
