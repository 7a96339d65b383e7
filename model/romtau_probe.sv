`timescale 1ps/1fs

// A chain of CELLS model cells under a sine of unit amplitude. measure()
// returns the chain's complex response at one frequency, from the output over
// a whole number of periods once the start-up has died away.

// PARAMS is untyped because Icarus cannot bind a string parameter inside a
// generate block
module romtau_probe #(
  parameter int CELLS = 1,
  parameter PARAMS = "romtau_allpass.params",
  parameter real FS = 200.0e9
) ();

  localparam real STEP = 1.0e12 / FS;
  localparam real SETTLE = 10.0e-9;
  localparam real WINDOW = 20.0e-9;

  logic clk = 1'b0;
  logic [2:0] codes [CELLS];
  real x = 0.0;
  real y;

  always #(STEP / 2.0) clk = ~clk;

  genvar k;
  for (k = 0; k < CELLS; k++) begin : stage
    real out;
    if (k == 0) begin : first
      romtau_allpass #(.PARAMS(PARAMS), .FS(FS)) allpass (.clk(clk), .code(codes[k]), .x(x), .y(out));
    end else begin : next
      romtau_allpass #(.PARAMS(PARAMS), .FS(FS)) allpass (.clk(clk), .code(codes[k]), .x(stage[k - 1].out), .y(out));
    end
  end

  assign y = stage[CELLS - 1].out;

  // samples in a whole number of periods, at least WINDOW long
  function automatic int window_samples(real freq);
    real per_period, samples;
    int periods;
    per_period = FS / freq;
    for (periods = $rtoi(WINDOW * freq + 0.999999); periods < 100000; periods++) begin
      samples = periods * per_period;
      if ($abs(samples - $rtoi(samples + 0.5)) < 1.0e-6) return $rtoi(samples + 0.5);
    end
    return 0;
  endfunction

  // x moves on the falling edge, y is read on the rising edge
  task automatic measure(input real freq, output real re, output real im);
    int n, settle, samples;
    real phase, sum_sin, sum_cos;
    samples = window_samples(freq);
    if (samples == 0) $fatal(1, "romtau_probe: %g Hz has no whole number of periods in a window of samples", freq);
    settle = $rtoi(SETTLE * FS);
    sum_sin = 0.0;
    sum_cos = 0.0;
    for (n = 0; n < settle + samples; n++) begin
      phase = 2.0 * 3.141592653589793 * freq * n / FS;
      @(negedge clk) x = $sin(phase);
      @(posedge clk);
      if (n >= settle) begin
        sum_sin += y * $sin(phase);
        sum_cos += y * $cos(phase);
      end
    end
    @(negedge clk) x = 0.0;
    re = 2.0 * sum_sin / samples;
    im = 2.0 * sum_cos / samples;
  endtask

endmodule
