// Tone source and harmonic analyser around one thicap model, included in a testbench module.

  localparam real PI = 3.14159265358979;
  localparam int HARMONICS = 10;

  real  vin, vout, vref;
  logic range;

  thicap #(.STEP_NS(STEP_NS)) dut (.vin(vin), .vref(vref), .range(range), .vout(vout));

  // SOURCE STATE
  real tone_hz = 10e3;
  real tone_amplitude = 0.0;              // peak, volts
  real tone_phase = 0.0;
  real input_offset = 0.0;               // DC on the input, from ref

  // ANALYSER STATE
  bit  measuring = 0;
  int  measured;
  int  harmonics_used = HARMONICS;
  real out_re[HARMONICS + 1], out_im[HARMONICS + 1];
  real in_re, in_im;
  int  record_file = 0;
  int  record_every = 1;

  // SOURCE AND ANALYSER
  // This runs half a step after each model step, so it never races the model.
  // It first takes the output that belongs to the input sample in place, then
  // sets the next input sample.
  initial begin
    real cos_now, sin_now, re, im, next_re, y;

    vref = 1.65;
    range = 0;
    vin = vref;
    #(STEP_NS / 2.0);
    forever begin
      if (measuring) begin
        y = vout - vref - input_offset;
        cos_now = $cos(tone_phase);
        sin_now = $sin(tone_phase);
        re = 1.0;
        im = 0.0;
        for (int n = 1; n <= harmonics_used; n++) begin
          next_re = re * cos_now - im * sin_now;
          im = re * sin_now + im * cos_now;
          re = next_re;
          out_re[n] += y * re;
          out_im[n] += y * im;
        end
        in_re += (vin - vref - input_offset) * cos_now;
        in_im += (vin - vref - input_offset) * sin_now;
        if (record_file != 0 && measured % record_every == 0)
          $fdisplay(record_file, "%.12e %.12e", measured * STEP_NS * 1e-9, y);
        measured++;
      end

      tone_phase += 2.0 * PI * tone_hz * STEP_NS * 1e-9;
      if (tone_phase >= 2.0 * PI) tone_phase -= 2.0 * PI;
      vin = vref + input_offset + tone_amplitude * $sin(tone_phase);
      #(STEP_NS);
    end
  end

  // MEASUREMENTS
  // Callers run a quarter step off the model's grid.

  function automatic int steps_for(input real seconds);
    return int'(seconds / (STEP_NS * 1e-9));               // rounds to nearest
  endfunction

  // Holds the tone, settles, then sums over whole periods
  task automatic measure(input real hz, input real peak, input real settle_s, input int periods,
                         input int harmonics);
    harmonics_used = harmonics;
    tone_hz = hz;
    tone_amplitude = peak;
    #(steps_for(settle_s) * STEP_NS);
    for (int n = 0; n <= HARMONICS; n++) begin
      out_re[n] = 0.0;
      out_im[n] = 0.0;
    end
    in_re = 0.0;
    in_im = 0.0;
    measured = 0;
    measuring = 1;
    #(steps_for(periods / hz) * STEP_NS);
    measuring = 0;
  endtask

  // Peak amplitude and phase (cosine reference) of harmonic n of the output
  function automatic real harmonic_peak(input int n);
    return 2.0 * $sqrt(out_re[n] * out_re[n] + out_im[n] * out_im[n]) / measured;
  endfunction

  function automatic real harmonic_phase(input int n);
    return $atan2(-out_im[n], out_re[n]);
  endfunction

  // Output over input at the tone, in dB
  task automatic gain_db(input real hz, output real db);
    real periods;
    periods = 40e-6 * hz < 4.0 ? 4.0 : $ceil(40e-6 * hz);
    measure(hz, 1e-3, 40e-6, int'(periods), 1);
    db = 10.0 * $log10((out_re[1] * out_re[1] + out_im[1] * out_im[1]) / (in_re * in_re + in_im * in_im));
  endtask

  // -3.0103 dB point, by regula falsi on log frequency from a bracket
  // around the small-signal pole
  task automatic find_pole(input bit high, output real pole_hz);
    real f_low, f_high, g_low, g_high, f_mid, g_mid;
    int  side;

    range = high;
    f_low = dut.pole_hz(int'(high)) / 3.0;
    f_high = dut.pole_hz(int'(high)) * 3.0;
    gain_db(f_low, g_low);
    gain_db(f_high, g_high);
    g_low += 3.0103;
    g_high += 3.0103;
    if (!(g_low > 0.0 && g_high < 0.0))
      $fatal(1, "thicap meter: no -3 dB point between %g and %g Hz (%g, %g dB)", f_low, f_high, g_low, g_high);
    side = 0;
    for (int iteration = 0; iteration < 60; iteration++) begin
      f_mid = $exp(($ln(f_low) * g_high - $ln(f_high) * g_low) / (g_high - g_low));
      gain_db(f_mid, g_mid);
      g_mid += 3.0103;
      if (g_mid > 0.0) begin
        f_low = f_mid;
        g_low = g_mid;
        if (side == 1) g_high /= 2.0;
        side = 1;
      end else begin
        f_high = f_mid;
        g_high = g_mid;
        if (side == -1) g_low /= 2.0;
        side = -1;
      end
      if (g_mid < 1e-6 && g_mid > -1e-6 || f_high / f_low < 1.0 + 1e-7) begin
        pole_hz = f_mid;
        return;
      end
    end
    $fatal(1, "thicap meter: pole search did not converge");
  endtask

  // Restarts the model at its operating point, with the tone's next sample
  // at zero phase, as a transient from the operating point starts
  task automatic restart();
    tone_phase = -2.0 * PI * tone_hz * STEP_NS * 1e-9;
    dut.restart();
  endtask

  // THD of harmonics 2 to 10 at a tone, over one period after one of
  // settling, which is some sixty time constants of the pole. Each point
  // starts from the operating point, because the servo keeps the state of an
  // overdriven point for milliseconds.
  task automatic distortion(input bit high, input real hz, input real vpp,
                            output real thd_dbc, output real hd2_dbc, output real hd2_phase);
    real power, fundamental;

    range = high;
    tone_hz = hz;
    tone_amplitude = vpp / 2.0;
    restart();
    measure(hz, vpp / 2.0, 1.0 / hz, 1, HARMONICS);
    fundamental = harmonic_peak(1);
    if (fundamental <= 0.0) $fatal(1, "thicap meter: no fundamental at %g Vpp", vpp);
    power = 0.0;
    for (int n = 2; n <= HARMONICS; n++) power += harmonic_peak(n) ** 2;
    thd_dbc = 10.0 * $log10(power) - 20.0 * $log10(fundamental);
    hd2_dbc = 20.0 * $log10(harmonic_peak(2) / fundamental);
    hd2_phase = harmonic_phase(2) - 2.0 * harmonic_phase(1);
    while (hd2_phase > PI) hd2_phase -= 2.0 * PI;
    while (hd2_phase <= -PI) hd2_phase += 2.0 * PI;
  endtask

  // Largest input at a THD limit: steps of 1.5 up from start_vpp until the
  // limit is passed, then bisection on log amplitude to 0.03 dB
  task automatic largest_input(input bit high, input real hz, input real limit_dbc,
                               input real start_vpp, output real vpp);
    real good, bad, thd, hd2, phase, mid;

    good = 0.0;
    bad = start_vpp;
    forever begin
      distortion(high, hz, bad, thd, hd2, phase);
      if (thd > limit_dbc) break;
      good = bad;
      bad *= 1.5;
      if (bad > 2.0) $fatal(1, "thicap meter: THD stays under %g dBc up to 2 Vpp", limit_dbc);
    end
    if (good == 0.0) $fatal(1, "thicap meter: THD is over %g dBc already at %g Vpp", limit_dbc, start_vpp);
    repeat (7) begin
      mid = $sqrt(good * bad);
      distortion(high, hz, mid, thd, hd2, phase);
      if (thd > limit_dbc) bad = mid;
      else good = mid;
    end
    vpp = $sqrt(good * bad);
  endtask
