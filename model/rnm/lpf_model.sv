`timescale 1fs/1fs

module lpf_model (
  input  real  current,
  input  logic preset,
  input  logic locked,
  output real  vc,
  output real  vctrl
);

  // the state is exact at every event, but vc and vctrl are only published on a refresh that restarts at
  // 2 ps on each input change and stretches while vctrl is quiet, so the oscillator sees vctrl that late
  localparam real FIRST_REFRESH = 2e-12;
  localparam real LAST_REFRESH = 1e-9;
  localparam real QUIET = 0.1e-3;
  localparam real BUSY = 0.5e-3;

  real vdd, window_low, window_high;
  real r1, c1, c2, r3, c3;
  real preset_v, preset_step, g_series, g_vc;

  // node voltages of C1, vc and vctrl
  real x [3];
  real cap [3];
  real time_last;
  real pump;
  logic holding = 1'b0;

  // modes of the open (0) and the preset (1) network: rates and eigenvectors of C^-1/2 G C^-1/2,
  // kept flat because Icarus takes no array arguments
  real rate [6];
  real basis [18];
  real work [9];

  real refresh;
  real previous;
  real refresh_due = 0.0;
  event reschedule;
  bit ready = 0;
  bit outside = 0;
  int exits = 0;
  real locked_min = 1e9;
  real locked_max = -1e9;

  function automatic void fill_work(bit held);
    for (int i = 0; i < 9; i++) work[i] = 0.0;
    work[0] = 1.0 / r1;
    work[1] = -1.0 / r1;
    work[3] = -1.0 / r1;
    work[4] = 1.0 / r1 + 1.0 / r3;
    work[5] = -1.0 / r3;
    work[7] = -1.0 / r3;
    work[8] = 1.0 / r3;
    if (held) begin
      work[0] += g_series;
      work[4] += g_vc;
    end
    for (int i = 0; i < 3; i++)
      for (int j = 0; j < 3; j++)
        work[3 * i + j] = work[3 * i + j] / $sqrt(cap[i] * cap[j]);
  endfunction

  // cyclic Jacobi rotations
  function automatic void decompose(bit held);
    real scale, theta, t, c, s, apq, app, aqq, first, second;
    int p, q, base;
    base = held ? 9 : 0;
    for (int i = 0; i < 3; i++)
      for (int j = 0; j < 3; j++)
        basis[base + 3 * i + j] = (i == j) ? 1.0 : 0.0;
    scale = 0.0;
    for (int i = 0; i < 9; i++) scale += work[i] * work[i];

    for (int sweep = 0; sweep < 50; sweep++) begin
      for (int pair = 0; pair < 3; pair++) begin
        p = (pair == 2) ? 1 : 0;
        q = (pair == 0) ? 1 : 2;
        apq = work[3 * p + q];
        if (apq * apq > 1e-30 * scale) begin
          app = work[3 * p + p];
          aqq = work[3 * q + q];
          theta = (aqq - app) / (2.0 * apq);
          t = ((theta >= 0.0) ? 1.0 : -1.0) / ((theta >= 0.0 ? theta : -theta) + $sqrt(theta * theta + 1.0));
          c = 1.0 / $sqrt(t * t + 1.0);
          s = t * c;
          for (int k = 0; k < 3; k++) begin
            first = work[3 * k + p];
            second = work[3 * k + q];
            work[3 * k + p] = c * first - s * second;
            work[3 * k + q] = s * first + c * second;
          end
          for (int k = 0; k < 3; k++) begin
            first = work[3 * p + k];
            second = work[3 * q + k];
            work[3 * p + k] = c * first - s * second;
            work[3 * q + k] = s * first + c * second;
          end
          for (int k = 0; k < 3; k++) begin
            first = basis[base + 3 * k + p];
            second = basis[base + 3 * k + q];
            basis[base + 3 * k + p] = c * first - s * second;
            basis[base + 3 * k + q] = s * first + c * second;
          end
        end
      end
    end
    for (int i = 0; i < 3; i++) rate[(held ? 3 : 0) + i] = work[4 * i];
  endfunction

  // modal state and drive
  real z [3];
  real drive [3];
  real decay [3];
  real gain [3];

  function void to_modes();
    int base;
    base = holding ? 9 : 0;
    for (int m = 0; m < 3; m++) begin
      z[m] = 0.0;
      for (int i = 0; i < 3; i++) z[m] += basis[base + 3 * i + m] * $sqrt(cap[i]) * x[i];
    end
  endfunction

  function void from_modes();
    int base;
    base = holding ? 9 : 0;
    for (int i = 0; i < 3; i++) begin
      x[i] = 0.0;
      for (int m = 0; m < 3; m++) x[i] += basis[base + 3 * i + m] * z[m];
      x[i] = x[i] / $sqrt(cap[i]);
    end
  endfunction

  function void set_drive();
    real source [3];
    int base;
    base = holding ? 9 : 0;
    source[0] = holding ? g_series * preset_v : 0.0;
    source[1] = pump + (holding ? g_vc * preset_v : 0.0);
    source[2] = 0.0;
    for (int m = 0; m < 3; m++) begin
      drive[m] = 0.0;
      for (int i = 0; i < 3; i++) drive[m] += basis[base + 3 * i + m] * source[i] / $sqrt(cap[i]);
    end
  endfunction

  // exact step for constant inputs
  function void advance(real h);
    real lambda;
    if (h <= 0.0) return;
    for (int m = 0; m < 3; m++) begin
      lambda = rate[(holding ? 3 : 0) + m];

      // the open network has one mode at zero rate, the total charge
      if ((lambda * h >= 0.0 ? lambda * h : -lambda * h) < 1e-6) begin
        decay[m] = 1.0 - lambda * h;
        gain[m] = h * (1.0 - lambda * h / 2.0);
      end else begin
        decay[m] = $exp(-lambda * h);
        gain[m] = (1.0 - decay[m]) / lambda;
      end
      z[m] = z[m] * decay[m] + drive[m] * gain[m];
    end
  endfunction

  function void catch_up();
    real t;
    t = $realtime * rnm::FEMTO;
    advance(t - time_last);
    time_last = t;
    from_modes();
  endfunction

  function void publish();
    vc = x[1];
    vctrl = x[2];

    // leaving the rails is an error, since no node of the filter can do that on silicon. Leaving the window
    // while locked is only a warning, because the loop still runs there with a mismatched pump.
    if (vctrl < -1e-3 || vctrl > vdd + 1e-3 || vc < -1e-3 || vc > vdd + 1e-3)
      $fatal(1, "lpf_model: vc %g V or vctrl %g V outside the rails at %0t", vc, vctrl, $realtime);
    if (locked === 1'b1) begin
      if (vctrl < locked_min) locked_min = vctrl;
      if (vctrl > locked_max) locked_max = vctrl;

      // only the first few exits are shown, ripple on the edge would repeat them every cycle
      if (!outside && (vctrl < window_low || vctrl > window_high)) begin
        exits++;
        if (exits <= 3)
          $display("rnm warning: lpf_model: vctrl %.4f V left [%.3f, %.3f] V while locked at %0t",
                   vctrl, window_low, window_high, $realtime);
      end
      outside = vctrl < window_low || vctrl > window_high;
    end else begin
      outside = 0;
    end
  endfunction

  task schedule();
    refresh_due = $realtime + rnm::delay(refresh);
    -> reschedule;
  endtask

  initial begin
    vdd = rnm::positive("vdd");
    window_low = rnm::positive("vctrl_low");
    window_high = rnm::positive("vctrl_high");
    r1 = rnm::positive("r1");
    c1 = rnm::positive("c1");
    c2 = rnm::positive("c2");
    r3 = rnm::positive("r3");
    c3 = rnm::positive("c3");
    preset_v = rnm::positive("preset_v");
    preset_step = rnm::param("preset_step_v");
    g_series = c1 / rnm::positive("preset_settle_s");
    g_vc = 1.0 / rnm::positive("preset_r");
    if (window_high <= window_low || window_high >= vdd)
      $fatal(1, "lpf_model: window [%g, %g] V does not fit in the supply", window_low, window_high);
    if (preset_v >= vdd) $fatal(1, "lpf_model: preset_v %g V is not inside the rails", preset_v);
    if (preset_step * preset_step > 0.01) $fatal(1, "lpf_model: preset_step_v %g V is not a small step", preset_step);

    cap[0] = c1;
    cap[1] = c2;
    cap[2] = c3;
    fill_work(0);
    decompose(0);
    fill_work(1);
    decompose(1);

    // cold start, capacitors discharged
    for (int i = 0; i < 3; i++) x[i] = 0.0;
    pump = 0.0;
    holding = (preset === 1'b1);
    to_modes();
    set_drive();
    time_last = $realtime * rnm::FEMTO;
    refresh = FIRST_REFRESH;
    ready = 1;
    publish();
    schedule();
  end

  always @(current, preset) if (ready) begin
    catch_up();
    if (holding && preset !== 1'b1) begin
      x[0] += preset_step;
      x[1] += preset_step;
    end
    holding = (preset === 1'b1);
    pump = current;
    to_modes();
    set_drive();
    publish();
    refresh = FIRST_REFRESH;
    schedule();
  end

  // one timer, restarted on every input change, as in vco_model
  always begin
    if (!ready) @(reschedule);
    else begin
      fork
        #(refresh_due - $realtime);
        @(reschedule);
      join_any
      disable fork;
      if ($realtime >= refresh_due - 0.5) step();
    end
  end

  // the refresh doubles while vctrl moves less than QUIET a step and halves while it moves more than BUSY
  task step();
    previous = vctrl;
    catch_up();
    publish();
    if ((vctrl - previous) * (vctrl - previous) < QUIET * QUIET)
      refresh = (2.0 * refresh < LAST_REFRESH) ? 2.0 * refresh : LAST_REFRESH;
    else if ((vctrl - previous) * (vctrl - previous) > BUSY * BUSY)
      refresh = (refresh / 2.0 > FIRST_REFRESH) ? refresh / 2.0 : FIRST_REFRESH;
    schedule();
  endtask

endmodule
