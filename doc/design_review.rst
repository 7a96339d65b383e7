Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
Each finding below was worked through with a concrete case, and the plan was
changed before the first circuit was drawn. A second review of the plan added
the finding R10. The last column names the test or run in this project that
covers the finding. A run named there is part of ``make test`` unless it says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Supply ripple reaches the output through channel-length modulation.
       d4 follows vdd through the M4 diode, so M1's VDS and M5's VSD move with
       it, and the four DC-coupled cells add their shares. With gm/gds of 20 to
       30 the line gives 2 to 8 dB at ss_cold against 15 dB.
     - high
     - Supply gain per cell is a budget line (0.044 limit). A sink on the
       output whose gate carries the supply ripple takes the excess current.
     - psrr bench, rows psrr_10m and psrr_500m at every corner. The bench
       prints each cell's own supply gain (``cellN_supply_gain_10m``), the
       cell's output ripple less its signal gain times its input ripple.
   * - R2
     - The same asymmetry at DC, vdd - VSG4 - Vin, shifts each cell's output
       level and gain. The shift adds along the line.
     - high
     - Every device keeps its saturation margin at cell 4's level, and the
       trim range includes the gain spread.
     - delay bench prints every cell's output level (``level_cellN_v``);
       gain_trim at every corner.
   * - R3
     - R_lin lifts the gain with frequency. Without a low output pole it costs
       flatness at ss_hot and peaking at ff_cold.
     - high
     - R_lin and the output pole are sized together by one parametric sweep.
     - ``make sweep-rlin`` (ss_hot, ff_cold and tt; recorded in the design
       notes, not part of CI); rows delay_rms, gain_flatness, gain_peak.
   * - R4
     - Capacitance that no code removes sets a D = 0 delay of about 3/(pi fT)
       of M4, so the steering range shrinks.
     - high
     - D = 0 delay and the range are budgeted from M4's fT and reported.
     - codes bench prints each cell's delay at D = 0 and D = 7
       (``cellN_delay_d0_ps``, ``cellN_delay_d7_ps``).
   * - R5
     - The tuner only raises gain. With its fixed part cancelling the typical
       loss, tt sits at G = 0 and ff_cold cannot be trimmed down.
     - medium
     - The fixed part puts tt between G = 3 and 4.
     - trim bench prints the chosen code (``trim_code``) and the gain at every
       code; gain_trim and gain_trim_mismatch.
   * - R6
     - One tone fixes delay only modulo 571 ps, and the line's delay passes
       half a period, so a plain phase measure folds it.
     - high
     - The function bench takes the whole-period count from the tone's
       envelope, follows the lag through the code edge, and fails when it
       differs from an AC run in the same deck by more than 5 ps.
     - tests/test_tone.py (delays of 300 ps and 760 ps, swapped input and
       output); function_tt and function.
   * - R7
     - rb cc is 30 to 50 ns. A run that starts the tone before x0 settles reads
       a wrong delay.
     - medium
     - The tone starts at 440 ns, and the bench fails if x0 or vsink is more
       than 0.5 mV from vbias then.
     - function bench prints ``x0_settle_mv`` and ``vsink_settle_mv``.
   * - R8
     - The gain_peak row is per cell, but a line reading of four equal cells
       shows four times the peak.
     - medium
     - Per-cell figures use the cell's own nets.
     - tests/test_measure.py (a single-cell peak of 0.8 dB, and the same cell
       four times reading 3.2 dB); gain_peak.
   * - R9
     - Noise at 2 GHz at ss_hot is close to the 18 nV/rtHz row, and a poly
       resistor model that makes no noise would hide R_lin's share.
     - medium
     - Noise is budgeted with the R_lin term.
     - noise bench prints ``rppd_noise_ratio`` for a bare rppd in .noise and
       fails outside 0.8 to 1.25; row noise at every corner.
   * - R10
     - The sink meant to rescue supply rejection has its gate on M4's gate. Its
       VGS is vdd - VSG4, which is 0.33 V at ss_cold, 0.39 V below vbias, so it
       is off where it is needed, and 0.66 V (strongly on) at ff_cold. Shown by
       an operating point of the delay bench at both corners.
     - high
     - The sink (MSKA) takes its gate from vsink, which is vbias at DC through
       a 30 kohm rppd and is coupled to vdd by 1 pF of cap_cmim, a 5 MHz
       corner. Its size for cancellation at ss_cold is still open.
     - row sink_on of the project's own configuration: the psrr bench prints
       the drain current of MSKA in each cell at every corner, at least
       10 uA. The function bench checks vsink's settling.
