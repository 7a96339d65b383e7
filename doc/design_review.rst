Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
Each finding below was worked through with a concrete case, and the plan was
changed before the first circuit was drawn. A second review of the plan added
the finding R10, the review of the plan's second revision added R11 to
R15, the review of its third revision added R16 to R18, the review of
its fourth revision added R19 to R30, and R31 was found by a check of the rows
at the trimmed gain code. The last column names the test or run in this project that covers the
finding. A run named there is part of ``make test`` unless it says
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
     - delay bench prints every cell's output level against vbias
       (``cellN_level_mv``) and ``level_error_mv``; rows level and gain_trim.
   * - R3
     - R_lin lifts the gain with frequency. Without a low output pole it costs
       flatness at ss_hot and peaking at ff_cold.
     - high
     - R_lin and the output pole are sized together by one parametric sweep.
     - ``make sweep-rlin`` (all four corners; recorded in the design notes,
       not part of CI); rows delay_rms, gain_flatness, gain_peak.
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
       output, and a burst at the code edge that slips a plain unwrap);
       function_tt and function.
   * - R7
     - rb cc is 30 to 50 ns. A run that starts the tone before x0 settles reads
       a wrong delay.
     - medium
     - The tone starts at 1.2 us, after x0, vcancel and the level loop have
       settled, and the bench fails if x0 is more than 0.5 mV from vbias then
       or vtrim moved more than 0.5 mV in the 20 ns before.
     - function bench prints ``x0_settle_mv`` and ``vtrim_drift_mv``.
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
     - Superseded by R14: the canceller MSC takes its gate from vcancel, which
       is vbias at DC.
     - psrr bench at every corner; rows psrr_10m and psrr_500m.
   * - R11
     - With M1 = 2 M2 and a 1:1 mirror the low-pass current gain is 1.63 at tt,
       not 2, because M4's node keeps only gm4/(gm4 + gds4 + gds1) and M1 and
       M5 have less drain voltage than M2 and M4.
     - high
     - M5 is sized against M4 with the ratio loop holding the DC current
       gain; the cell uses M5 = 0.99 M4 because the cascoded loads (see the
       design notes) set the DC gain, not the mirror.
     - ``make ratio`` prints each cell's i5/i2 at 10 MHz from device gm on
       the schematic (not part of CI, recorded in the design notes).
   * - R12
     - The low-pass current gain moves with the corner (1.31 at ss_cold, 1.88
       at ff_cold for a fixed sizing), so the line gain moves -11 to +8 dB.
     - high
     - The ratio loop: romtau_level holds the line output at vbias through
       M4R; M2 and every load on out are cascoded from vcas, and every DC load
       is referenced to vbias. The residual spread is open (see gain_trim in
       signoff/pending).
     - rows level, level_mismatch and loop_stability; gain_trim at every
       corner; ``make ratio``.
   * - R13
     - A level loop acting through an NMOS sink would have to source current
       at ss_cold.
     - high
     - No sink sets the level. The actuator was M4R in the second revision;
       in the third it is the PMOS trim source MT, which sources current into
       out (see R18).
     - delay bench prints ``vtrim_v`` at every corner; row level.
   * - R14
     - One sink cannot both set the level and cancel supply ripple, and a
       5 MHz coupling corner leaves 0.45 of the injection at 10 MHz.
     - high
     - A separate canceller MSC gated by vcancel (vbias through 175 kohm of
       rppd, 1 pf to vdd, corner 0.75 to 0.9 MHz). Cc of the level amplifier
       goes to vdd.
     - psrr bench prints each cell's supply gain; rows psrr_10m and
       psrr_500m.
   * - R15
     - One cell with its real load reads about 84 ps at D = 0 and tt, and its
       output pole sits near 4 GHz, so the plan's 5 to 7 GHz pole is out of
       reach.
     - medium
     - D = 0 is budgeted at the measured value, and R_lin is sized by the
       sweep at all four corners; the bandwidth extension on M3 is not used.
     - codes bench prints each cell's D = 0 and D = 7 delay; ``make
       sweep-rlin`` at all four corners (recorded in the design notes).
   * - R16
     - With M4R's gate on a bias that stands still against vss, M4's drain is
       held while its source follows vdd, and M4R's gate capacitance ties dm
       to vss. Each cell passes -0.10 to -0.12 of the ripple at 10 MHz at tt
       and the ss corners but -0.02 at ff_cold, a spread that no single
       canceller covers, and a lead canceller whose RC follows the passive
       corners cannot mend it.
     - high
     - vcasp takes its DC level from a replica and follows vdd above about
       1 MHz (0.5 um by 80 um of rppd into 5 pF to vdd in romtau_inbias), as
       vcancel does. MSC is re-sized for the new cell, and the lead canceller
       MSL under M3C takes the quadrature part at 500 MHz.
     - psrr bench at every corner, rows psrr_10m and psrr_500m, with each
       cell's own supply gain; function bench from power-up, because vcasp
       starts near vdd as vcancel does.
   * - R17
     - k is not set by geometry alone: at the ss corners M4R is a saturated
       cascode, so its gate sets M4's drain and, through DIBL, gm4 against
       gm5, about 0.6 % of k for 10 mV of gate, and the well tie moves k a
       further 2.7 % through the body effect.
     - high
     - M4R's well stays on its source dm. vcasp is vbias less the VSG of a
       PMOS replica of M4R at its current density with its well on its own
       source, whose source sits on a copy of vbias (MNVCOPY); M5's width is
       set for k = 2.00 at tt.
     - ``make ratio`` prints each cell's k at 10 MHz at the four corners from
       device gm on the schematic (not part of CI, recorded in the design
       notes); a sweep of vcasp by +-30 mV at ss_cold is recorded in the
       design notes.
   * - R18
     - The level amplifier lowered its output when out rose, which suited
       M4R. The trim source MT is a PMOS into out, so a rise of out must raise
       vtrim; reused unchanged, the loop's feedback would be positive, and the
       planted fault that swaps the amplifier's inputs would be the working
       circuit.
     - high
     - romtau_level's sense is reversed for vtrim (its output stage copies
       the sense side), and the planted fault is redrawn against the new
       polarity.
     - rows level, level_mismatch and loop_stability at every corner; the
       planted fault tests/faults/swapped_level_inputs.patch fails the row
       level in the faults check.
   * - R19
     - A master ring of two cells closed by an inverting stage does not track
       the line: fm times the line's delay spreads 36 % over the corners, and
       3.6 % with an ideal limiter, because the ring's cells swing far outside
       their small-signal range at a gain code of their own.
     - high
     - The master's form is to be chosen by a prototype at every corner with
       1 % as its gate, its cells kept in their small-signal range at the
       line's gain code.
     - Not covered: the tracking loop is not built yet.
   * - R20
     - A successive-approximation search with windows that double from one
       reference period decides its coarse bits by the reference's phase and
       cannot undo a wrong decision; 43 to 98 % of modelled calibrations end
       outside 2 %.
     - high
     - Every decision counts a full window of 32 or more reference periods,
       with redundancy, or a proportional update that locks within one count.
     - Not covered: the tracking loop is not built yet.
   * - R21
     - The line's own delay spreads with a sigma of 2.5 % (ss_cold) and 3.8 %
       (ff_cold) over mismatch samples, more than its tuning range at ff_cold,
       and vbias's replica alone moves it 0.36 to 0.53 % a mV. No master-slave
       loop removes a slave's own error.
     - high
     - The line's spread is cut, the replica first; the master is to share
       the line's replica nodes and hold its own level.
     - row delay_spread (sigma over mean of delay_ps over 30 samples at tt,
       ss_cold and ff_cold); the contributors by block are recorded in the
       design notes. The master's part is not covered: the tracking loop is
       not built yet.
   * - R22
     - Delay follows current only as I^-0.32 to I^-0.35 at the slow corners,
       so the planned DAC's top codes barely move the delay there, and at 85 C
       and 1.32 V the line needs about 1.19 of iref. A railed code still
       asserts locked, and a missing reference hangs the search.
     - high
     - The DAC's range is budgeted in delay, the target leaves four codes at
       either end everywhere, a railed code withholds locked, and the control
       logic runs on ref.
     - Not covered: the tracking loop is not built yet.
   * - R23
     - A calibration at power-up or wake-up decides before the biases settle.
     - high
     - The search waits a settling delay counted in reference periods.
     - Not covered: the tracking loop is not built yet. The line's own
       settling from power-up is shown by the function bench, which starts its
       tone 1.6 us after the supply.
   * - R24
     - cal stops the clock of the logic that must see it fall, so a falling
       cal is never seen and a synchronous reset has no clock.
     - high
     - The control logic runs on ref; only the counter runs on the master's
       divided clock, enabled through a synchroniser.
     - Not covered: the tracking loop is not built yet.
   * - R25
     - A transistor-level lock of the extracted line takes one to four hours
       of CPU a corner.
     - high
     - Short transistor runs, a fitted model of the master and the logic in
       Icarus; long records are make targets.
     - Not covered: the tracking loop is not built yet.
   * - R26
     - A bank wide enough for 100 ps of range at ff_cold costs RMS error and
       flatness at ss_hot, and extraction adds to both.
     - medium
     - Bank and R_lin are to be sized together on the extracted cell.
     - Not covered yet: the bank is unchanged in this revision, and the codes
       and beam benches report today's range.
   * - R27
     - Long-channel NMOS mirrors leak most at ss_hot; with no standby mode the
       IP cannot meet a standby current.
     - medium
     - A standby pin turns every current off and holds the long mirrors'
       drains at their sources.
     - Not covered yet: the standby mode is not built. The regulator's pass
       device is the natural switch of that mode.
   * - R28
     - At ff_cold k drifts with current and the tuner had no code left (G =
       0), so tracking would push the trim past 0.5 dB.
     - medium
     - The tuner's fixed part is centred with codes on both sides.
     - trim bench at every corner: the corners choose G = 2 (ss_hot) to 4
       (ff_cold) at their nominal current, with codes on both sides. Tracking itself is not covered: the loop is not built yet.
   * - R29
     - Above about 1.2 V d4 lies above the output level, so M4R and the
       cascodes leave saturation, and the line's delay at tt moves 10 % from
       1.2 to 1.32 V. Below that point it still moves through M1's DIBL.
     - high
     - Every block runs from the rail vreg of romtau_reg, which sits at the
       output level plus the overdrive of a PMOS pair at M5's density plus a
       fixed I R, so the cells see one operating point from 1.08 to 1.32 V.
     - row delay_supply on the supply bench (the delay at 1.08, 1.2 and
       1.32 V at each corner's process and temperature); row reg_stability;
       ``make crossed`` at 85 C and 1.32 V.
   * - R30
     - At ff, 85 C and 1.32 V with best-case passives the extracted line
       missed flatness, trim and both supply-rejection rows, and no locked
       corner judged that point.
     - high
     - The lock gains the corner ff_hot; the regulated rail removes the
       stack's collapse there.
     - every row at ff_hot.
   * - R31
     - Rows read at G = 4 missed ss_hot's trimmed G = 2 (flatness 1.57 dB);
       romtau_load 8 to 14 % light.
     - high
     - MT feeds dl, raising out's pole; load wiring added.
     - trimmed-code rows; row load_match.
