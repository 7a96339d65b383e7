`timescale 1ps/1fs

// Checks the discrete model against its own equation at 1, 1.75 and 2.5 GHz:
// one cell at every code, then two cells at codes 0 and 7 in a chain. Fails
// on a delay gap over 0.2 ps or a gain gap over 0.02 dB.

module romtau_allpass_tb #(
  parameter PARAMS = "romtau_allpass.params"
) ();

  localparam real PI = 3.141592653589793;
  localparam real DELAY_TOLERANCE = 0.2e-12;
  localparam real GAIN_TOLERANCE_DB = 0.02;

  real a [8], wz [8], wo [8], wp [8], q [8];
  real frequencies [3];
  int checks = 0;
  int misses = 0;

  romtau_probe #(.CELLS(1), .PARAMS(PARAMS)) single ();
  romtau_probe #(.CELLS(2), .PARAMS(PARAMS)) pair ();

  // complex product and quotient on (re, im) pairs
  task automatic multiply(input real ar, ai, br, bi, output real re, im);
    re = ar * br - ai * bi;
    im = ar * bi + ai * br;
  endtask

  task automatic divide(input real ar, ai, br, bi, output real re, im);
    real magnitude;
    magnitude = br * br + bi * bi;
    re = (ar * br + ai * bi) / magnitude;
    im = (ai * br - ar * bi) / magnitude;
  endtask

  // a (1 - s/wz) / (1 + s/wo) / (1 + s/(q wp) + s^2/wp^2) at s = j w
  task automatic equation(input int code, input real freq, output real re, im);
    real w, tr, ti;
    w = 2.0 * PI * freq;
    divide(a[code], -a[code] * w / wz[code], 1.0, w / wo[code], tr, ti);
    divide(tr, ti, 1.0 - (w / wp[code]) ** 2, w / (q[code] * wp[code]), re, im);
  endtask

  task automatic compare(input string what, input real freq, input real mr, mi, er, ei);
    real gap_re, gap_im, delay_gap, gain_gap_db;
    divide(mr, mi, er, ei, gap_re, gap_im);
    delay_gap = -$atan2(gap_im, gap_re) / (2.0 * PI * freq);
    gain_gap_db = 10.0 * $log10(gap_re * gap_re + gap_im * gap_im);
    checks++;
    if ($abs(delay_gap) > DELAY_TOLERANCE || $abs(gain_gap_db) > GAIN_TOLERANCE_DB) begin
      misses++;
      $display("miss: %s at %.3g GHz, delay %.3f ps, gain %.4f dB off the equation",
               what, freq / 1.0e9, delay_gap * 1.0e12, gain_gap_db);
    end
  endtask

  initial begin
    int fd, k, f, code_read, fields;
    real mr, mi, er, ei, hr, hi, lr, li;

    // element by element: Icarus 12 refuses an assignment to a whole array
    frequencies[0] = 1.0e9;
    frequencies[1] = 1.75e9;
    frequencies[2] = 2.5e9;

    fd = $fopen(PARAMS, "r");
    if (fd == 0) $fatal(1, "romtau_allpass_tb: cannot open %s", PARAMS);
    for (k = 0; k < 8; k++) begin
      fields = $fscanf(fd, "%d %f %f %f %f %f\n", code_read, a[k], wz[k], wo[k], wp[k], q[k]);
      if (fields != 6 || code_read != k) $fatal(1, "romtau_allpass_tb: %s line %0d unreadable", PARAMS, k + 1);
    end
    $fclose(fd);

    // one cell, every code
    for (k = 0; k < 8; k++) begin
      single.codes[0] = k[2:0];
      foreach (frequencies[f]) begin
        single.measure(frequencies[f], mr, mi);
        equation(k, frequencies[f], er, ei);
        compare($sformatf("code %0d", k), frequencies[f], mr, mi, er, ei);
      end
    end

    // two cells in a chain add their delays with no extra sample between them
    pair.codes[0] = 3'd0;
    pair.codes[1] = 3'd7;
    foreach (frequencies[f]) begin
      pair.measure(frequencies[f], mr, mi);
      equation(0, frequencies[f], lr, li);
      equation(7, frequencies[f], hr, hi);
      multiply(lr, li, hr, hi, er, ei);
      compare("codes 0 and 7 in a chain", frequencies[f], mr, mi, er, ei);
    end

    if (misses != 0) $fatal(1, "romtau_allpass_tb: %0d of %0d checks missed", misses, checks);
    $display("romtau_allpass_tb: %0d checks passed", checks);
    $finish;
  end

endmodule
