// Figures, THD sweeps and long records of the thicap model for one parameter file.
`timescale 1ns / 1ps

module thicap_run;

  parameter real STEP_NS = 10.0;

  `include "meter.svh"

  initial begin
    string path, mode, record;
    real pole, thd, hd2, phase, vpp, start, stop;
    int  points, periods;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "thicap_run: give +params=FILE");
    if (!$value$plusargs("mode=%s", mode)) mode = "figures";
    dut.load(path);
    #(STEP_NS / 4.0);

    // CI FIGURES
    if (mode == "figures") begin
      find_pole(0, pole);
      $display("pole_low_hz = %.9e", pole);
      find_pole(1, pole);
      $display("pole_high_hz = %.9e", pole);

      // low pole with 100 mV of input DC either way, from the servo's
      // operating point there
      input_offset = 0.1;
      restart();
      find_pole(0, pole);
      $display("pole_low_dcp100_hz = %.9e", pole);
      input_offset = -0.1;
      restart();
      find_pole(0, pole);
      $display("pole_low_dcm100_hz = %.9e", pole);
      input_offset = 0.0;

      distortion(0, 10e3, 20e-3, thd, hd2, phase);
      $display("thd_low_dbc = %.6f", thd);
      $display("hd2_low_dbc = %.6f", hd2);
      largest_input(0, 10e3, -40.0, 20e-3, vpp);
      $display("largest_low_vpp = %.9e", vpp);
    end

    // THD AGAINST AMPLITUDE
    // Log grid from +start to +stop Vpp in +points steps, both ranges
    else if (mode == "sweep") begin
      if (!$value$plusargs("start=%g", start)) start = 5e-3;
      if (!$value$plusargs("stop=%g", stop)) stop = 400e-3;
      if (!$value$plusargs("points=%d", points)) points = 25;
      if (start <= 0.0 || stop <= start || points < 2) $fatal(1, "thicap_run: bad sweep grid");
      for (int high = 0; high < 2; high++) begin
        for (int k = 0; k < points; k++) begin
          vpp = start * (stop / start) ** (real'(k) / (points - 1));
          distortion(high[0], 10e3, vpp, thd, hd2, phase);
          if (high != 0) $display("sweep high %.6e %.4f %.4f", vpp, thd, hd2);
          else $display("sweep low %.6e %.4f %.4f", vpp, thd, hd2);
        end
        largest_input(high[0], 10e3, -40.0, start, vpp);
        if (high != 0) $display("largest_high_vpp = %.9e", vpp);
        else $display("largest_low_vpp = %.9e", vpp);
      end
    end

    // LONG RECORD OF THE 10 KHZ TONE
    // Output samples of +periods periods at +vpp, every +every-th step
    else if (mode == "record") begin
      if (!$value$plusargs("record=%s", record)) $fatal(1, "thicap_run: give +record=FILE");
      if (!$value$plusargs("vpp=%g", vpp)) vpp = 20e-3;
      if (!$value$plusargs("periods=%d", periods)) periods = 100;
      if (!$value$plusargs("every=%d", record_every)) record_every = 10;
      if (record_every < 1 || periods < 1) $fatal(1, "thicap_run: bad record length");
      record_file = $fopen(record, "w");
      if (record_file == 0) $fatal(1, "thicap_run: cannot write %s", record);
      $fdisplay(record_file, "# time_s out_minus_ref_v step_s=%.6e every=%0d", STEP_NS * 1e-9, record_every);
      range = $test$plusargs("high");
      tone_hz = 10e3;
      tone_amplitude = vpp / 2.0;
      restart();
      measure(10e3, vpp / 2.0, 2.0 / 10e3, periods, HARMONICS);
      $fclose(record_file);
      record_file = 0;
      $display("record_periods = %0d", periods);
    end

    else $fatal(1, "thicap_run: unknown +mode=%s", mode);
    $finish;
  end

endmodule
