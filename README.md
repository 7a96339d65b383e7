# ROMTAU

ROMTAU is one channel of true-time delay for a four-element timed-array receiver on a 1 to 2.5 GHz radio chip, built at transistor level on the IHP SG13G2 kit (sg13_lv MOS, cap_cmim, rppd) for 1.08 to 1.32 V and -20 to 85 C. A 50 ohm signal enters an AC-coupled input bias cell and passes four cascaded first-order gm-C all-pass cells, which drive a load equal to one further cell's input. Each cell delays by about 2C/gm4 of its PMOS low-pass path. A 3-bit cap_cmim bank sets C, a 3-bit tuner trims gain, and an rppd resistor between gate and drain of the low-pass PMOS shapes the delay over the band. The cell follows "Compact Cascadable gm-C All-Pass True Time Delay Cell With Reduced Delay Variation Over Frequency" (Garakoui et al., IEEE Journal of Solid-State Circuits, 2015, sections II and IV), restacked from 1.8 V to 1.2 V.

```
         cc        rb
 in  o---||---+---/\/\/---+ vbias (replica of the cell input level, filtered)
              |           |
              x0     romtau_inbias <-- ibias, icas, ipull, icopy, isink -- romtau_bias <-- iref (50 uA)
              |        vcas, vcancel, vcasp, vlead                        | itail
         +----v----+   +---------+   +---------+   +---------+            |
         | apcell1 |-->| apcell2 |-->| apcell3 |-->| apcell4 |---+--+-----o out
         +---------+   +---------+   +---------+   +---------+   |  |
          dn1_[2:0]     dn2_[2:0]     dn3_[2:0]     dn4_[2:0]     |  romtau_load
          g[2:0], gn[2:0], vbias, vcas, vcancel, vcasp, vlead and vtrim go to all four cells
                        vtrim <------ romtau_level <-------------+ (out, RC-sensed, against vbias)
```
In each cell the input pair M1 (twice M2) and M2 carry the low-pass and unity paths. M1 drives the PMOS diode M4 through its cascode M4R, whose gate vcasp is a replica bias that puts M4's drain at the output level, so that M4 and M5 see one source-drain voltage and the low-pass current gain k sits at 2 by geometry. M4's gate g4 also drives M5 into the output, and R_lin sits between g4 and M4R's drain d4, which carries the delay bank. M2 and every load on the output (the diode M3, the tuner's diode and sink pairs, and the supply cancellers MSC and MSL) sit under the NMOS cascodes M2C and M3C, whose gate vcas is a replica of d4 plus one VGS. The level loop romtau_level senses the line output through an RC filter and drives vtrim, the gate of a PMOS trim source MT on every cell's output, so that the line output sits at vbias; MT's gate is DC, so the loop moves no small-signal quantity. The canceller MSC, gated by vcancel (vbias at DC, following vdd above 0.9 MHz), takes back the in-phase supply ripple at the output, and MSL, gated by vlead (vbias at DC, following a derivative of vdd), takes back the quadrature part that M4's lagging gate leaves at 500 MHz. The delay cell is drawn in Magic (layout/romtau_apcell.tcl) and placed four times.

![romtau_apcell layout](doc/romtau_apcell_layout.png)

The line meets every binding row of the specification at the four corners and over its mismatch runs, with the delay cell drawn, DRC and LVS clean, and simulated extracted in the line: `signoff run signoff/romtau.toml` ends in SIGNOFF PASS, and the two stretch rows for 25 dB of supply rejection are printed and missed. Each cell's low-pass current gain at 10 MHz is within 0.7 % of 2 at every corner, and the line gain at G = 4 spreads 3.5 dB over the corners, inside the tuner's range. A real-number SystemVerilog model of the cell, fitted at each corner, follows the extracted cell on every code, and four model channels steer a beam to 3.45 degrees, the widest angle that the worst corner's delay range (36.2 ps at ff_cold) allows, at every corner. signoff/pending holds no open row; doc/design_notes.rst gives the design's failures with their causes and fixes, and doc/datasheet.rst is the reference manual.

## Results

The extracted figures come from `signoff run signoff/romtau.toml` of 2026-12-20 (SIGNOFF PASS, every binding row met), in which romtau_apcell is the layout extracted with capacitance only and the other blocks are their schematics with estimated wire loads; signoff labels those runs "schematic" because the line holds undrawn blocks. The schematic figures come from `signoff sim signoff/romtau.toml BENCH --corner C --schematic` of 2026-12-20, one run a bench and corner, with romtau_apcell's schematic. Model rows hold the SystemVerilog model, fitted at each corner, against the same view of the cell. The drawn cell's own row comes from `signoff run signoff/romtau_apcell.toml` of 2026-12-20 (SIGNOFF PASS: DRC, LVS, extraction, the row on the extracted cell and the planted layout fault). The table is printed by `python3 doc/results.py build/signoff/romtau/spec 'build/signoff/schem.*/spec' DATE markdown`, with the drawn cell's row added from its own run; doc/datasheet.rst holds the same table with the steer angle, the model's parameters and the curves.

| row | limit | view | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|---|
| function, tt alone (ps) | at least 200 | schematic | 412.8 |  |  |  |  |
|  |  | extracted | 413.8 |  |  |  | met |
| function, delay after the code edge (ps) | at least 200 | schematic | 412.8 | 423.9 | 458.5 | 455.6 |  |
|  |  | extracted | 413.8 | 429.2 | 467.2 | 444.1 | met |
| delay at 1.75 GHz, D = 7 (ps) | at least 200 | schematic | 411.1 | 422.3 | 456.7 | 454.6 |  |
|  |  | extracted | 412.1 | 427 | 464.7 | 441.4 | met |
|  |  | model, schematic cell | 412.4 | 423.6 | 458 | 453.2 |  |
|  |  | model, extracted cell | 414.8 | 429.6 | 467.6 | 442 |  |
| non-monotonic code steps | at most 0 | schematic | 0 | 0 | 0 | 0 |  |
|  |  | extracted | 0 | 0 | 0 | 0 | met |
| RMS delay error, 1 to 2.5 GHz (ps) | at most 12 | schematic | 0.5356 | 1.481 | 3.961 | 2.508 |  |
|  |  | extracted | 1.937 | 2.976 | 6.044 | 4.571 | met |
| gain flatness, half peak-to-peak (dB) | at most 1.5 | schematic | 0.919 | 0.6053 | 0.2101 | 0.4874 |  |
|  |  | extracted | 0.1972 | 0.2397 | 0.9708 | 0.9784 | met |
| cell gain peak to 10 GHz (dB) | at most 1 | schematic | 0.6048 | 0.9062 | 0.4772 | 0.5022 |  |
|  |  | extracted | 0.4827 | 0.6729 | 0.5967 | 0.8621 | met |
| gain after trim (dB) | at most 0.5 | schematic | 0.01965 | 0.2783 | 0.2936 | 0.1118 |  |
|  |  | extracted | 0.1323 | 0.2915 | 0.0162 | 0.08132 | met |
| gain after trim, worst of 30 samples (dB) | at most 0.5 | schematic | 1.843 |  |  |  |  |
|  |  | extracted | 0.3672 |  |  |  | met |
| output level from vbias, worst cell (mV) | at most 50 | schematic | 3.033 | 0.5843 | 1.903 | 4.076 |  |
|  |  | extracted | 3.033 | 0.5844 | 1.903 | 4.077 | met |
| output level, worst of 30 samples (mV) | at most 50 | schematic |  | 12.03 |  | 20.68 |  |
|  |  | extracted |  | 14.07 |  | 16.39 | met |
| level loop phase margin (deg) | at least 60 | schematic | 71.45 | 71.69 | 75.76 | 72.78 |  |
|  |  | extracted | 71.43 | 71.67 | 75.73 | 72.78 | met |
| supply rejection at 10 MHz (dB) | at least 15 | schematic | 25.84 | 19.32 | 26.51 | 17.77 |  |
|  |  | extracted | 26.31 | 19.24 | 26.1 | 17.72 | met |
| supply rejection at 500 MHz (dB) | at least 15 | schematic | 18.4 | 24.14 | 21.7 | 23.81 |  |
|  |  | extracted | 18.69 | 29.88 | 22.55 | 19.55 | met |
| supply rejection at 10 MHz, stretch (dB) | at least 25 | schematic | 25.84 | 19.32 | 26.51 | 17.77 |  |
|  |  | extracted | 26.31 | 19.24 | 26.1 | 17.72 | stretch |
| supply rejection at 500 MHz, stretch (dB) | at least 25 | schematic | 18.4 | 24.14 | 21.7 | 23.81 |  |
|  |  | extracted | 18.69 | 29.88 | 22.55 | 19.55 | stretch |
| input noise at 2 GHz (nV/rtHz) | at most 18 | schematic | 8.95 | 8.822 | 11.09 | 9.127 |  |
|  |  | extracted | 10.09 | 9.798 | 12.49 | 10.92 | met |
| power at G = 7 (mW) | at most 14 | schematic | 12.59 |  |  |  |  |
|  |  | extracted | 12.59 |  |  |  | met |
| model against transistors at 1.75 GHz (ps) | at most 3 | model, schematic cell | 0.04425 | 0.1321 | 0.0987 | 0.185 |  |
|  |  | model, extracted cell | 0.06865 | 0.1158 | 0.08549 | 0.04329 | met |
| beam peak against steer, stretch (deg) | at most 2 | model, schematic cell | 0.096 | 0.04547 | 0.1038 | 0.1876 |  |
|  |  | model, extracted cell | 0.159 | 0.2755 | 0.4106 | 0.1864 | stretch |
| drawn cell: non-monotonic code steps (romtau_apcell) | 0 | extracted | 0 | 0 | 0 | 0 | met |

Mismatch rows give the worst of their 30 samples. The input noise includes the 50 ohm source. Power is at G = 7. The schematic view's gain sits about 1.6 dB above the extracted cell's, and its trim run at tt misses the 0.5 dB row (1.84 dB); the trim is centred for the extracted cell, which signoff judges. The beam bench steers four model channels at every corner to 3.45 degrees, the widest angle that the worst corner's delay range allows (36.2 ps at ff_cold, extracted cell). The three planted faults are caught in the same runs: the swapped inputs of the level amplifier fail the row level, R_lin drawn and netlisted at ten times its length fails model_delay, and the open via on the output link fails LVS.

## Use

| command | what it does |
|---|---|
| `make` | netlists the schematics into build/xschem, draws the cell into build/layout, and runs the function bench at tt |
| `make test` | runs the Python tests, then `signoff run` on every configuration in signoff/ |
| `make layout` | draws romtau_apcell with Magic into build/layout/romtau_apcell.gds |
| `make sweep-rlin` | sweeps R_lin's length at all four corners and prints the table for each (not part of CI) |
| `make ratio` | prints each cell's low-pass current gain at 10 MHz at the four corners, from device gm on the schematic (not part of CI) |
| `make crossed` | runs the delay and loop benches at crossings beyond the locked corners (not part of CI) |
| `make model-check` | runs the model's self-checking testbench in Icarus and the other tests of the model |
| `make results` | writes doc/results.rst, the datasheet's tables, from the last whole run and the schematic runs under build/signoff |
| `make plots` | draws the datasheet's curves into doc/ from the last whole run (needs matplotlib) |

The project needs `signoff`, the project's sign-off, which is installed on the build machine and tested apart from this project. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending. The project also needs ngspice 45, xschem, Magic, KLayout, Netgen and Icarus Verilog (the one on PATH, and the distribution's Icarus 12 in /usr/bin, which .ci/run installs and which the model's testbench must also pass), Python 3 with numpy and pytest (.ci/run installs them into a virtual environment under build/), and the IHP SG13G2 kit under `$PDK_ROOT`. `make plots` also needs matplotlib (`build/venv/bin/python -m pip install matplotlib`).

## Ports of romtau_line

| pin | direction | function |
|---|---|---|
| in | input | RF input, from a 50 ohm source; AC-coupled inside |
| out | output | RF output, loaded inside by romtau_load and sensed by romtau_level |
| iref | input | 50 uA reference current into the pin; the pin sits up to 0.81 V above vss |
| dnK_0 .. dnK_2 | input | delay code of cell K (1 to 4), active low: D = 7 - dn, dn = 000 is maximum delay |
| g0 .. g2, gn0 .. gn2 | input | line-wide gain code G; gn must be the complement of g; a higher G lowers the gain |
| vdd, vss | supply | 1.08 to 1.32 V |

Code levels are vss and vdd. The benches drive every code pin through 1 kohm, and the function bench gives the delay pins 100 ps edges. After power-up the line needs about 1.2 us before its delay is settled, because vcancel relaxes with a time constant of about 200 ns.

## Files

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols, edited directly: romtau_apcell, romtau_bias, romtau_inbias, romtau_level, romtau_load |
| layout/ | romtau_apcell.tcl (Magic) and the script of the layout plot |
| model/ | romtau_allpass.sv, the SystemVerilog model of one cell; romtau_probe.sv and romtau_response.sv, which measure a chain of models at one frequency; romtau_allpass_tb.sv, the self-checking testbench |
| spice/ | romtau_line.spice: romtau_chain (bias, input bias, four cells, load, estimated routing capacitors) and romtau_line (the chain with its level loop) |
| benches/ | ngspice decks of the benches |
| romtau/ | Python measurement code (true delay, band figures, tone tracking and glitch, loop margin, trim search, R_lin sweep), the model fit and bench, and the beam bench |
| sweeps/ | configurations and decks of the R_lin sweep and the crossed corners |
| signoff/ | romtau.toml (kind models), romtau_apcell.toml (kind analog, the drawn cell), the locked limits and the pending list |
| doc/ | datasheet.rst with results.rst (generated by results.py) and the curves (drawn by plots.py), design_review.rst, design_notes.rst, the layout plot |
| tests/ | pytest tests of the measurement code and netlists, their cases, and the planted faults |
