Design notes
============

Each note records a failure met while the line was designed, with its cause
and the fix or the reason that it is still open. Figures name the run that
made them. "Prototype" runs are plain ngspice decks made from a signoff run's
own deck and netlists with one element changed, or with ideal bias stand-ins;
they are not kept in the project. "Signoff sim" means ``signoff sim
signoff/romtau.toml BENCH --corner C --samples 0`` of 2026-12-19 to
2026-12-21, on the schematic netlists unless it says extracted or names its
samples. "Whole run"
means the last whole ``signoff run signoff/romtau.toml`` named in README.md,
with the delay cell extracted (capacitance only) and the other blocks from
their schematics. In the fourth revision's notes, signoff sim runs use the
extracted cell unless they say schematic.

Fourth revision
---------------

The fourth revision runs the whole IP from a regulated rail vreg, made from
vdd by the new block romtau_reg, so that the cells keep one operating point
from 1.08 to 1.32 V. The replica biases of vcas and vcasp are re-centred, M5 is
widened to match, and the fifth locked corner ff_hot (ff, 1.32 V, 85 C,
best-case passives) is judged by every row.

The stack above 1.2 V
~~~~~~~~~~~~~~~~~~~~~

d4 is M4's gate level, vdd less M4's VSG, so it follows vdd, while the output
level is held at vbias, which stands still against vss. vcasp puts M4's drain
dm at the output level, so M4R keeps a source-drain voltage of out - d4 only
while vdd stays below about vbias + VSG4 - VDsat(M4R). At tt, 27 C and 1.32 V
d4 reads 0.665 V against 0.646 V on out, M4R sits 150 mV inside triode and
M2C and M3C 93 mV (``vds - vdss`` of the operating point, schematic, prototype
decks of the delay bench at 1.08, 1.2 and 1.32 V on each corner's process and
temperature). Below that point the delay still moves with vdd, because d4 is
M1's drain and vcas puts M2's drain at d4's level: at ss_cold M1's current
rises 7 % for 80 mV of d4, an Early voltage near 1.3 V, and the line's delay
falls 0.065 % a mV. The schematic line at D = 7 read:

.. list-table::
   :header-rows: 1

   * - process and temperature
     - 1.08 V (ps)
     - 1.2 V (ps)
     - 1.32 V (ps)
   * - tt, 27 C
     - 412.9
     - 411.1
     - 453.1
   * - ss, -20 C
     - 422.3
     - 393.6
     - 382.7
   * - ss, 85 C
     - 456.7
     - 435.2
     - 451.5
   * - ff, -20 C
     - 381.4
     - 413.6
     - 454.6
   * - ff, 85 C
     - 450.2
     - 484.1
     - 497.2

No choice of widths holds the stack over the range: M5 needs vdd - vbias of
VDsat5 + 80 mV at 1.08 V, and M4R needs vbias above vdd - VSG4 + VDsat(M4R)
at 1.32 V, which leaves about 30 mV of supply between the two limits. Referring
vcasp to d4 instead keeps M4R saturated but gives M4 less source-drain voltage
than M5, which moves k by several percent through DIBL. The cells' supply is
therefore held instead of their biases moved. A prototype with an ideal
regulator in place of vdd, vreg = min(vdd - 10 mV, vbias + Vm), held the
delay within 0.1 % from 1.08 to 1.32 V wherever it regulated, and the
extracted line at ff_hot read 1.35 dB of flatness and 5.9 ps of RMS error
against 2.05 dB and 9.2 ps at 1.32 V.

The regulator's target
~~~~~~~~~~~~~~~~~~~~~~

vreg sets M5's and M4's source-drain voltage above the output level, so the
target is written as vreg = vbias + Vm. Vm must give M5 its saturation voltage
plus 80 mV at every corner (0.29 V at ss_cold to 0.35 V at ff_hot, where
VDsat5 is 0.27 V) and must stay low enough that ss_cold and ss_hot still
regulate at vdd = 1.08 V (at most about 0.37 V at ss_cold). Vm = I R from the
reference current and rppd moves +9 % at the slow and -10 % at the fast
corners, the wrong way for both limits, and missed one of them by 25 mV at
every nominal value. Vm is therefore the difference of two PMOS VSGs at L =
0.13 um, a diode at about 40 uA/um less a follower at about 2 uA/um, which
tracks M5's saturation voltage over process and temperature (0.252 V at
ff_cold to 0.294 V at ss_hot, prototype of the pair alone), plus 88 mV of I R.
That leaves about 10 mV of room on either side of the limits at the worst
corners.

The regulator
~~~~~~~~~~~~~

romtau_reg is a PMOS pass device (4000/0.18 um) from vdd to vreg, driven by
an NMOS-input error amplifier that holds vfb = vreg - (VSG(MC) - VSG(MD)) -
I R at a replica of the cells' input level. A current-buffer capacitor (MCC,
about 1 pF) splits the output pole from the gate pole, a second one from vdd
(MCV, about 3.4 pF) feeds ripple forward so that the pass device's output
conductance is cancelled near 10 MHz, and about 28 pF of PMOS gate from the
pass gate to vdd holds its VSG at 500 MHz. The rail carries 14.4 pF of
cap_cmim besides the line's own 20 pF. A standalone first cut of the block
(load 8 to 13 mA with 7 mS of slope) held vreg within 8 mV of each corner's
target with 10 to 13 mV of dropout at 12 mA and 1.08 V, and read 64 to 70
degrees of phase margin over every corner, supply and load; its start-up at
the ss corners, where the pass device sits in triode at 1.08 V, takes 0.85
to 1.07 us.

The first wiring took the amplifier's reference from vbias. vbias is the
replica's gate, and the replica's current comes from romtau_bias's PMOS
mirror, which sits on vreg, so vbias followed the rail by 1.6 % and closed a
positive loop of gain 6.7 around the regulator. The regulator still held the
rail, but every operating point needed source stepping (26 s instead of 6 s
at tt), and a loop broken only at the sense pin read -180 degrees at low
frequency. The regulator now holds its own replica of the input level
(MRREP, the cells' density, fed with 125 uA from vdd through an L = 2 um
mirror), so no path runs from the rail back to its reference. The reg bench
measures the return ratio by voltage and current injection at the
regulator's output (Middlebrook's double injection), which every path from
the rail back to the regulator passes through.

Replica offsets of vcas and vcasp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the rail in place, M2 and M3 kept only 44 mV beyond saturation at
ff_hot, because vcas put d2 79 to 97 mV under d4: MPREP ran at 1.6 times M4's
current density and MNCAS's VGS sat 34 mV under M2C's. vcasp put dm 12 to 22
mV above out, so M4 had less source-drain voltage than M5. MPREP is now
5.2 um (M4's density at the 84 uA it carries), MNCAS 1 um (d2 31 mV under
d4 at tt) and MPCASP 2.4 um (dm within 5 mV of out over the corners). With M2
at d4's level less 31 mV, k fell to 1.92, so M5 is 52.9 um, 1.02 of M4, which
reads k = 2.00 to 2.02 at the five corners (prototype with an ideal rail,
schematic). Every signal device then keeps at least 86 mV beyond saturation
at every corner; M4R and the cascodes sit at the edge of saturation at
ff_hot (18 to 24 mV inside and outside).

The wider M5 made the drawn cell fail DRC and LVS: the row's end dummies took
the width of the outer finger (M4's 3.25 um), so their gate straps stopped
short of M5's far edge and left two floating gates. Dummies now take the
widest finger's width.

k and the margins on the rail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the final sizes, cell 4's signal devices keep 145 to 150 mV (M1), 98 to
123 mV (M2), 93 to 119 mV (M3), 100 to 126 mV (M4) and 106 to 128 mV (M5)
beyond saturation over the five corners (``make ratio``, schematic,
2026-12-20). The ``make ratio`` probe reads k at 10 MHz from M5's gate-source
swing and device gm: 1.90 (tt), 1.96 (ss_cold), 1.92 (ss_hot), 1.98 to 2.00
(ff_cold) and 1.90 to 1.92 (ff_hot). At 10 MHz the rail still carries the
line's own signal current through the regulator's output impedance, so M5's
source-drain swing adds to its current, and the probe's first form, which took
v(g4) against an AC ground, read 4.0 to 4.3 at tt. With the rail held still by 1 F
in a prototype of the same decks, each cell reads 1.997 to 2.000 (tt), 1.993
(ss_cold), 1.975 (ss_hot), 2.023 to 2.025 (ff_cold) and 2.010 to 2.014
(ff_hot), within 1.3 % of 2. In the band the rail's 34 pF hold it to a few
ohms.

The level loop on the rail
~~~~~~~~~~~~~~~~~~~~~~~~~~

With the rail in place the level loop's phase margin fell to 40 to 48 degrees
at tt and the ff corners, against 75 with an ideal rail. The four trim
sources draw their current from vreg, whose impedance is 30 to 60 ohm at a few
megahertz where the regulator's loop gain is small, and vtrim's Cc goes to
the rail, so an injection at the trim gates came back through the rail onto
vtrim (0.35 V/V of vreg at 4 to 7 MHz). Lowering the level loop's bandwidth to
2 to 3 MHz restores the margin: a larger Cc (60 um square) gave 60 degrees,
and a third of the output stage's copy gave 67 degrees with no area, but
vtrim then slewed at 0.5 V/us from power-up and had not settled 1.6 us after
it at ss_cold. The amplifier now has a 2 um pair and 1/11 output copies,
which give 64 to 75 degrees at 1.4 to 3.4 MHz and about 1 V/us of slew, and
vtrim settles 1.2 us after power-up at ss_cold. The function bench starts its
tone 1.6 us after the supply.

Supply rejection in dropout
~~~~~~~~~~~~~~~~~~~~~~~~~~~

While it regulates, the rail passes -24 to -42 dB of vdd's ripple, so tt and
the ff corners read 33 to 43 dB at 10 MHz. At vdd = 1.08 V the ss corners run
in dropout, vreg follows vdd (0.92 of it at 10 MHz at ss_cold), and each cell
passed 0.055 of the ripple at 10 MHz, 13.1 and 13.8 dB for the line at
ss_cold and ss_hot, because the new operating point has less source-drain
voltage on M5. MSC of 2.45 um left +0.053 in phase; 3.2, 3.4 and 3.8 um left
+0.012, +0.001 and -0.022 at ss_cold (prototype on the extracted cell). MSC is
3.3 um.

Tuner centring
~~~~~~~~~~~~~~

On the rail the line gain at G = 4 spreads 1.7 dB over the five corners
(-2.26 dB at ss_hot to -0.55 dB at ff_cold, whole run before the change
below), against 3.5 dB at the four corners of the third revision, because
every corner now works at nearly one source-drain voltage. With M3 at 12.1 um
tt chose G = 2 and ss_hot G = 0 (0.15 dB), and one of the 30 samples at tt
needed more gain than G = 0 gives (0.77 dB after trim). M3 at 11.2 um raised
the line gain by 1.6 dB (tt at G = 5); M3 at 11.5 um put tt at G = 4,
ss_hot at 2 and ff_cold at 5 (signoff sim of the trim bench). The trim source's
move to dl raised the gain again, and M3 is now 12.4 um (next note).

Flatness at the trimmed gain code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The delay and codes benches read their D = 7 rows at G = 4, while the trim
bench chose G = 2 at ss_hot, 5 at ff_cold and 3 at ff_hot, so the flatness row
never saw the code that the gain row needs. With both benches running the trim
search first (``signoff sim`` of the delay bench, 2026-12-20, extracted cell),
ss_hot read 1.57 dB of flatness and 11.2 ps of RMS error at its G = 2, against
1.21 dB and 9.9 ps at G = 4. Scanned over the eight codes at ss_hot, the
flatness grew by 0.17 to 0.19 dB for each code down from 7 (0.73 dB) to 0
(1.96 dB), and a lower code is what ss_hot needs, because its unity path has
the least gm.

The tuner trims gain through the conductance on out, and out's pole moves with
it. A current injected at o2 (prototype, ss_hot) showed out at 3.55 to 3.75 mS
and about 217 fF at 1.75 GHz, a pole of 2.6 to 2.8 GHz from G = 2 to 4, so a
code's change of conductance moved the gain by 0.8 dB at 1 GHz but only by
0.42 dB at 2.5 GHz. The plan's output pole of 5 to 7 GHz at ss_hot was never
reached: four poles near 2.7 GHz carry about 60 ps of each cell's delay, and
R_lin's lift holds the band up against them.

The first change was the one built. The trim source MT, whose drain sat on
out, now feeds M3C's source dl. Every load current on out already passes M3C,
so the DC balance and the level loop's sense are unchanged, and MT's drain
capacitance and its share of the out wiring (about 25 fF of out's 195 fF on
the schematic at ss_hot) move to dl, a node at 1/gm of M3C. Out's pole at
ss_hot rose to 3.2 to 3.4 GHz at 186 fF (prototype on the redrawn cell). M3C
now carries 440 to 500 uA instead of 615 to 680 uA, which leaves M3 140 mV
beyond saturation at tt and ss_hot instead of 110 mV, and MT 260 to 430 mV
instead of 51 to 86 mV; M3C keeps 4 mV at ff_hot instead of 17 mV (prototype
of the make ratio decks, schematic, before MSL was narrowed). The line gain
rose by 1.6 to 1.9 dB, so M3 went from 11.5 to 12.4 um, and with less
capacitance on out the gain rose above 2 GHz at ff_cold: 0.87 dB of flatness
with R_lin at 0.92 um and a cell peak of 0.85 dB at ss_cold (signoff sim of
the delay and codes benches). R_lin at 0.88 um read 0.82 dB at ff_cold and
0.80 dB of cell peak in an earlier whole run (2026-12-20), and on the
schematic cell, which lacks the drawn cell's wiring, 1.53 dB and 1.11 dB. R_lin is 0.84 um, which balances
ss_hot's roll-off against ff_cold's lift. Scanned over all eight codes with
R_lin at 0.9 um, the flatness stayed within 1.01 dB at every corner
(prototype).

The redrawn cell read 17.4 and 18.3 dB of supply rejection at 500 MHz at
ss_cold and ss_hot, against 21.5 and 21.9 dB before: with MT's drain
capacitance on dl the lead canceller MSL took back too much in phase (a
residual of -0.10 + 0.09j of the ripple at ss_cold). MSL at 4.4 um instead of
5.5 um gives 20.4 to 20.7 dB at the slow corners and 38.7 dB or more at
10 MHz; a longer or shorter lead resistor was worse at the slow corners
(prototypes with RLEAD at 1.5 and 5 um). The narrower MSL raised the line gain
by about 0.3 dB.

romtau_load's input read 81 to 89 fF at 1.75 GHz against 94 to 99 fF for a
drawn cell's in the line (load bench), 8 to 14 % light: its schematic has the
cell's input devices but not their wiring (7.5 fF on the extracted cell's in)
nor the wiring's coupling to d4, d2 and out. The line now places romtau_load
as romtau_outload, with 11.1 fF to vss beside it, and the row load_match holds
the two within 2 % at every corner.

In the whole run at each corner's trimmed code (tt G = 3, ss_cold 3, ss_hot 2,
ff_cold 4, ff_hot 3) the flatness is at most 0.72 dB (ff_cold, 0.67 dB at
ss_hot), the RMS error at most 7.7 ps (ss_hot) and the cell peak at most
0.62 dB (ss_cold). Over the 30 samples of each mismatch run, each trimmed on
its own (G = 1 to 6), the flatness stays within 0.94 dB (ff_cold) and the RMS
error within 6.5 ps. The schematic cell still peaks 1.06 dB at ss_cold at
D = 0 (signoff sim, schematic), over the row, and reads 1.32 dB of flatness at
ff_cold, because it lacks about 23 fF of wiring on out, 27 fF on dl and 44 fF
on d4; the rows are judged on the drawn cell.

The search costs eight operating points a run. A reset re-reads the whole deck
(about 2 s), so the search alters the gain pins' sources in place. Source
stepping without gmin stepping found each operating point in a fifth of the
time at tt, but failed at some ss_cold samples, whose runs then fell back on a
transient operating point of several minutes; the benches keep ngspice's
default order.

Reading the rows at the trimmed code moved the listed delay spread, because
the trimmed code follows each sample's gain and the delay moves with the code
through out's pole. On the earlier extracted cell, with the same draws as the
listed figure, the 30 samples at ff_cold spread 2.26 % with each at its own
code (G = 2 to 7, 392 to 426 ps), against the listed 1.22 % at G = 4 (signoff
sim of the delay bench, 2026-12-20). The new cell's delay moves less with the
code (a fit over the samples at ff_cold gives 4.1 ps a code, against 6.4 ps),
and it reads 1.30 % (tt), 1.38 % (ss_cold) and 1.44 % (ff_cold) in the whole
run. The extracted netlist lists its devices in a new order after any change
to the layout, so every device draws afresh and each redraw gives a new set of
samples: with R_lin at 0.88 um the cell read 1.09, 1.14 and 1.27 % with MSL
at 5.5 um (signoff sim) and 1.28, 1.36 and 1.40 % with MSL at 4.4 um (the
earlier whole run), and a sigma from 30 samples has a standard error of about
13 %. The code's share, about 4 ps a code over
a sigma of 0.9 codes, is now a lever on the spread of its own. On
the schematic, whose device order the change leaves alone, the samples keep
their draws: at ff_cold the earlier cell read 1.65 % at G = 4 and 1.97 % at
its trimmed codes, the new cell 2.00 %. The row delay_spread stays open.

Delay spread over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~

The contributors were found by prototype runs of the delay bench's 30
samples with the kit's mismatch kept in one block at a time (the other
blocks nominal), on the third revision's netlists with an ideal rail
vreg = vbias + Vm in place of the regulator, at tt, ss_cold and ff_cold.
sigma over mean of the line's delay at D = 7:

.. list-table::
   :header-rows: 1

   * - mismatch in
     - tt
     - ss_cold
     - ff_cold
   * - every block
     - 2.63 %
     - 2.73 %
     - 2.92 %
   * - vbias's replica alone (vbias sigma 6.0 mV)
     - 2.43 %
     - 2.50 %
     - 2.5 %
   * - cell 1
     - 0.88 %
     - 0.87 %
     - 0.98 %
   * - cell 4
     - 0.64 %
     - 0.67 %
     - 0.72 %
   * - cell 2
     - 0.44 %
     - 0.46 %
     - 0.47 %
   * - cell 3
     - 0.28 %
     - 0.29 %
     - 0.30 %
   * - romtau_bias (vbias sigma 1.2 to 1.3 mV)
     - 0.47 %
     - 0.52 %
     - 0.57 %
   * - romtau_level
     - 0.36 %
     - 0.37 %
     - 0.40 %
   * - romtau_load, the rest of romtau_inbias
     - 0.03 %
     - 0.03 %
     - 0.03 %

Inside the four cells at tt, M1 gives 0.95 %, M2 0.51 %, M3 0.49 %, M5 0.35 %
and M4 0.27 %; the cancellers, the tuner, the cascodes and MT give 0.1 % or
less each. The cells' share works mostly through their output levels, which
set the next cell's current: only cell 4's level was held by the loop.

Three attempts, each judged by ``signoff sim signoff/romtau.toml delay
--corner tt,ss_cold,ff_cold`` with 30 samples on the line with its regulator
(extracted cell):

1. The replica became three strings of three stacked 8/0.13 um devices
   (9.4 um2 against 0.52 um2), fed with 219 uA by a third PMOS copy in
   romtau_bias, and the level loop senses the mean of o1, o2 and o3 through
   three 54 kohm rppd instead of cell 4's output: 0.0113 to 0.0127 (vbias
   sigma 2.0 mV).
2. The level amplifier at four times its area (pair 8/4 um, loads 2 um
   long): 0.0110 to 0.0127.
3. The nref mirrors of romtau_bias at four times their area (L = 4 um), with
   the regulator's own nref copies at the same length so that its target does
   not move: 0.0097 to 0.0113 (vbias sigma 1.8 mV); cell 3 weighted twice in
   the level sense: 0.0090 at tt and 0.0100 at ff_cold; three times: 0.0102 at
   ff_cold.

The third attempt is built. A fit of the samples at ff_cold to vbias and the
cells' output levels leaves 1.9 ps with vbias, 3.2 ps with o3, 1.3 to 1.5 ps
with o1 and o2 and 3.3 ps unexplained, each cell's own input devices, which
no bias block reaches. vbias's sigma stays at 1.8 mV against the 1.5 mV aimed
for, because romtau_bias's PMOS copies add about 1 mV to the replica's own.
Halving the cells' share needs four times the area of M1 and M2, which adds
capacitance at x0 and at every cell output. The row delay_spread stays open.

Supply and the crossed corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the rail the line's delay at D = 7 moves at most 1.08 % (ss_hot) from its
value at 1.2 V over 1.08 to 1.32 V (whole run, row delay_supply), against 8 %
at tt before. ``make crossed`` of 2026-12-21 (extracted cell, schematic
blocks, delay figures at each crossing's trimmed gain code):

.. list-table::
   :header-rows: 1

   * - crossing
     - gain code
     - delay at D = 7 (ps)
     - RMS error (ps)
     - flatness (dB)
     - level loop margin (deg)
     - change over supply
   * - tt, 85 C, 1.32 V
     - 3
     - 434.4
     - 6.71
     - 0.36
     - 71.5
     - 0.64 %
   * - ff, 85 C, 1.32 V, worst-case passives
     - 4
     - 434.0
     - 5.81
     - 0.33
     - 72.7
     - 0.24 %
   * - ff, 85 C, 1.08 V
     - 2
     - 428.4
     - 6.45
     - 0.50
     - 69.0
     - 0.35 %
   * - ff, 85 C, 1.08 V, worst-case passives
     - 4
     - 435.7
     - 5.93
     - 0.27
     - 71.5
     - 0.24 %
   * - ss, -20 C, 1.32 V
     - 4
     - 406.3
     - 5.81
     - 0.65
     - 68.7
     - 0.87 %
   * - ss, -20 C, 1.08 V, best-case passives
     - 2
     - 408.4
     - 6.08
     - 0.15
     - 63.8
     - 0.92 %
   * - ff, -20 C, 1.32 V, worst-case passives
     - 5
     - 390.7
     - 4.80
     - 1.01
     - 67.4
     - 0.54 %
   * - sf, -20 C, 1.08 V
     - 7
     - 383.2
     - 2.91
     - 0.86
     - 65.1
     - 0.79 %
   * - fs, -20 C, 1.08 V
     - 2
     - 429.5
     - 6.89
     - 0.23
     - 66.7
     - 0.77 %

The locked corners read 416.4 (tt), 416.4 (ss_cold), 460.0 (ss_hot), 381.7
(ff_cold) and 421.3 ps (ff_hot) in the whole run. The sf crossing trims to the
top code, G = 7, 0.23 dB from 0 dB, so it has no code left above it.

Third revision
--------------

The third revision takes the level loop off M4R. M4R becomes a cascode of M4
with its gate on vcasp, a replica bias from romtau_inbias, and the level is
held by a PMOS trim source MT on each cell's output whose gate vtrim is driven
by romtau_level. A lead canceller MSL takes the quadrature part of the supply
ripple at 500 MHz. Figures marked "whole run" in this section come from the
third revision's whole run of 2026-12-20 (extracted cell, its final sizes),
before the fourth revision; figures marked ``make ratio`` come from
that target on the schematic of 2026-12-20, and operating points from its
decks.

The low-pass gain is set by geometry
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With M4R's gate on vcasp and the level held by MT, k at 10 MHz follows the
widths of M5 against M4 and the drain voltages that vcasp and vcas set. A
prototype with ideal stand-ins for vcasp, vlead and the loop read 2.001, 1.981,
1.970 and 2.032 (tt, ss_cold, ss_hot, ff_cold) with M5 at 51.4 um and the
cascodes at 32 um. ff_cold read high because d4 lies above out there, so M4R
runs in triode and M4 has less source-drain voltage than M5. The final cell
(``make ratio``) reads:

.. list-table::
   :header-rows: 1

   * - corner
     - k at 10 MHz, cells 1 to 4
     - vtrim (V)
   * - tt
     - 1.999, 1.999, 1.999, 1.999
     - 0.531
   * - ss_cold
     - 1.994, 1.994, 1.994, 1.994
     - 0.355
   * - ss_hot
     - 1.993, 1.993, 1.992, 1.992
     - 0.374
   * - ff_cold
     - 2.014, 2.012, 2.010, 2.009
     - 0.750

Every cell is within 0.7 % of 2. M5 is 50.56 um, 0.97 of M4.

M4R's well stays on its own source dm, as built. With the well on vdd the body
effect would put vcasp near 0 V at the ss corners, where the replica's sink
cannot work.

vcasp and its sweep
~~~~~~~~~~~~~~~~~~~

vcasp is vbias less the VSG of a PMOS replica of M4R (3 um, well on its
source) at M4R's current density, whose source sits on MNVCOPY, a copy of the
vbias replica that takes the replica's current without loading vbias. It reads
97, 85, 94 and 101 mV at tt, ss_cold, ss_hot and ff_cold, against 95, 82, 88
and 100 mV for an ideal replica (prototype of the line with ideal stand-ins,
romtau_inbias in place of its vcasp stand-in), and 10 fixed-seed mismatch
samples at tt spread it by 4.8 mV (one sigma). vcasp is coupled to vdd through
5 pF with 42 kohm of rppd, which alone would let the power-up kick settle in
several microseconds; MCLAMP drains the kick and MSTART shorts the rppd while
its gate relaxes, so vcasp settles within 0.3 us.

A sweep of vcasp by +-30 mV at ss_cold (the schematic delay deck at ss_cold with
a source in series with RCASP, prototype):

.. list-table::
   :header-rows: 1

   * - vcasp shift (mV)
     - k at 10 MHz
     - line gain at 1.75 GHz, G = 4 (dB)
   * - -30
     - 2.044
     - 2.54
   * - 0
     - 1.994
     - 1.23
   * - +30
     - 1.952
     - 0.10

k moves 0.8 % for 10 mV of vcasp, a little more than the plan's 0.6 %. The
replica's spread of 4.8 mV is worth 0.4 % of k, and it is common to the four
cells, so the trim takes it.

Cascodes in triode at ff_cold load the output
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the 32 um cascodes of the second revision, M2C and M3C sit 50 mV from
their sources at ff_cold, deep in triode, because vcas follows d4 and d4 lies
above out there. M2's and the loads' output conductance then reach out, and
the capacitance of d2 and dl loads it through the triode cascodes. The line
gain at G = 4 read 1.18, 0.11, -0.55 and -2.80 dB on the extracted cell (spread
4.0 dB against the 3.5 dB budget) and the cell's gain at ff_cold fell 4 dB
from 0.5 to 2.5 GHz. Narrower cascodes put d2 and dl lower. With both at 20 um
the spread of k fell from 2.9 % to 1.1 % over the corners (before M5 was
trimmed) and the gain spread to 3.2 dB, but M3, whose cascode carries the
loads' and cancellers' current, kept only 47 and 59 mV beyond saturation at
ss_hot and ss_cold. M3C is therefore 28 um and M2C 20 um: M3 then keeps 86
and 95 mV, M2 90 and 99 mV, and every signal device (M1, M2, M3, M4, M5) at
least 86 mV beyond saturation at every corner (operating points of the ``make
ratio`` decks, cell 4). The cascodes themselves remain at the edge of saturation at tt
and in triode at ff_cold, and M4R is in triode at tt and ff_cold, as the plan
expects where d4 lies near or above out.

The output node's wiring
~~~~~~~~~~~~~~~~~~~~~~~~

The first redraw for the new devices left 62 fF of wiring on out (17 fF to
vdd and 15.7 fF to dl, whose coupling bypasses the cascode), and the
extracted line rolled off: flatness 1.84 dB at ff_cold and 1.46 dB at ss_hot,
and cell 4 at D = 0 read 1.14 dB more at low frequency than at 1.75 GHz at
ff_cold, over the peaking row. Deleting out's wiring capacitance from the
extracted netlist (prototype) gave 0.94 and 0.31 dB. out's long Metal2 buses
were replaced by one bar across the cascodes' and MT's drains and one across
M5's, joined by a Metal3 link: out now carries 25 fF of wiring, dl 24 fF and d2
14 fF, and d4 keeps 12 fF of its 44 fF to vss (``signoff extract`` of the final
GDS).

Gain spread and the trim
~~~~~~~~~~~~~~~~~~~~~~~~

The line gain at 1.75 GHz, D = 7 and G = 4, with the loop closed:

.. list-table::
   :header-rows: 1

   * - view
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - spread
   * - schematic (signoff sim, 2026-12-20)
     - 2.22
     - 1.07
     - 0.95
     - -0.67
     - 2.9 dB
   * - extracted (whole run)
     - 0.58
     - -0.29
     - -0.63
     - -2.91
     - 3.50 dB

The spread is at the budget on the extracted cell, and ff_cold is its low
end. M3 (12.1 um) places tt for the mismatch run rather than at the middle of
the corners: 30 samples at tt spread the gain at G = 4 over 3.0 dB on the
extracted cell (-0.67 to 2.31 dB, sigma 0.58 dB, whole run) and 3.7 dB on the
schematic (sigma 0.97 dB, signoff sim of the trim bench at tt), so tt sits near
G = 5, its samples use G = 3 to 7, and ff_cold uses G = 0. The tuner's unit is
0.62 um, which gives 0.72 to 0.74 dB a line step at tt and ff_cold and 0.62 to
0.65 dB at the ss corners on the extracted cell (whole run), 0.18 dB a cell,
and 0.78 dB at most on the schematic (0.196 dB a cell), under the 0.2 dB
limit.
A 0.75 um unit, with M3 at 11.5 um, gave 0.87 dB a line step on the extracted
cell and 0.93 dB on the schematic, over it. The
schematic view sits 1.6 dB higher than the extracted one, so its mismatch run
at tt misses the row, which the extracted cell meets; the datasheet's results
table gives both.

The trim source MT
~~~~~~~~~~~~~~~~~~

MT supplies what M5 does not of the current that M2, the diodes and the
cancellers draw at the output level: 130 to 180 uA a cell over the corners at
G = 4 (about 0.3 to 0.4 I, more than the plan's 0.1 to 0.3 I because MSL
takes 140 to 180 uA). At 16 um with L = 0.5 um vtrim fell to 0.21 V at
ss_cold in a 30-sample prototype, near the amplifier's floor; at 24 um it
reads 0.355 V at ss_cold and 0.750 V at ff_cold, and 0.321 to 0.388 V and
0.708 to 0.805 V over the 30 samples of the level_mismatch runs (whole run).

Level amplifier
~~~~~~~~~~~~~~~

The amplifier's sense is reversed (its output stage copies the sense side), so
a rise of out raises vtrim. The current-mirror OTA of the second revision had
a gain of 15 to 25, limited by the NMOS output resistance; a cross-coupled
PMOS pair at 3/4 of the diode loads cancels most of their conductance and
raises it to 57 to 159 over vtrim of 0.15 V to vdd - 0.3 V. The loop reads 71
to 76 degrees of phase margin at 3 to 5 MHz (whole run).

Supply rejection at 500 MHz with the lead canceller
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

vlead is vbias at DC and follows vdd through 0.12 pF of cap_cmim into 0.8 kohm
of rppd, whose other end is held at vbias's level by 2.5 kohm and 8 pF, so the
lead's current stays out of vbias. With the four MSL gates the lead's corner
sits near 1.2 GHz. The quadrature part of each cell's supply gain grows with
the capacitance to vss on g4, d4 and dm, so it changed with every layout step,
and so did the canceller sizes:

1. MSL 4 um, MSC 2.7 um on the schematic: the line read 17.6 to 26.1 dB at
   500 MHz, but ff_cold passed 0.044 to 0.046 a cell (signoff sim of psrr).
2. MSL 5.5 um, MSC 2.55 um on the first redraw, with 62 fF on out: the
   quadrature part rose by about 0.02 and ff_cold read 0.049 a cell, the line
   16.9 dB (signoff sim, extracted).
3. MSL 7 um after out's wiring was cut (M3 at 11.5 um, R_lin 1.1 um): the lead
   now over-cancelled in phase at tt, 0.048 a cell and 14.98 dB for the line
   at 500 MHz (signoff sim, extracted).
4. MSL 5.5 um and MSC 2.45 um with the final sizes: each cell passes at most
   0.034 at 10 MHz and at 500 MHz at every corner (whole run).

The residual is in phase at tt (over-cancelled) and in quadrature at ff_cold
(under-led), because the lead's RC follows the passive corners while the need
follows the devices; a single width splits the two.

R_lin
~~~~~

``make sweep-rlin`` on the schematic put the flattest gain near 0.7 um, but the
extracted cell rolls off more than the schematic, so R_lin was chosen on the
extracted cell: with the final layout 0.95 um (about 320 ohm) gives 0.20 to
0.98 dB of flatness, 1.9 to 6.0 ps of RMS error and at most 0.86 dB of cell
peaking over the corners (whole run). ``make sweep-rlin`` on the final schematic
(2026-12-20):

.. list-table::
   :header-rows: 1

   * - R_lin length (um)
     - RMS error tt / ss_cold / ss_hot / ff_cold (ps)
     - flatness tt / ss_cold / ss_hot / ff_cold (dB)
     - highest cell peak, D = 7 or D = 0 (dB)
   * - 0.5
     - 3.6 / 5.0 / 7.5 / 4.9
     - 0.46 / 0.78 / 1.39 / 0.74
     - 0.79
   * - 0.7
     - 2.3 / 3.5 / 6.0 / 3.8
     - 0.21 / 0.16 / 0.76 / 0.27
     - 0.51
   * - 0.9
     - 0.8 / 1.9 / 4.4 / 2.7
     - 0.78 / 0.47 / 0.25 / 0.40
     - 0.43
   * - 1.2
     - 1.9 / 0.9 / 1.8 / 1.5
     - 1.59 / 1.28 / 0.63 / 0.97
     - 0.78
   * - 1.6
     - 5.6 / 4.6 / 2.3 / 3.3
     - 2.50 / 2.19 / 1.41 / 1.62
     - 1.07

Delay range
~~~~~~~~~~~

The line's range from D = 0 to D = 7 at ff_cold is 36.2 ps (whole run, beam
bench), against 37.4 ps in the second revision, so the beam bench's steer angle
is 3.45 degrees.

Function bench time step
~~~~~~~~~~~~~~~~~~~~~~~~

With trtol = 0.2 the function bench read the delay after the code edge 5.1 ps
long at ff_cold (446.3 against 441.2 ps by AC) in a whole run of the third
revision, over its own 5 ps bound. With trtol = 0.1 the same deck reads 2.7 ps
long in 4.6 minutes, and 0.05 reads 1.2 ps in 5.5 minutes (prototype runs of
that run's deck). The bench now uses 0.1.

The R_lin fault at ten times the length
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The planted fault now draws and netlists R_lin at 9.5 um, ten times the
product's 0.95 um. In the whole run of the third revision the model missed the
transistors by 2.4 to 3.7 ps over the corners, over the 3 ps row at two of
them, so the fault is caught, with less margin than the 4.4 to 6.8 ps of the
second revision's 12 um fault.

Model and beam
--------------

The model needs a pole pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan's model has one zero and two real poles, A (1 - s/wz) / (1 + s/wp) /
(1 + s/wo). Fitted over 0.3 to 6 GHz to the codes bench tables of the whole
run (cell 2 at tt, the other cells at D = 7), its two poles met at one
frequency and the delay at 1.75 GHz missed the transistors by 12.2 to 13.0 ps
over the eight codes. R_lin splits the all-pass pole into a complex pair, with
q of 0.69 to 0.80 at tt. The model now has a pole pair wp, q and a real pole
wo, and the fit is linear in the coefficients of one zero over three poles
(Sanathanan-Koerner iteration), so it needs no starting guess. On the same
tables it meets the transistors within 0.15 ps at tt, ss_hot and ff_cold.

A fault that the model cannot follow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A fitted model follows most slips in the cell, because the fit takes the
faulty cell's own poles. With the schematic changed one element at a time
(signoff sim model, schematic), the model still met the transistors within
0.25 ps with the bank on g4 instead of d4, 0.05 to 0.14 ps with M4R at 12 um,
1.95 ps with M5's gate on dm, and 1.3 to 2.9 ps with R_lin's lower end on dm.
R_lin at 12 um (ten times its resistance) makes the pair peak by 5 dB near
1.75 GHz, and the fit first put a pole in the right half-plane and stopped the
bench, which is no catch. A pole in the right half-plane is now mirrored into
the left, as vector fitting does, and the bench prints the count. The same
slip then misses by 5.3, 6.5, 6.8 and 5.4 ps at tt, ss_cold, ss_hot and
ff_cold on the schematic, and by 4.4 ps at tt with the patched cell drawn and
extracted (signoff sim model on a patched copy of the project), so it is the
planted fault of the model row.

Drawn at 12 um in the first layout, R_lin ran into the M4R row and extraction
reported vratio shorted to vss. rhigh in place of rppd would give the same
slip in the same area (4.3 ps at tt on the schematic), but the kit's Magic
rules read rhigh from GDS as rppd. The layout script now gives a long R_lin
room of its own, and the product's GDS is unchanged by that.

The steer angle is a fixed figure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The beam is steered to the widest angle that the worst corner's range
allows. Benches share no results and a run sees one corner, so the first beam
bench steered each corner to its own widest angle, 5.05 degrees at tt against
3.57 at ff_cold (extracted, whole run), and judged the squint at angles that
no receiver would use together. The bench now steers every corner to one
angle kept in the bench, taken from the ff_cold range (3.57 degrees in the
second revision, 3.45 in the third), prints each corner's own widest angle,
and fails at a corner whose range falls short of the steer, so a change of the
cell that narrows the range shows in the next run. The third revision's
narrower range did exactly that at ff_cold before the angle was lowered.

Second revision
---------------

Every load on out is cascoded
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan cascodes M2 alone, so that M1 and M2 see one drain voltage. With M3,
the tuner and the sinks still on out, the loads ran at VDS = out while M2 ran
at d4's level, and the ratio of their currents moved with out - d4 (0.39 V at
ss_cold, -0.08 V at ff_cold). The loop took that error through M4R too: in a
prototype with ideal bias and an ideal loop, the DC gain I5/I2 ran from 2.66
to 2.99 over the corners and M4 left saturation at both ss corners. Every load
now sits under one shared cascode, M3C (gate vcas), so the loads and M2 see
the same drain level, and the same prototype read I5/I2 of 2.54 to 2.61 with
the load widths unchanged. I5/I2 is then set by the load widths, which is what
the loop relies on.

M5 is 0.99 of M4, not 1.2
~~~~~~~~~~~~~~~~~~~~~~~~~

The plan puts M5 at 1.2 times M4 so that i5/i2 reaches 2.3. With the cascoded
loads, I5/I2 is fixed at about 2.23 by the load widths, and M5's width only
decides how far M4R must pull M4's drain. At ff_cold, where out - d4 is
negative, M5 draws more than its share and M4R can only add to that, so M5 is
the widest that keeps the loop in range there. M5 at 48 um (0.92 of M4) left
M4 in triode at the ss corners (-16 and -25 mV beyond saturation, operating
point of the signoff sim delay deck) and put the low-pass current gain at
10 MHz at 2.31 to 2.33 there against 2.05 at ff_cold. At 53 um ff_cold ran
vratio down to 0.05 V, below the amplifier's reach. 51.5 um leaves vratio at
0.14 V at ff_cold and 0.21 to 0.24 V elsewhere (``make ratio``).

M4R has its own well
~~~~~~~~~~~~~~~~~~~~

With its n-well on vdd, M4R's body effect put vratio at 0.03 to 0.15 V, under
the level amplifier's output range. The well is tied to M4R's source dm, which
raised vratio by about 60 mV. It costs a separate n-well in the layout.

Level amplifier range, gain and unity-gain frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 5-transistor OTA cannot pull its output below its tail node (about 0.2 V at
ss_cold), so romtau_level is a current-mirror OTA whose NMOS output mirror
reaches about 0.1 V. Its gain is only 15 to 24 because that mirror sits near
the edge of saturation, which leaves the line's output 1.4 to 5.3 mV from
vbias in the whole run (limit 50 mV). The plant gain d(out)/d(vratio) is 7
times lower at ff_cold, where M4R is in triode, than at ss_cold, so the
unity-gain frequency runs from 0.5 MHz (ff_cold) to 6.2 MHz (ss_cold) in the
whole run's loop bench, outside the plan's 3 to 5 MHz window at both ends.
The phase margin is 75 to 132 degrees, so the row holds. The bench injects at
the cells' side of the break, so the four M4R gates (0.25 to 0.56 pF) do not
load the amplifier there; by estimate that reads the unity-gain frequency 10
to 20 % high.

Power-up takes about 1 us, not 250 ns
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

vcancel is coupled to vdd above a corner under 1 MHz, so after the supply ramp
it starts near vdd and relaxes to vbias with a time constant of about 200 ns
at wcs. The level loop follows it: a prototype power-up at ss_hot had out
within 0.5 mV of vbias at 440 ns, but vratio was still moving 1 mV every
20 ns there, with vcancel 98 mV from vbias. RCANCEL was shortened from 750 to
330 um (corner 0.9 MHz at tt), and the function bench starts its tone at
1.2 us, where vratio moves by less than 0.3 mV in 20 ns at every corner (whole
run). The plan's 250 ns settling budget is missed; no row holds it.

Function bench: glitch, harmonics and time step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the code edge the bank's bottom plates, left floating at D = 0, are pulled
to vdd, and the output jumps by 60 to 290 mV for under 1 ns. In the first run
at ss_hot this corrupted the lag tracking around the edge and the delay read
one period long (1057 ps against 477 ps by AC). The delay step at the edge is
now taken modulo a period, which holds while the line's delay range (50 to
70 ps) is under half a period. The settled waveform that the glitch is measured
against includes the second and third harmonics, because the line distorts a
20 mV tone by about -15 dBc (5.8 mV of second harmonic on 34 mV at tt). A fixed
10 ps step over the 1.3 us run did not finish in 20 minutes on a loaded
machine; steps of up to 1 ns with trtol = 0.2 finish in 3.5 to 5 minutes a
corner and agree with AC within 2.5 to 4.4 ps (signoff sim of the four
corners). With trtol = 1 the steps grew to 22 ps in the tone and the delay
read 7 ps long.

R_lin
~~~~~

``make sweep-rlin`` on the second revision (schematic cell, D = 7, G = 4):

.. list-table::
   :header-rows: 1

   * - R_lin length (um)
     - RMS error ss_hot / ss_cold / ff_cold (ps)
     - flatness ss_hot / ss_cold / ff_cold (dB)
     - cell peak ss_hot, D = 7 / D = 0 (dB)
   * - 0.5
     - 7.2 / 4.7 / 3.3
     - 1.77 / 1.24 / 0.63
     - 0.92 / 0.65
   * - 1
     - 2.6 / 0.2 / 1.7
     - 0.53 / 0.28 / 0.71
     - 0.28 / 0.25
   * - 2
     - 8.1 / 11.2 / 8.1
     - 1.39 / 1.91 / 2.34
     - 0.09 / 0.58

With 1 um the extracted cell read 1.54 dB of flatness at ss_hot in the first
whole run, because the layout adds about 240 fF of wiring. 1.2 um (about
380 ohm) gives 1.11 dB there, 0.49 to 0.56 dB at the other corners, and peaks
of 0.18 to 0.72 dB (signoff sim of delay and codes on the extracted cell).
The paper's bandwidth extension on M3 is not used.

Tuner step
~~~~~~~~~~

With 0.34 um units the tuner moved the line by 0.42 dB a code (0.105 dB a
cell), 2.9 dB over its range. The unit is now 0.6 um, 0.69 dB a line step
(0.17 dB a cell, under the 0.2 dB limit) and 4.8 dB of range.

Supply rejection at 10 MHz
~~~~~~~~~~~~~~~~~~~~~~~~~~

The canceller MSC was swept with M5: at 1.25 um a cell passed 0.08 to 0.14 of
the ripple at 10 MHz and at 2.5 um 0.006 (tt) to 0.064 (ss_cold); a straight
line through the two sizes puts the null near 2.6 um at tt and 3.9 um at
ss_cold. 3.3 um with M5 at 51.5 um
leaves 0.008 to 0.037 a cell, and the line reads 16.5 to 27.2 dB in the whole
run. The margin at tt and ss_cold is small (1.5 dB).

Supply rejection at 500 MHz in the second revision
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

1. First cut: MSKA on vsink. 2.4 to 4.9 dB (signoff run of the first cut).
2. Canceller MSC on vcancel, 2.5 um, as the plan's R14: 7.0 to 11.6 dB (signoff
   sim of psrr, schematic).
3. MSC 3.3 um, M5 51.5 um, then a prototype with four times the vcancel
   capacitance and seven times the vcas capacitance: 8.5 to 11.8 dB
   schematic, 9.5 to 9.6 dB at tt in the prototype, 5.9 to 9.4 dB in the
   whole run on the extracted cell.

Each cell passes about 0.1 of the ripple at 500 MHz. A prototype AC run with
the ripple on vdd shows why: M4's gate g4 follows vdd with 0.93 and lags it by
6 degrees, so M5's source-gate voltage carries a ripple of about 0.12 V a volt,
most of it in quadrature. The lag comes from the diode loop itself, through
M4R's source node dm (a pole estimated near 8 GHz) and the node capacitance to
vss. The
canceller draws a current in phase with vdd and cannot take the quadrature
part, and more capacitance on vcancel or vcas does not change it. A fix needs
the cell's low-pass node to follow vdd at 500 MHz, for example a smaller
ratio device or a canceller with a lead. The third revision builds the lead
canceller and closes the row (see its notes above).

Gain spread over the corners in the second revision
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim can only absorb the line gain's spread over the corners if that
spread is inside the tuner's 4.8 dB. With the loop closed the line gain at
1.75 GHz and G = 4 runs from -3.4 dB (ff_cold) to +7.2 dB (ss_cold) in the
whole run, because the low-pass current gain at 10 MHz still moves from 2.05
(ff_cold) to 2.29 to 2.34 (ss corners) (``make ratio``), each 1 %
of it being about 0.7 dB of line gain. The loop holds the DC current gain,
but at the ss corners M4R has to pull M4 close to triode, where M4's gm falls
faster than its current, and at ff_cold the NMOS pair reads 2.14 rather than
2, because d4 sits above out and the cascode cannot lower M2's drain to it.

1. M5 against M4, from 40/41 um to 52/48 um, and the tuner unit doubled: the
   spread stayed 7.6 to 9.9 dB, the lower figure only where ff_cold had run
   out of loop range (signoff sim of trim and delay at the four corners,
   schematic).
2. M4 and M5 at 72/66 um, to give M4 more margin: the low-pass gain at 10 MHz
   stayed at 2.17 to 2.21 at ss_cold against 1.90 to 1.92 at ff_cold (signoff
   sim of delay with ``ratio_probe``).
3. vcas from an NMOS replica, so that every cascoded drain sits below vbias
   rather than at d4: the gain at ss_cold rose further (2.40), prototype on the
   signoff decks with a 4 to 16 um replica.

A fourth prototype, not built, points at the fix: a cascode on M1 as well
(gate vcas) and vcas taken from the lower of d4 and vbias, so that M1 and M2
see one drain voltage at ff_cold too. It narrowed the spread of the middle-
code gain to 4.9 to 5.7 dB, but the line gain rose to +4 to +12 dB, flatness
grew to 2 to 2.6 dB at tt and ff_cold, and ff_cold ran out of loop range
above M5 = 56 um. The canceller's DC current is the cause of the excess gain:
it adds to the current that M5 must carry and so to the low-pass gain. The
trim rows stayed open with these figures until the third revision took the
level loop off M4R (see its notes above).

Cascodes in triode at tt and ff_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

vcas is d4 plus one VGS, so M2C and M3C have out - d4 across them: 0.38 V at
ss_cold, about 0.1 V at tt and -0.1 V at ff_cold. They sit 20 mV into triode
at tt and 170 mV at ff_cold (operating point of the signoff sim delay deck),
as the plan expected at ff_cold. The signal devices M1, M2, M5 and M3 keep
at least 110 mV beyond saturation at every corner, but M4 keeps only 12 to
15 mV at the ss corners, under the plan's 80 mV budget (operating points of
the ``make ratio`` decks).

Delay range
~~~~~~~~~~~

A cell reads 90 to 111 ps at D = 0 and 103 to 128 ps at D = 7 in the whole
run's codes bench, so the line's range is only 37 ps at ff_cold (D = 28 less
D = 0), against the plan's 60 to 80 ps. The bank's seven 8.6 fF units sit on
a node that also carries M4 and M5 (103 um of PMOS gate), M4R's drain and
about 240 fF of wiring in the layout. The steer angle of the datasheet will be
set by this range.

A larger bank was tried on the extracted cell with R_lin at 1.2 um (signoff
sim of delay and codes at the four corners). Units of 2.85 um (1.4 times the
area) gave about 54 ps of range at ff_cold but 1.93 dB of flatness at ss_hot;
units of 3.4 um (twice the area) gave about 76 ps but 2.9 dB of flatness and
15.4 ps of RMS error at ss_hot, and an R_lin sweep with that bank found no
length under 2 dB of flatness at ss_hot. The bank stays at 2.4 um units.

Loop range under mismatch at ff_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The row level_mismatch holds the 30 samples at ss_cold only (16 mV schematic,
21.6 mV extracted, limit 50 mV). A signoff sim of the delay bench also ran the
samples at the other corners: at ff_cold, where the plant gain is lowest,
vratio spread with a sigma of 66 mV, some samples reached the amplifier's
lower limit, and the worst cell sat 62.5 mV from vbias (schematic). No row
held ff_cold under mismatch then. That case is now the row level_mismatch at
ff_cold, which the third revision meets: the worst cell of 30 samples sits
16.4 mV from vbias on the extracted cell and 20.7 mV on the schematic (whole
run and signoff sim of 2026-12-20), with vtrim spread from 0.71 to 0.79 V.

Crossed corners
~~~~~~~~~~~~~~~

``make crossed`` runs the delay and loop benches at crossings that the
specification's ranges allow beyond the four locked corners. On the third
revision (extracted cell, 2026-12-20) every crossing holds the line in regulation:

.. list-table::
   :header-rows: 1

   * - crossing
     - level error (mV)
     - delay (ps)
     - RMS error (ps)
     - flatness (dB)
     - line gain, G = 4 (dB)
     - phase margin (deg)
   * - ss_cold_hv (ss, 1.32 V, -20 C, wcs)
     - 2.6
     - 389
     - 0.5
     - 0.50
     - 1.8
     - 68
   * - ff_hot_lv (ff, 1.08 V, 85 C, bcs)
     - 4.0
     - 443
     - 4.9
     - 1.09
     - -1.4
     - 75
   * - ff_hot_lv_wcs (ff, 1.08 V, 85 C, wcs)
     - 4.0
     - 463
     - 4.3
     - 0.85
     - -0.7
     - 75
   * - ss_cold_bcs (ss, 1.08 V, -20 C, bcs)
     - 0.6
     - 408
     - 3.5
     - 0.42
     - -0.9
     - 72
   * - ff_cold_wcs (ff, 1.32 V, -20 C, wcs)
     - 4.1
     - 458
     - 4.1
     - 0.69
     - -2.1
     - 73
   * - sf_cold (sf, 1.08 V, -20 C, wcs)
     - 1.6
     - 407
     - 0.8
     - 0.30
     - 1.7
     - 70
   * - fs_cold (fs, 1.08 V, -20 C, wcs)
     - 1.4
     - 413
     - 2.2
     - 0.17
     - 0.8
     - 69

No block stopped working at a crossing: the line stays in regulation, and the
rows that these two benches judge (delay, RMS error, flatness, level and loop
stability) are met at every crossing. The other benches were not run at the
crossings. The crossings are a make target and not part of CI.

First cut
---------

The notes below describe the first cut, whose cell had the low-pass gain in
the PMOS mirror, a fixed gain part and the sink MSKA. That cell was replaced
by the second revision; the notes are kept as the record of why.

D = 0 delay is twice the plan's budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The M4 diode's node conductance is gm4 + gds4 + gds1, so with gm/gds near 15
at L = 0.13 um the mirror loses about 10 %. With M5 at 2 times M4 the
low-pass path carried less than twice the unity path, the zero moved to half
the pole frequency, and the prototype line read 100 ps of extra delay and a
gain that rose 1 dB over the band. M5 is 2.4 times M4, and the surplus DC
current (0.4 I) is taken by the sinks MSKA and MSKB, together 0.16 times
M2's width. Every M3E and M3F sink is 1.16 times its M2E or M2F partner.
Both shares of the M5 surplus were found by simulation at tt.

Output level walks along the line and collapses at the ss corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's rppd symbol puts the body on sub!. In a subcircuit netlist that
name is local, so every instance had its own floating body node, every
operating point reported a singular matrix, and gmin stepping moved the DC
levels by a few millivolts with the delay code. Every rppd now has its body
on vss.

Coupling capacitor and tone start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rb cc corner is set by everything in series with cc: rb, the filter
resistor, the replica's 1/gm and the source, about 3.7 kohm. With the planned
15 pF the corner was 2.9 MHz and the settling slow, so cc is 9.8 pF (4.7 MHz
at tt, 5.8 MHz at ff_cold, where it adds 0.9 ps at 1 GHz). x0 reaches 0.5 mV
of vbias at 295 ns at tt and 360 ns at ss_hot, and vsink at 320 and 392 ns.
The function bench starts its tone at 440 ns.

Whole-period count of the function bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan's function bench reads the D = 0 delay before the code edge, where
it was to be well under half a period. At 471 ps (tt) it is not, so the
bench takes the whole-period count from the arrival of the tone's envelope
instead. That holds while the envelope (group) delay and the phase delay
differ by less than half a period: 139 ps at tt and 120 ps at ff_cold in the
signoff run. In the collapsed line at ss_hot they differ by 395 ps, the count
is one period off, and the bench fails on its comparison with the AC run, as
it must.

Fixed gain part
~~~~~~~~~~~~~~~

With the fixed part at 0.3 times M2, tt trimmed to G = 2, and one mismatch
sample of 30 needed a code below 0 (0.59 dB left after trim). At 0.24 times
M2 tt moved to G = 5. At 0.27 times M2 the trim bench of the signoff run
picks G = 3 at tt (0.22 dB), and the 30 samples pick codes between 1 and 6,
with 0.31 dB left at worst.

R_lin sweep
~~~~~~~~~~~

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
~~~~~~~~~~~~~~~~

The psrr bench of the signoff run prints each cell's own supply gain: 0.20 to
0.25 at tt and 0.16 to 0.26 at ff_cold, against the 0.044 budget. This is
R1 of the design review as predicted. MSKA carries the ripple on vsink, but
it is sized for its share of the M5 surplus (1.6 um) and its gm is about a
quarter of 2 gds1 + gds5. Sizing it for cancellation needs the ss corners to
work first, so psrr_10m and psrr_500m stay open.

Cell current above the plan's budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan allows at most 2.05 mA a cell. An operating point of the delay
bench deck at tt, summing the drain currents of M4, M5, M5F and M5E in each
cell, gives 2.27, 2.17, 2.07 and 1.97 mA for cells 1 to 4 at G = 3, and 2.46
to 2.24 mA at G = 7, because M5 is 2.4 times M4 and the fixed gain part is
0.27 times the core. The power row still holds (13.06 mW at G = 7 against 14 mW).

R_lin length in the LVS netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

R_lin's length is the subcircuit parameter rlin_l, so that the sweep can
change it with alterparam. The kit's rppd lvs_format writes an expression for
the value that cannot be evaluated from a parameter, so the LVS netlist of the
drawn cell will need a literal length.
