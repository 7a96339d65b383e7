ROMTAU true-time delay line
===========================

ROMTAU is one channel of true-time delay for a four-element timed-array
receiver from 1 to 2.5 GHz, on the IHP SG13G2 kit (sg13_lv MOS, cap_cmim,
rppd). A 50 ohm signal enters an AC-coupled input bias cell and passes four
cascaded first-order gm-C all-pass cells, which drive a load equal to one
further cell's input. Each cell delays by about 2C/gm4 of its PMOS low-pass
path, a 3-bit MIM bank sets C, a 3-bit tuner sets the cell gain, and an rppd
resistor R_lin between the gate and the drain side of the low-pass PMOS keeps
the delay flat over the band. A cascode M4R on a replica bias keeps the
low-pass current gain at two by geometry, and a level loop holds the line
output at the input bias level through a DC trim source in each cell, so
cells can be cascaded without coupling capacitors. Every block
runs from an internal rail vreg that the regulator romtau_reg makes from vdd,
so the cells keep one operating point from 1.08 to 1.32 V. The cell
follows "Compact Cascadable gm-C All-Pass True Time Delay Cell With Reduced
Delay Variation Over Frequency" (Garakoui et al., IEEE Journal of Solid-State
Circuits, 2015), restacked from 1.8 V to 1.2 V.

Every figure below names its run. "Extracted" figures come from ``signoff run
signoff/romtau.toml`` of 2026-12-21, in which the delay cell is its drawn layout
extracted with capacitance only and the other blocks are their schematics with
estimated wire loads. "Schematic" figures come from ``signoff sim
signoff/romtau.toml BENCH --corner C --schematic`` runs, one a bench and
corner, of 2026-12-21. "Model" figures come from the model and beam benches
of the same runs, with the model fitted to the extracted or the schematic
cell at the corner of the run.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - in
     - input
     - RF input from a 50 ohm source, AC-coupled inside
   * - out
     - output
     - RF output at the input bias level (about 0.6 V), loaded inside by
       romtau_load with its wiring estimate (one drawn cell's input) and
       sensed by the level loop
   * - iref
     - input
     - 50 uA reference current into the pin; the pin sits up to 0.81 V above vss
   * - dnK_0 .. dnK_2
     - input
     - delay code of cell K (1 to 4), active low: D = 7 - dn, so dn = 000 is
       the longest delay
   * - g0 .. g2, gn0 .. gn2
     - input
     - line-wide gain code G, chosen on each part at its supply and
       temperature as the code whose gain at 1.75 GHz and D = 7 is nearest
       0 dB; a code carried over from another part or another temperature does
       not hold the gain within 0.5 dB. gn is the complement of g, and a higher
       G lowers the gain
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V; the IP's own rail vreg is made inside from vdd

Code pins switch between vss and vdd. The codes are static pins, so the IP
holds no logic.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 45 20 20 15

   * - Condition
     - Minimum
     - Maximum
     - Unit
   * - Supply vdd
     - 1.08
     - 1.32
     - V
   * - Junction temperature
     - -20
     - 85
     - C
   * - Reference current into iref
     - 50
     - 50
     - uA
   * - Source impedance at in
     - 50
     - 50
     - ohm
   * - Time from power-up to settled delay
     -
     - 1.6
     - us

The corners of every result are tt (1.20 V, 27 C, typical resistors and
capacitors), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C), ff_cold
(1.32 V, -20 C) and ff_hot (1.32 V, 85 C), the slow corners with worst-case
and the fast corners with best-case resistors and capacitors. The benches
drive every code pin through 1 kohm, give the delay pins 100 ps edges in the
transient, and feed the input from 50 ohm. After power-up vtrim starts at the
rail and slews down at about 1 V/us, and the rail itself takes up to 1 us to
settle at the slow corners, where the regulator runs close to dropout; the
function bench starts its tone 1.6 us after the supply.

Results
-------

Mismatch rows give the worst of 30 fixed-seed samples. The rows at maximum
delay and the cell peak are read at the gain code that the trim search chooses
at each corner, and each mismatch sample at its own. The input noise includes
the 50 ohm source and is a .noise result. Power is at G = 7. Rows marked open
are listed in signoff/pending with their attempts. The schematic cell lacks
the drawn cell's wiring (about 23 fF on out, 27 fF on dl and 44 fF on d4), so
it peaks more, and its cell peak at ss_cold (1.06 dB at D = 0) is over the
row, which the drawn cell meets; the output load is matched to the drawn
cell's input, so the schematic cell reads about 10 % under it. Each model row
holds the model against the same view of the cell at the same corner. The
model's line delay is the sum of four model cells at D = 7, while the
transistor figure runs from pin in to pin out through the input bias cell.

.. include:: results.rst
   :end-before: .. steer

Steer angle
-----------

Four model channels spaced half a wavelength at 2.5 GHz (d/c = 200 ps) are
steered to the widest angle that the worst corner's delay range allows,
sin(theta) = range / (3 d/c). The line's delay range from D = 0 to D = 7 is
smallest at ff_cold, 45.3 ps with the cell extracted, which allows 4.33
degrees, so the steer angle of the IP is 4.3 degrees. The beam bench steers to
that angle at every corner.
Each channel's four cell codes are rounded to the nearest delay that the line
can make, with the most even spread between cells, and the arrival angle is
swept by superposition of the channels' responses at 1, 1.75 and 2.5 GHz. The
bench also prints the widest angle of its own corner, and fails at a corner
whose range falls short of the steer.

.. include:: results.rst
   :start-after: .. steer
   :end-before: .. model parameters

The angle is small because the delay at D = 0 is large against the bank's
step. The capacitance that no code removes (the gates of M4 and M5, the
junctions at d4 and the switch residue) and the output pole set 90 to 92 ps
a cell at tt, while the bank adds about 14 ps from D = 0 to D = 7, and the bank's size is bound by
the pole pair that it must keep above the band at ss_hot. A wider angle needs
more cells a channel or a coarse delay ahead of the line.

Delay accuracy
--------------

A beam is steered by differences of delay between channels, so a channel's
delay at a held code matters as much as its range. Over 30 fixed-seed
mismatch samples, each at its own trimmed gain code, the line's delay at D = 7
spreads with a sigma of 1.30 to 1.44 % of its mean (row delay_spread, limit
1 %, open). The regulated rail
holds the delay over supply: from 1.08 to 1.32 V at each corner's process and
temperature it moves at most 1.08 % from its value at 1.2 V (row
delay_supply, limit 3 %). With the reference current fixed, the delay at D = 7
still follows process and temperature:

.. list-table::
   :header-rows: 1
   :widths: 34 14 16 16 20

   * - Corner or crossing (extracted cell)
     - Delay at D = 7 (ps)
     - Spread, sigma over mean
     - Change over 1.08 to 1.32 V
     - Run
   * - tt
     - 416.4
     - 1.30 %
     - 0.69 %
     - whole run
   * - ss_cold
     - 416.4
     - 1.38 %
     - 0.87 %
     - whole run
   * - ss_hot
     - 460.0
     -
     - 1.08 %
     - whole run
   * - ff_cold
     - 381.7
     - 1.44 %
     - 0.59 %
     - whole run
   * - ff_hot
     - 421.3
     -
     - 0.35 %
     - whole run
   * - tt, 85 C, 1.32 V
     - 434.4
     -
     - 0.64 %
     - make crossed
   * - ff, 85 C, 1.32 V, worst-case passives
     - 434.0
     -
     - 0.24 %
     - make crossed
   * - ff, 85 C, 1.08 V
     - 428.4
     -
     - 0.35 %
     - make crossed
   * - ss, -20 C, 1.32 V
     - 406.3
     -
     - 0.87 %
     - make crossed
   * - sf, -20 C, 1.08 V
     - 383.2
     -
     - 0.79 %
     - make crossed
   * - fs, -20 C, 1.08 V
     - 429.5
     -
     - 0.77 %
     - make crossed

The crossings come from ``make crossed`` of 2026-12-21 on the same netlists
(the supply bench's own corner supply is replaced by 1.08, 1.2 and 1.32 V, so
a crossing that differs from a corner only in its supply reads the same
change). Over the locked corners and the crossings the delay at D = 7 spans
382 to 460 ps with a fixed reference current; removing that is the work of
the tracking loop that the specification names as later work.

Supply regulator
----------------

romtau_reg makes the rail vreg from vdd with a PMOS pass device (4000/0.18
um) and an error amplifier. Its target is the cells' input level (a replica
of its own, at the input devices' density) plus the overdrive of a PMOS pair
at L = 0.13 um, a diode at about 40 uA/um less a follower at about 2 uA/um,
plus 93 mV of I R. The overdrive term follows M5's saturation voltage over
process and temperature, so M4 and M5 keep their margin at the fast hot corner
while the slow corners still regulate at 1.08 V. The rail carries 14.4 pF of
cap_cmim besides the line's own capacitance, and a 1 pF current-buffer
capacitor splits its output pole from the pass device's gate pole.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure (whole run, extracted cell)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - vreg (V)
     - 0.997
     - 1.048
     - 1.037
     - 0.945
     - 0.930
   * - vdd less vreg (mV)
     - 203
     - 32
     - 43
     - 375
     - 390
   * - phase margin (deg)
     - 74.1
     - 92.2
     - 91.4
     - 69.2
     - 73.1
   * - unity-gain frequency (MHz)
     - 13.2
     - 0.70
     - 0.72
     - 18.9
     - 13.8

At 1.08 V the slow corners leave the pass device only 32 to 43 mV, so the
loop's gain is small there and the rail follows vdd; the unity-gain figure
of those corners is below 1 MHz. The reg bench measures the return ratio by
voltage and current injection at
the regulator's output, through which every path from the rail back to the
regulator closes, with the whole line on the rail.

Curves
------

The curves are drawn by ``python3 doc/plots.py`` from the extracted run.

.. image:: romtau_delay.png

True delay of the line from in to out at every code, tt (model bench tables).

.. image:: romtau_gain.png

Gain of the line at D = 7 at the five corners, each at the gain code that the
trim search chooses there, the code whose gain at 1.75 GHz is nearest 0 dB
(delay bench tables).

.. image:: romtau_supply.png

Attenuation from vdd to out at the five corners, the limit dashed (psrr
bench tables). The rows hold 10 and 500 MHz. Between them the rejection stays
above 20.4 dB at every corner. The supply figures are taken with the code pins
driven from a quiet supply; high code pins tied to vdd carry its ripple into
the gain tuner and lower the rejection at 10 MHz.

.. image:: romtau_beam.png

Beam pattern of four model channels steered to 4.3 degrees at ff_cold (beam bench
table).

Model
-----

romtau_allpass (model/romtau_allpass.sv) is a real-number SystemVerilog model
of one cell,

.. math::

   H(s) = a \frac{1 - s/w_z}{(1 + s/w_o)(1 + s/(q w_p) + s^2/w_p^2)}

with one parameter set for each delay code. R_lin splits the all-pass pole
into the pair w_p, q (q below 0.5 would be two real poles), and w_o is the
cell's parasitic pole. The model runs in discrete time on a clock at FS
(200 GHz by default), by the bilinear transform, and its output follows its
input within the sample, so a chain of models adds no register.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port or parameter
     - Type
     - Function
   * - clk
     - input
     - sample clock at FS
   * - code
     - input [2:0]
     - delay code D of the cell
   * - x, y
     - input real, output real
     - signal in and out
   * - PARAMS
     - parameter
     - file of eight lines "D a wz wo wp q", frequencies in rad/s
       (default romtau_allpass.params)
   * - FS
     - parameter
     - sample rate in Hz (default 200e9)

The model bench simulates the line with all four cells at each code and fits
the second cell (driven and loaded by cells of its own kind) over 0.5 to
5 GHz by Sanathanan-Koerner iteration on a rational function of one zero and
three poles. It writes the parameters to romtau_allpass.params in its run
folder, runs the model in Icarus with a 1.75 GHz tone, and prints the largest
gap between the model's delay and the transistors' over the eight codes. A
pole that the fit puts in the right half-plane is mirrored into the left, so
that the model stays stable, and the bench prints how many were mirrored.
The parameters of the extracted cell at tt are:

.. include:: results.rst
   :start-after: .. model parameters

The testbench model/romtau_allpass_tb.sv checks the discrete model against
its own equation at 1, 1.75 and 2.5 GHz, at every code and for two cells in a
chain; ``make model-check`` runs it.

Changes from the 160 nm, 1.8 V cell
-----------------------------------

Headroom, the replica cascode and the trim source
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At 1.8 V the published cell stacks the input pair, the PMOS diode and the
output devices with room to spare, and its low-pass gain of two follows from
the mirror. At 1.2 V the stack has room for one operating point only: with
the output level held against vss and M4's gate against the supply, no sizing
keeps the cascodes saturated from 1.08 to 1.32 V, so the cells run from a
regulated rail (see Supply regulator). Even then the diode M4 and the output
source M5 would see source-drain voltages that differ by up to 0.4 V over the
corners, and the short channels
turn that into several percent of low-pass gain, which four cascaded cells
multiply. A PMOS cascode M4R therefore sits between M4 and the delay node d4,
with its gate on vcasp, a replica bias that puts M4's drain at the output
level, so that M4 and M5 see one source-drain voltage. Every load on the
output sits under an NMOS cascode at the drain level of the unity path. The
DC current that M5 does not supply at the output level comes from a PMOS trim
source MT in each cell, whose gate vtrim the level loop romtau_level drives so
that the line output sits at the input bias level. MT feeds the output through
the source dl of the load cascode M3C, so that its drain capacitance loads dl,
a node at 1/gm of M3C, rather than the output. MT's gate is DC, so the loop
sets the level without touching the small-signal gain. The loop's phase
margin is in the results above.

The MIM delay bank
~~~~~~~~~~~~~~~~~~

As in the published cell, the bank is AC-grounded to the supply and switched
by PMOS devices whose sources are on vdd. ROMTAU builds it from seven cap_cmim
units of 2.4 um (8.6 fF each) in groups of 1, 2 and 4, drawn as a
common-centroid array with dummies, because a MIM capacitor's value does not
depend on its bias, so the delay step does not follow the level of d4. R_lin is 290 ohm (the published
optimum was 1.5 kohm for the 160 nm cell), chosen on the extracted cell for
the flattest gain at each corner's trimmed gain code with low peaking; the
bandwidth extension on M3 is not used.

The PMOS load and supply noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The low-pass devices M4 and M5 have their sources on the rail, so ripple on
it changes their gate-source voltage and reaches the output, and the four
DC-coupled cells add their shares. While the regulator regulates (tt and the
fast corners) the rail carries only a small part of vdd's ripple. At 1.08 V
the slow corners run close to dropout, the rail follows vdd, and the cells'
own rejection carries the rows. Each cell has two cancellers under the
output cascode. MSC, whose gate vcancel is vbias at DC and follows the rail
above 0.9 MHz, takes back the in-phase ripple current; it is sized to null
the cells' share at the slow corners. At 500 MHz M4's gate lags the rail, so
M5 also passes a current in quadrature with the ripple; MSL, whose gate vlead
is vbias at DC and follows the derivative of the rail through a small
capacitor into a resistor, takes that part back. vcasp and vtrim follow the
rail for the same reason, so that M4R's and MT's gate-source voltages stay
still.

Layout
------

.. image:: romtau_apcell_layout.png

The delay cell is drawn by layout/romtau_apcell.tcl in Magic and placed four
times in the line. It is 26.84 by 55.38 um. The row's end dummies take the
width of its widest finger, so their gate straps reach every finger's far
edge. The bank sits at the top as a
common-centroid array with dummies, M4 and M5 are interdigitated with M4R in
its own well above them, and M1, M2 and M3 share one row with end dummies.
The cascodes and the trim source MT share a row. The cascodes' drains join out
on one bar, MT's drains join dl on a bar above it, which drops to dl's track
on metal 3, and the cancellers MSC and MSL end the tuner row. The output node
carries about 23 fF of wiring, dl about 27 fF and d4 about 12 fF to the
substrate (extracted netlist of the signoff runs). R_lin sits in a
guard ring beside the PMOS pair. The drawn cell passes DRC and LVS in
``signoff run signoff/romtau_apcell.toml``.

Open items
----------

The row delay_spread is open: the line's delay spreads with a sigma of
1.44 % of its mean at ff_cold against 1 %, after three recorded attempts
(design notes, "Delay spread over mismatch"). vbias's own sigma is 1.8 mV
against the 1.5 mV aimed for. The stretch row for 25 dB of rejection at
500 MHz is missed at the slow corners (see the results). The datasheet's
curves and tables cover the five corners, the standby mode and a wider delay
range are not built yet, and only the delay cell is drawn.
