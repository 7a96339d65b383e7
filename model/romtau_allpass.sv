`timescale 1ps/1fs

// One delay cell of the line as a real-number discrete-time model:
//
//   H(s) = a (1 - s/wz) / (1 + s/wo) / (1 + s/(q wp) + s^2/wp^2)
//
// wp and q are the all-pass pole as R_lin splits it into a pair (q below 0.5
// gives two real poles), wo is the cell's parasitic pole. Each delay code has
// its own set, read from PARAMS as eight lines of "code a wz wo wp q" with the
// frequencies in rad/s. The bilinear transform at FS maps s to
// 2 FS (1 - 1/z) / (1 + 1/z); clk must run at FS.

module romtau_allpass #(
  parameter PARAMS = "romtau_allpass.params",
  parameter real FS = 200.0e9
) (
  input  logic       clk,
  input  logic [2:0] code,
  input  real        x,
  output real        y
);

  localparam int CODES = 8;
  localparam real K = 2.0 * FS;

  real a [CODES];
  real wz [CODES];
  real wo [CODES];
  real wp [CODES];
  real q [CODES];

  // first-order section: a (1 - s/wz) / (1 + s/wo)
  real n0 [CODES], n1 [CODES], d0 [CODES], d1 [CODES];

  // second-order section: 1 / (1 + s/(q wp) + s^2/wp^2)
  real e0 [CODES], e1 [CODES], e2 [CODES];

  real x1, u, u1, u2, v1, v2;

  initial begin
    int fd, k, code_read, fields;
    real pole, damping;

    fd = $fopen(PARAMS, "r");
    if (fd == 0) $fatal(1, "romtau_allpass: cannot open %s", PARAMS);
    for (k = 0; k < CODES; k++) begin
      fields = $fscanf(fd, "%d %f %f %f %f %f\n", code_read, a[k], wz[k], wo[k], wp[k], q[k]);
      if (fields != 6 || code_read != k)
        $fatal(1, "romtau_allpass: line %0d of %s is not code %0d with five numbers", k + 1, PARAMS, k);
      if (!(wo[k] > 0.0 && wp[k] > 0.0 && q[k] > 0.0 && wz[k] != 0.0))
        $fatal(1, "romtau_allpass: code %0d has a pole outside the left half-plane or no zero", k);
    end
    $fclose(fd);

    for (k = 0; k < CODES; k++) begin
      n0[k] = a[k] * (1.0 - K / wz[k]);
      n1[k] = a[k] * (1.0 + K / wz[k]);
      d0[k] = 1.0 + K / wo[k];
      d1[k] = 1.0 - K / wo[k];

      pole = K / wp[k];
      damping = K / (q[k] * wp[k]);
      e0[k] = 1.0 + damping + pole * pole;
      e1[k] = 2.0 * (1.0 - pole * pole);
      e2[k] = 1.0 - damping + pole * pole;
    end

    x1 = 0.0;
    u1 = 0.0;
    u2 = 0.0;
    v1 = 0.0;
    v2 = 0.0;
  end

  // the output follows x within the sample, so a chain of cells adds no
  // register per cell; the state moves on at the clock edge
  always @(x, code, x1, u1, u2, v1, v2) begin
    u = (n0[code] * x + n1[code] * x1 - d1[code] * u1) / d0[code];
    y = (u + 2.0 * u1 + u2 - e1[code] * v1 - e2[code] * v2) / e0[code];
  end

  always @(posedge clk) begin
    x1 <= x;
    u1 <= u;
    u2 <= u1;
    v1 <= y;
    v2 <= v1;
  end

endmodule
