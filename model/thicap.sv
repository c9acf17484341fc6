// Real-number model of the thicap filter with its 1 kOhm source and 2 pF load.
`timescale 1ns / 1ps

module thicap #(
  parameter real STEP_NS = 10.0          // fixed time step
) (
  input  real  vin,                      // source voltage behind R_s
  input  real  vref,                     // mid-supply reference
  input  logic range,                    // 1 selects the high range
  output real  vout                      // filter node
);

  // The filter node sees the source and R1 in series, the load and its own
  // parasitics, and the current i_C of C, whose far plate is the buffer
  // output v_b:
  //
  //   (v_in - v_out)/(R_s + R1) = (C_L + C_x)*dv_out/dt + i_C
  //   i_C = C*d(v_out - v_b)/dt,   v_b = v_w + r_o*i_C
  //   tau_z*dv_w/dt = v_w0 - (A1*x + A2*x^2 + A3*x^3) - v_w
  //   x = v_out - ref + k_g*s
  //
  // The transconductor, triode and buffer are the cubic, with the z pole as a
  // single lag. A1, A2, A3, v_w0, r_o, f_z and C_x belong to each range.
  //
  // The offset servo senses z, which moves by z = g_z/A1*(v_w0 - v_w). Its
  // fine detectors see z through the pre-filter, a first-order low-pass with
  // its pole at f_pre, and its fast detectors see z itself. Both currents
  // reach the node s through the same mirrors, which lag with a pole at
  // f_mirror. The step k_g*s adds to x through the auxiliary pair, whose
  // gate-drain capacitance C_zs couples z into s as well:
  //
  //   dz_f/dt = 2*pi*f_pre*(z - z_f)
  //   di_m/dt = 2*pi*f_mirror*(I_fine(z_f) + I_fast(z) - i_m)
  //   C_s*ds/dt = i_m + C_zs*dz/dt
  //
  // I_fine and I_fast are tables over -0.25 V to +0.25 V in 10 mV steps,
  // held at their end values beyond, where the detector tails saturate. The
  // clamps on s are left out, so s is good for the small swings of normal
  // operation, not for overload. The mirror pole is taken at the standing
  // current, while the real one moves with the signal. g_z, k_g, C_s, C_zs,
  // f_pre, f_mirror and both tables belong to each range. The model starts
  // from the operating point of its first input sample, with the servo
  // settled.
  //
  // A1, A2 and A3 are also given with the input 100 mV above and below ref,
  // where the servo runs both pairs unbalanced and the gain falls. The cubic
  // in use is the one at the DC that the servo has taken up, -k_g*s.

  // PARAMETERS
  real r_s, r1, c, c_l;
  real a1[2], a2[2], a3[2], w0[2], r_o[2], f_z[2], c_x[2];
  real g_z[2], k_g[2], c_s[2], c_zs[2], f_pre[2], f_mirror[2];
  real a1_p[2], a2_p[2], a3_p[2];         // with the input 100 mV above ref
  real a1_m[2], a2_m[2], a3_m[2];         // and 100 mV below
  localparam int SERVO_POINTS = 51;
  localparam real SERVO_LOW = -0.25;
  localparam real SERVO_STEP = 0.01;
  real fine_table[2][SERVO_POINTS];      // fine detectors against z_f
  real fast_table[2][SERVO_POINTS];      // fast detectors against z

  // STATE
  real v_c;                              // across C, v_out - v_b
  real v_w;                              // buffer output before r_o
  real v_z;                              // z from its operating point
  real v_zf;                             // pre-filter output
  real i_m;                              // detector current behind the mirrors
  real v_s;                              // servo output from its operating point
  real v_in_last;
  bit  loaded = 0;
  bit  started = 0;

  // Coefficient at an input DC level, on the parabola through its values at
  // -100, 0 and +100 mV, and held at the end values beyond
  function automatic real at_level(input real middle, input real plus, input real minus, input real level);
    real held;
    held = level > 0.1 ? 0.1 : (level < -0.1 ? -0.1 : level);
    return middle + (plus - minus) / 0.2 * held + (plus + minus - 2.0 * middle) / 0.02 * held * held;
  endfunction

  // Detector current of one range at input v, linear between the table
  // points. fine picks the fine table, else the fast one.
  function automatic real detector(input int k, input bit fine, input real v);
    real place, share, below_value, above_value;
    int  below;
    place = (v - SERVO_LOW) / SERVO_STEP;
    below = place <= 0.0 ? 0 : (place >= SERVO_POINTS - 1 ? SERVO_POINTS - 2 : int'($floor(place)));
    share = place <= 0.0 ? 0.0 : (place >= SERVO_POINTS - 1 ? 1.0 : place - below);
    below_value = fine ? fine_table[k][below] : fast_table[k][below];
    above_value = fine ? fine_table[k][below + 1] : fast_table[k][below + 1];
    return below_value + share * (above_value - below_value);
  endfunction

  // PARAMETER FILE
  // One "name value" pair a line; # starts a comment. Every name must be
  // given exactly once, and anything else stops the simulation.
  localparam int RANGE_NAMES = 19;
  localparam int TABLES = 4 + 2 * RANGE_NAMES;          // index of the first table point
  localparam int NAMES = TABLES + 4 * SERVO_POINTS;

  function automatic string name_of(input int index);
    string range_name;
    int point;
    if (index >= TABLES) begin
      point = index - TABLES;
      range_name = point >= 2 * SERVO_POINTS ? "high." : "low.";
      return $sformatf("%s%s.i%02d", range_name, point % (2 * SERVO_POINTS) >= SERVO_POINTS ? "fast" : "fine",
                       point % SERVO_POINTS);
    end
    if (index >= 4) begin
      range_name = index >= 4 + RANGE_NAMES ? "high." : "low.";
      case ((index - 4) % RANGE_NAMES)
        0: return {range_name, "a1"};
        1: return {range_name, "a2"};
        2: return {range_name, "a3"};
        3: return {range_name, "w0"};
        4: return {range_name, "r_o"};
        5: return {range_name, "f_z"};
        6: return {range_name, "c_x"};
        7: return {range_name, "g_z"};
        8: return {range_name, "k_g"};
        9: return {range_name, "c_s"};
        10: return {range_name, "c_zs"};
        11: return {range_name, "f_pre"};
        12: return {range_name, "f_mirror"};
        13: return {range_name, "a1_p100"};
        14: return {range_name, "a2_p100"};
        15: return {range_name, "a3_p100"};
        16: return {range_name, "a1_m100"};
        17: return {range_name, "a2_m100"};
        default: return {range_name, "a3_m100"};
      endcase
    end
    case (index)
      0: return "r_s";
      1: return "r1";
      2: return "c";
      default: return "c_l";
    endcase
  endfunction

  function automatic void assign_value(input int index, input real value);
    int k, point;
    if (index >= TABLES) begin
      point = index - TABLES;
      k = point >= 2 * SERVO_POINTS ? 1 : 0;
      if (point % (2 * SERVO_POINTS) >= SERVO_POINTS) fast_table[k][point % SERVO_POINTS] = value;
      else fine_table[k][point % SERVO_POINTS] = value;
      return;
    end
    if (index >= 4) begin
      k = index >= 4 + RANGE_NAMES ? 1 : 0;
      case ((index - 4) % RANGE_NAMES)
        0: a1[k] = value;
        1: a2[k] = value;
        2: a3[k] = value;
        3: w0[k] = value;
        4: r_o[k] = value;
        5: f_z[k] = value;
        6: c_x[k] = value;
        7: g_z[k] = value;
        8: k_g[k] = value;
        9: c_s[k] = value;
        10: c_zs[k] = value;
        11: f_pre[k] = value;
        12: f_mirror[k] = value;
        13: a1_p[k] = value;
        14: a2_p[k] = value;
        15: a3_p[k] = value;
        16: a1_m[k] = value;
        17: a2_m[k] = value;
        default: a3_m[k] = value;
      endcase
      return;
    end
    case (index)
      0: r_s = value;
      1: r1 = value;
      2: c = value;
      default: c_l = value;
    endcase
  endfunction

  // Separators by code, because Icarus compares a string byte with a
  // one-character literal wrongly
  function automatic bit cuts(input byte ch);
    return ch == 8'd32 || ch == 8'd9 || ch == 8'd10 || ch == 8'd13 || ch == 8'd35;
  endfunction

  // Whole token of the form [sign] digits [. digits] [e [sign] digits], or
  // with the point first, as in .5
  function automatic bit is_number(input string token);
    int  i = 0;
    int  digits = 0;
    byte ch;

    if (token.len() == 0) return 0;
    ch = token[0];
    if (ch == 8'd43 || ch == 8'd45) i++;                                 // + -
    while (i < token.len() && token[i] >= 8'd48 && token[i] <= 8'd57) begin
      i++;
      digits++;
    end
    if (i < token.len() && token[i] == 8'd46) begin                      // .
      i++;
      while (i < token.len() && token[i] >= 8'd48 && token[i] <= 8'd57) begin
        i++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (i < token.len() && (token[i] == 8'd101 || token[i] == 8'd69)) begin   // e E
      i++;
      if (i < token.len() && (token[i] == 8'd43 || token[i] == 8'd45)) i++;
      digits = 0;
      while (i < token.len() && token[i] >= 8'd48 && token[i] <= 8'd57) begin
        i++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return i == token.len();
  endfunction

  task automatic load(input string path);
    int file, line_number, index, start, tokens;
    byte ch;
    bit given[NAMES];
    string line, token[3], number;
    real value;

    for (int k = 0; k < NAMES; k++) given[k] = 0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "thicap model: cannot open parameter file '%s'", path);
    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      line_number++;

      // split on white space, up to a comment
      tokens = 0;
      start = -1;
      for (int i = 0; i <= line.len(); i++) begin
        ch = i < line.len() ? line[i] : 8'd32;
        if (cuts(ch)) begin
          if (start >= 0) begin
            if (tokens < 3) token[tokens] = line.substr(start, i - 1);
            tokens++;
          end
          start = -1;
          if (ch == 8'd35) break;                                       // #
        end else if (start < 0) start = i;
      end
      if (tokens == 0) continue;

      number = "";
      if (tokens > 1) number = token[1];
      if (tokens != 2 || !is_number(number) || $sscanf(number, "%g", value) != 1)
        $fatal(1, "thicap model: %s line %0d is not 'name value': %s", path, line_number, line);
      if (value != value || value > 1e300 || value < -1e300)
        $fatal(1, "thicap model: %s line %0d has a value out of range: %s", path, line_number, line);
      index = -1;
      for (int k = 0; k < NAMES; k++) if (name_of(k) == token[0]) index = k;
      if (index < 0) $fatal(1, "thicap model: %s line %0d names unknown parameter '%s'", path, line_number, token[0]);
      if (given[index]) $fatal(1, "thicap model: %s line %0d gives '%s' twice", path, line_number, token[0]);
      given[index] = 1;
      assign_value(index, value);
    end
    $fclose(file);
    for (int k = 0; k < NAMES; k++)
      if (!given[k]) $fatal(1, "thicap model: %s has no value for '%s'", path, name_of(k));

    // Ranges that the equations need
    if (r_s < 0.0 || r1 <= 0.0 || c <= 0.0 || c_l < 0.0)
      $fatal(1, "thicap model: %s has a negative or zero R1, C or R_s, C_L", path);
    for (int k = 0; k < 2; k++)
      if (r_o[k] < 0.0 || f_z[k] <= 0.0 || c_x[k] < 0.0 || a1[k] <= 0.0 || c_s[k] <= 0.0 || k_g[k] == 0.0
          || c_zs[k] < 0.0 || f_pre[k] <= 0.0 || f_mirror[k] <= 0.0)
        $fatal(1, "thicap model: %s has a negative r_o, C_x or C_zs, f_z, f_pre, f_mirror, A1 or C_s at zero or below, %s",
               path, "or k_g at zero");
    loaded = 1;
    started = 0;
  endtask

  // Starts again from the operating point at the next step
  task automatic restart();
    started = 0;
  endtask

  // Small-signal pole of one range, for search brackets
  function automatic real pole_hz(input int k);
    return 1.0 / (2.0 * 3.14159265358979 * (r_s + r1) * (c * (1.0 + a1[k]) + c_l + c_x[k]));
  endfunction

  // IMPLICIT STEP
  // The filter node takes the trapezoidal rule, m*(y1 - y0)*2/h =
  // g(y1) + g(y0), which keeps the pole's frequency. The z pole and the r_o*C
  // corner are far faster than the pole and take backward Euler, which damps
  // them at any step and lets f_z go to infinity or r_o to zero. The cubic is
  // linearised about the last step, so a step is one linear solve, eliminated
  // from the z pole outwards.
  always #(STEP_NS) begin
    int  k;
    real h, r, c_p, x, f0, d, k_z, k_f, k_m, k_c, w_a, w_b, c_a, c_b, v_new, z, level, b1, b2, b3;

    if (!loaded) $fatal(1, "thicap model: no parameter file was loaded before the first step");
    else begin
      k = range ? 1 : 0;
      h = STEP_NS * 1e-9;
      r = r_s + r1;
      c_p = c_l + c_x[k];
      x = vout - vref;

      // OPERATING POINT
      // The servo has taken up the input's DC, so x + k_g*s is zero.
      if (!started) begin
        vout = vin;
        v_s = -(vout - vref) / k_g[k];
        v_z = 0.0;
        v_zf = 0.0;
        i_m = detector(k, 1, 0.0) + detector(k, 0, 0.0);
        v_w = w0[k];
        v_c = vout - v_w;
        v_in_last = vin;
        started = 1;
      end else begin
        // The integrator takes forward Euler, since it is some ten thousand
        // steps slow. The pre-filter and the mirrors take backward Euler, which
        // lets their poles go to infinity.
        z = g_z[k] / a1[k] * (w0[k] - v_w);
        k_f = 1.0 / (2.0 * 3.14159265358979 * f_pre[k] * h);
        v_zf = (k_f * v_zf + z) / (k_f + 1.0);
        k_m = 1.0 / (2.0 * 3.14159265358979 * f_mirror[k] * h);
        i_m = (k_m * i_m + detector(k, 1, v_zf) + detector(k, 0, z)) / (k_m + 1.0);
        v_s += (h * i_m + c_zs[k] * (z - v_z)) / c_s[k];
        v_z = z;
        x += k_g[k] * v_s;

        // cubic at the input DC that the servo has taken up
        level = -k_g[k] * v_s;
        b1 = at_level(a1[k], a1_p[k], a1_m[k], level);
        b2 = at_level(a2[k], a2_p[k], a2_m[k], level);
        b3 = at_level(a3[k], a3_p[k], a3_m[k], level);
        f0 = b1 * x + b2 * x * x + b3 * x * x * x;
        d = b1 + 2.0 * b2 * x + 3.0 * b3 * x * x;
        k_z = 1.0 / (2.0 * 3.14159265358979 * f_z[k] * h);
        k_c = r_o[k] * c / h;

        // z pole: v_w1 = w_a + w_b*v_out1
        w_a = (k_z * v_w + w0[k] - f0 + d * vout) / (k_z + 1.0);
        w_b = -d / (k_z + 1.0);

        // buffer output resistance: v_c1 = c_a + c_b*v_out1
        c_a = (k_c * v_c - w_a) / (k_c + 1.0);
        c_b = (1.0 - w_b) / (k_c + 1.0);

        // filter node
        v_new = (2.0 * c_p / h * vout - 2.0 * c / h * (c_a - v_c) + (vin + v_in_last - vout) / r)
              / (2.0 * c_p / h + 2.0 * c * c_b / h + 1.0 / r);

        v_w = w_a + w_b * v_new;
        v_c = c_a + c_b * v_new;
        vout = v_new;
        v_in_last = vin;
      end
    end
  end

endmodule
