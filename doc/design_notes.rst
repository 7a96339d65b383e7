Design notes
============

Each note records a failure met while the first cut was designed, with its
cause and the fix or the reason that it is still open. Figures name the run
that made them. "Prototype" runs used plain ngspice decks with ideal bias
stand-ins and are not kept in the project. "Signoff run" means
``signoff run signoff/romtau.toml`` on the schematic netlists, 2026-12-19.

D = 0 delay is twice the plan's budget
--------------------------------------

The plan budgets 40 to 50 ps a cell at D = 0 and tt. The codes bench of the
signoff run gives 115 to 121 ps (93 to 79 ps at ff_cold). The sg13_lv models
carry 0.44 to 0.47 fF/um of gate overlap capacitance on each side, so M4, M5,
M5F and M5's Miller term (its drain swings about as far as its gate) put
about 200 fF on d4 before the bank is added. The output node adds about
250 fF with M5's drain, the next cell's input and the sinks, so the output
pole sits near 5 GHz and adds about 25 ps a cell.

The line still meets the 200 ps row at D = 0 at every corner where it works,
so the bank is kept small (seven 2.4 um units, about 24 ps a cell at tt). The
cost is delay error, because the all-pass pole falls to about 2.8 GHz at tt.
This is open under the delay_rms row.

M5 needs 2.4 times M4, not 2
----------------------------

The M4 diode's node conductance is gm4 + gds4 + gds1, so with gm/gds near 15
at L = 0.13 um the mirror loses about 10 %. With M5 at 2 times M4 the
low-pass path carried less than twice the unity path, the zero moved to half
the pole frequency, and the prototype line read 100 ps of extra delay and a
gain that rose 1 dB over the band. M5 is 2.4 times M4, and the surplus DC
current (0.4 I) is taken by the sinks MSKA and MSKB, together 0.16 times
M2's width. Every M3E and M3F sink is 1.16 times its M2E or M2F partner.
Both shares of the M5 surplus were found by simulation at tt.

Output level walks along the line and collapses at the ss corners
---------------------------------------------------------------------

The delay bench of the signoff run prints each cell's output level:

.. list-table::
   :header-rows: 1

   * - corner
     - x0 (V)
     - cell 1
     - cell 2
     - cell 3
     - cell 4
   * - tt
     - 0.659
     - 0.653
     - 0.647
     - 0.641
     - 0.635
   * - ff_cold
     - 0.630
     - 0.668
     - 0.705
     - 0.739
     - 0.768
   * - ss_hot
     - 0.683
     - 0.623
     - 0.557
     - 0.433
     - 0.047
   * - ss_cold
     - 0.723
     - 0.646
     - 0.530
     - 0.070
     - 0.000

The cause is the asymmetry of the review's R2. An operating point of the
delay bench deck at ss_cold, with g4 printed, puts cell 1's d4 at 0.33 V
while its input is at 0.72 V, so M1 is near the edge of saturation, and M5
has 0.43 V across it against 0.75 V on M4. M5 then delivers less than its 2.4
ratio, the surplus that the fixed-gate sinks expect is missing, and M3
starves. The output level falls, the next cell sees a lower input, and the
error grows from cell to cell until cell 4 is off. At ff_cold the same
asymmetry has the other sign and the level rises 35 mV a cell.

No fixed sizing holds all four corners, because the sinks pull a fixed
current while M5's surplus depends on vdd - VSG4 - Vin. The fix being
studied is a slow loop that sets vsink (the gate of MSKA, and MSKB with it)
so that the output level of the line equals vbias. It adds a feedback
amplifier, which the plan has none of, so it goes through the design review
first. Until then the corner rows stay open.

Gain tuner had a third of its step
----------------------------------

In the prototype the line's gain moved only 1.8 dB over the eight gain
codes instead of about 5 dB. The PMOS source switches over M5E were as wide
as the devices, so M5E lost current to their drop, and because the net
signal of a cell is the difference of twice M2's signal and M2's signal, a
small loss in M5E removes most of the step. M3E, at the width of M2E, also
left the M5E surplus to M3, so the level moved with the code. The switches
are now four times their devices and M3E is 1.16 times M2E. The trim bench of
the signoff run reads 0.48 to 0.63 dB a line step at tt, 0.12 to 0.16 dB a
cell.

rppd bodies floated inside the subcircuits
------------------------------------------

The kit's rppd symbol puts the body on sub!. In a subcircuit netlist that
name is local, so every instance had its own floating body node, every
operating point reported a singular matrix, and gmin stepping moved the DC
levels by a few millivolts with the delay code. Every rppd now has its body
on vss.

Coupling capacitor and tone start
---------------------------------

The rb cc corner is set by everything in series with cc: rb, the filter
resistor, the replica's 1/gm and the source, about 3.7 kohm. With the planned
15 pF the corner was 2.9 MHz and the settling slow, so cc is 9.8 pF (4.7 MHz
at tt, 5.8 MHz at ff_cold, where it adds 0.9 ps at 1 GHz). x0 reaches 0.5 mV
of vbias at 295 ns at tt and 360 ns at ss_hot, and vsink at 320 and 392 ns.
The function bench starts its tone at 440 ns.

Whole-period count of the function bench
----------------------------------------

The plan's function bench reads the D = 0 delay before the code edge, where
it was to be well under half a period. At 471 ps (tt) it is not, so the
bench takes the whole-period count from the arrival of the tone's envelope
instead. That holds while the envelope (group) delay and the phase delay
differ by less than half a period: 139 ps at tt and 120 ps at ff_cold in the
signoff run. In the collapsed line at ss_hot they differ by 395 ps, the count
is one period off, and the bench fails on its comparison with the AC run, as
it must.

Fixed gain part
---------------

With the fixed part at 0.3 times M2, tt trimmed to G = 2, and one mismatch
sample of 30 needed a code below 0 (0.59 dB left after trim). At 0.24 times
M2 tt moved to G = 5. At 0.27 times M2 the trim bench of the signoff run
picks G = 3 at tt (0.22 dB), and the 30 samples pick codes between 1 and 6,
with 0.31 dB left at worst.

R_lin sweep
-----------

``make sweep-rlin`` sweeps the R_lin rppd (1 um wide) at ss_hot, ff_cold and
tt, with D = 7 and G = 4 in every cell. Its run of 2026-12-19 gave:

.. list-table::
   :header-rows: 1

   * - R_lin (ohm)
     - RMS error tt (ps)
     - flatness tt (dB)
     - RMS error ff_cold (ps)
     - flatness ff_cold (dB)
     - cell peak ff_cold, D = 7 / D = 0 (dB)
   * - 199
     - 25.3
     - 1.25
     - 8.5
     - 0.07
     - 0.03 / 0.21
   * - 328
     - 25.3
     - 0.68
     - 8.2
     - 0.59
     - 0.06 / 0.14
   * - 587
     - 25.4
     - 0.50
     - 7.4
     - 1.48
     - 0.22 / 0.04
   * - 845
     - 26.5
     - 0.77
     - 6.9
     - 1.93
     - 0.22 / 0.01
   * - 1362
     - 33.5
     - 1.78
     - 8.4
     - 1.94
     - 0.08 / 0.02
   * - 2138
     - 54.1
     - 3.47
     - 18.3
     - 1.34
     - 0.01 / 0.20

The ss_hot rows of the sweep are not usable, because the line collapses
there (RMS error 94 to 229 ps). R_lin does not lower the delay error at tt:
the error comes from the low all-pass pole, not from the curvature that R_lin
corrects, and R_lin adds delay. R_lin stays at 328 ohm (l = 1 um), where
flatness is balanced between tt and ff_cold and peaking is under 0.2 dB.
The sweep must be repeated once the ss corners work.

Supply rejection
----------------

The psrr bench of the signoff run prints each cell's own supply gain: 0.20 to
0.25 at tt and 0.16 to 0.26 at ff_cold, against the 0.044 budget. This is
R1 of the design review as predicted. MSKA carries the ripple on vsink, but
it is sized for its share of the M5 surplus (1.6 um) and its gm is about a
quarter of 2 gds1 + gds5. Sizing it for cancellation needs the ss corners to
work first, so psrr_10m and psrr_500m stay open.

Cell current above the plan's budget
------------------------------------

The plan allows at most 2.05 mA a cell. An operating point of the delay
bench deck at tt, summing the drain currents of M4, M5, M5F and M5E in each
cell, gives 2.27, 2.17, 2.07 and 1.97 mA for cells 1 to 4 at G = 3, and 2.46
to 2.24 mA at G = 7, because M5 is 2.4 times M4 and the fixed gain part is
0.27 times the core. The power row still holds (13.06 mW at G = 7 against 14 mW).

R_lin length in the LVS netlist
-------------------------------

R_lin's length is the subcircuit parameter rlin_l, so that the sweep can
change it with alterparam. The kit's rppd lvs_format writes an expression for
the value that cannot be evaluated from a parameter, so the LVS netlist of the
drawn cell will need a literal length.
