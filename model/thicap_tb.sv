// Self-checking testbench of the thicap model on parameter sets with known answers.
`timescale 1ns / 1ps

module thicap_tb;

  parameter real STEP_NS = 10.0;

  `include "meter.svh"

  int failures = 0;

  function automatic real wrap(input real angle);
    real wrapped = angle;
    while (wrapped > PI) wrapped -= 2.0 * PI;
    while (wrapped <= -PI) wrapped += 2.0 * PI;
    return wrapped;
  endfunction

  task automatic check(input string name, input bit pass, input string detail);
    $display("check %s: %s: %s", name, detail, pass ? "pass" : "FAIL");
    if (!pass) failures++;
  endtask

  initial begin
    string cases, servo_case;
    real pole, expected, omega, a, b, measured_db, hd3_plus, thd, hd2_plus, hd2_minus, phase_plus, phase_minus, step, ignored;

    if (!$value$plusargs("cases=%s", cases)) $fatal(1, "thicap_tb: give +cases=DIR");
    #(STEP_NS / 4.0);

    // RC POLE IN EACH RANGE
    // 10 kOhm with 100 pF and with 20 pF. A factor of 2 in any of R, C or
    // A1, or the range pin read the wrong way round, misses by far more.
    dut.load({cases, "/model_rc.params"});
    find_pole(0, pole);
    expected = 1.0 / (2.0 * PI * 10e3 * 100e-12);
    check("rc_pole_low", pole / expected > 0.995 && pole / expected < 1.005,
          $sformatf("%.3f kHz against %.3f kHz", pole / 1e3, expected / 1e3));
    find_pole(1, pole);
    expected = 1.0 / (2.0 * PI * 10e3 * 20e-12);
    check("rc_pole_high", pole / expected > 0.995 && pole / expected < 1.005,
          $sformatf("%.3f kHz against %.3f kHz", pole / 1e3, expected / 1e3));

    // NO DISTORTION WITHOUT NONLINEAR TERMS
    distortion(0, 10e3, 20e-3, thd, ignored, ignored);
    check("rc_thd", thd < -100.0, $sformatf("THD %.1f dBc with A2 = A3 = 0", thd));

    // SECOND ORDER
    // The current A2*C*d(x^2)/dt into R parallel to 100 pF gives, at 2*w,
    // HD2 = R*C*A2*w*X/|1 + j*2*w*R*C*(1 + A1)| with X the output's peak.
    dut.load({cases, "/model_a2_plus.params"});
    distortion(0, 10e3, 20e-3, thd, hd2_plus, phase_plus);
    omega = 2.0 * PI * 10e3;
    expected = 20.0 * $log10(10e3 * 10e-12 * 20.0 * omega * harmonic_peak(1)
                             / $sqrt(1.0 + (2.0 * omega * 10e3 * 100e-12) ** 2));
    check("a2_hd2_known", hd2_plus - expected < 0.2 && expected - hd2_plus < 0.2,
          $sformatf("HD2 %.2f dBc against %.2f dBc", hd2_plus, expected));

    // SIGN OF A2
    // HD2 keeps its size with -A2. Against the fundamental, with both
    // referred to a cosine, its phase is -90 degrees less the node's lag at
    // 2*w for +A2, and +90 degrees less that lag for -A2.
    dut.load({cases, "/model_a2_minus.params"});
    distortion(0, 10e3, 20e-3, thd, hd2_minus, phase_minus);
    check("a2_hd2_size", hd2_plus - hd2_minus < 0.1 && hd2_minus - hd2_plus < 0.1,
          $sformatf("HD2 %.2f dBc with +A2, %.2f dBc with -A2", hd2_plus, hd2_minus));
    expected = -PI / 2.0 - $atan(2.0 * omega * 10e3 * 100e-12);
    check("a2_hd2_phase", wrap(phase_plus - expected) < 0.05 && wrap(phase_plus - expected) > -0.05
          && wrap(phase_minus - expected - PI) < 0.05 && wrap(phase_minus - expected - PI) > -0.05,
          $sformatf("HD2 phase %.1f deg with +A2, %.1f deg with -A2, against %.1f deg and %.1f deg",
                    wrap(phase_plus) * 180.0 / PI, wrap(phase_minus) * 180.0 / PI,
                    wrap(expected) * 180.0 / PI, wrap(expected + PI) * 180.0 / PI));

    // INPUT DC
    // The model starts with the servo settled on the input's DC, and takes A1
    // at that level: 4 at +100 mV, 19 at -100 mV, so that 10 kOhm and 10 pF
    // give poles of 318.310 and 79.577 kHz.
    dut.load({cases, "/model_dc.params"});
    input_offset = 0.1;
    restart();
    find_pole(0, pole);
    expected = 1.0 / (2.0 * PI * 10e3 * 50e-12);
    check("dc_pole_plus", pole / expected > 0.995 && pole / expected < 1.005,
          $sformatf("%.3f kHz at +100 mV against %.3f kHz", pole / 1e3, expected / 1e3));
    input_offset = -0.1;
    restart();
    find_pole(0, pole);
    expected = 1.0 / (2.0 * PI * 10e3 * 200e-12);
    check("dc_pole_minus", pole / expected > 0.995 && pole / expected < 1.005,
          $sformatf("%.3f kHz at -100 mV against %.3f kHz", pole / 1e3, expected / 1e3));
    input_offset = 0.0;

    // OUTPUT RESISTANCE
    // With r_o in series with C, H = 1/(1 + j*a/(1 + j*b)), a = w*R*C*(1 + A1)
    // and b = w*r_o*C. At 2 MHz and r_o = 100 kOhm this is near the -6 dB
    // shelf of r_o against R*(1 + A1).
    dut.load({cases, "/model_ro.params"});
    range = 0;
    omega = 2.0 * PI * 2e6;
    gain_db(2e6, measured_db);
    a = omega * 10e3 * 100e-12;
    b = omega * 100e3 * 10e-12;
    expected = -10.0 * $log10((1.0 + a * b / (1.0 + b * b)) ** 2 + (a / (1.0 + b * b)) ** 2);
    check("ro_shelf", measured_db - expected < 0.2 && expected - measured_db < 0.2,
          $sformatf("%.2f dB at 2 MHz against %.2f dB", measured_db, expected));

    // Z POLE
    // With A1 behind a pole at f_z, C*(1 + A1/(1 + j*u)), u = f/f_z. At f_z
    // = 1 MHz the gain there is about -14 dB.
    dut.load({cases, "/model_fz.params"});
    omega = 2.0 * PI * 1e6;
    gain_db(1e6, measured_db);
    a = omega * 10e3 * 10e-12;
    b = 1.0;
    expected = -10.0 * $log10((1.0 + a * 9.0 * b / (1.0 + b * b)) ** 2 + (a * (1.0 + 9.0 / (1.0 + b * b))) ** 2);
    check("z_pole", measured_db - expected < 0.3 && expected - measured_db < 0.3,
          $sformatf("%.2f dB at 1 MHz against %.2f dB", measured_db, expected));

    // THIRD ORDER
    // A3*x^3 adds a current at 3*w: HD3 = 3*R*C*A3*w*X^2/4/|1 + j*3*w*R*C*(1 + A1)|.
    // Its phase follows the rule of HD2, with the node's lag at 3*w.
    dut.load({cases, "/model_a3_plus.params"});
    distortion(0, 10e3, 20e-3, thd, ignored, ignored);
    omega = 2.0 * PI * 10e3;
    hd3_plus = 20.0 * $log10(harmonic_peak(3) / harmonic_peak(1));
    phase_plus = harmonic_phase(3) - 3.0 * harmonic_phase(1);
    expected = 20.0 * $log10(3.0 * 10e3 * 10e-12 * 1000.0 * omega * harmonic_peak(1) ** 2 / 4.0
                             / $sqrt(1.0 + (3.0 * omega * 10e3 * 100e-12) ** 2));
    check("a3_hd3_known", hd3_plus - expected < 0.2 && expected - hd3_plus < 0.2,
          $sformatf("HD3 %.2f dBc against %.2f dBc", hd3_plus, expected));
    dut.load({cases, "/model_a3_minus.params"});
    distortion(0, 10e3, 20e-3, thd, ignored, ignored);
    phase_minus = harmonic_phase(3) - 3.0 * harmonic_phase(1);
    expected = -PI / 2.0 - $atan(3.0 * omega * 10e3 * 100e-12);
    check("a3_hd3_phase", wrap(phase_plus - expected) < 0.05 && wrap(phase_plus - expected) > -0.05
          && wrap(phase_minus - expected - PI) < 0.05 && wrap(phase_minus - expected - PI) > -0.05,
          $sformatf("HD3 phase %.1f deg with +A3, %.1f deg with -A3, against %.1f deg and %.1f deg",
                    wrap(phase_plus) * 180.0 / PI, wrap(phase_minus) * 180.0 / PI,
                    wrap(expected) * 180.0 / PI, wrap(expected + PI) * 180.0 / PI));

    // SERVO
    // The model starts with the servo settled on its first input sample. A
    // 10 mV step of input DC after that is taken up by s with a time constant
    // of C_s/(G*g_z*|k_g|) = 100 us for the linear 10 nS table and g_z = 4.5.
    tone_amplitude = 0.0;
    input_offset = 0.0;
    dut.load({cases, "/model_servo.params"});
    #(1000 * STEP_NS);
    input_offset = 10e-3;
    #(10000 * STEP_NS);
    check("servo_one_time_constant", dut.v_s > 6.2e-3 && dut.v_s < 6.45e-3,
          $sformatf("s %.3f mV after 100 us against 6.321 mV", dut.v_s * 1e3));
    #(90000 * STEP_NS);
    check("servo_settled", dut.v_s > 9.95e-3 && dut.v_s < 10.05e-3,
          $sformatf("s %.3f mV after 1 ms against 10 mV", dut.v_s * 1e3));
    input_offset = 0.0;

    // SERVO POLES
    // A 100 us pole in front of the same table, either the pre-filter in
    // front of the fine table or the mirrors in front of the fast one, makes
    // the step second order with a damping of 0.5. s peaks at
    // 10 mV*(1 + exp(-pi/sqrt(3))) = 11.630 mV after pi*100 us/sqrt(0.75) =
    // 362.76 us, and the filter node's own answer to s adds about 0.04 mV.
    // Either pole at twice or half its value moves s there by 0.3 mV or more.
    for (int n = 0; n < 2; n++) begin
      servo_case = n == 0 ? "model_servo_fine" : "model_servo_mirror";
      dut.load({cases, "/", servo_case, ".params"});
      #(1000 * STEP_NS);
      input_offset = 10e-3;
      #(36276 * STEP_NS);
      check({servo_case, "_peak"}, dut.v_s > 11.53e-3 && dut.v_s < 11.73e-3,
            $sformatf("s %.3f mV after 362.76 us against 11.630 mV", dut.v_s * 1e3));
      input_offset = 0.0;
    end

    // GATE-DRAIN COUPLING
    // With no detector current, s follows z through C_zs alone:
    // s = C_zs/C_s*z and z = g_z*(10 mV - s), so s = 0.45*10 mV/1.45 =
    // 3.103 mV after a 10 mV step of input DC.
    dut.load({cases, "/model_coupling.params"});
    #(1000 * STEP_NS);
    input_offset = 10e-3;
    #(10000 * STEP_NS);
    check("coupling", dut.v_s > 3.05e-3 && dut.v_s < 3.15e-3,
          $sformatf("s %.3f mV against 3.103 mV", dut.v_s * 1e3));
    input_offset = 0.0;

    if (failures != 0) $fatal(1, "thicap_tb: %0d checks failed", failures);
    $display("thicap_tb: all checks passed");
    $finish;
  end

endmodule
