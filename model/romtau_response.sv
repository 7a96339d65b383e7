`timescale 1ps/1fs

// Complex response of a chain of model cells at one frequency, for the
// benches: +freq=HZ +code0=D ... one code per cell, with the parameters
// in romtau_allpass.params of the folder that it runs in.

module romtau_response #(
  parameter int CELLS = 1
) ();

  real freq, re, im;
  int k, code;

  romtau_probe #(.CELLS(CELLS)) probe ();

  initial begin
    if (!$value$plusargs("freq=%f", freq) || !(freq > 0.0)) $fatal(1, "romtau_response: no +freq");
    for (k = 0; k < CELLS; k++) begin
      if (!$value$plusargs($sformatf("code%0d=%%d", k), code) || code < 0 || code > 7)
        $fatal(1, "romtau_response: no +code%0d between 0 and 7", k);
      probe.codes[k] = code[2:0];
    end
    probe.measure(freq, re, im);
    $display("response %0d %.9e %.9e %.9e", CELLS, freq, re, im);
    $finish;
  end

endmodule
