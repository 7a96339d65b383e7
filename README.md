# ROMTAU

ROMTAU is one channel of true-time delay for a four-element timed-array receiver on a 1 to 2.5 GHz radio chip, built at transistor level on the IHP SG13G2 kit (sg13_lv MOS, cap_cmim, rppd) for 1.08 to 1.32 V and -20 to 85 C. A 50 ohm signal enters an AC-coupled input bias cell and passes four cascaded first-order gm-C all-pass cells, which drive a load equal to one further cell's input. Every block runs from an internal rail vreg, which the regulator romtau_reg makes from vdd at the output level plus the overdrive of a PMOS pair at M5's density plus a fixed I R, so that the cells keep one operating point from 1.08 to 1.32 V. Each cell delays by about 2C/gm4 of its PMOS low-pass path. A 3-bit cap_cmim bank sets C, a 3-bit tuner trims gain, and an rppd resistor between gate and drain of the low-pass PMOS shapes the delay over the band. The cell follows "Compact Cascadable gm-C All-Pass True Time Delay Cell With Reduced Delay Variation Over Frequency" (Garakoui et al., IEEE Journal of Solid-State Circuits, 2015, sections II and IV), restacked from 1.8 V to 1.2 V.

```
         cc        rb
 in  o---||---+---/\/\/---+ vbias (replica of the cell input level, filtered)
              |           |
              x0     romtau_inbias <-- ibias, icas, ipull, icopy, isink -- romtau_bias <-- iref (50 uA)
              |        vcas, vcancel, vcasp, vlead                        | nref --> romtau_reg: vdd --> vreg (rail of every block)
              |                                                           | itail
         +----v----+   +---------+   +---------+   +---------+            |
         | apcell1 |-->| apcell2 |-->| apcell3 |-->| apcell4 |---+--+-----o out
         +---------+   +---------+   +---------+   +---------+   |  |
          dn1_[2:0]     dn2_[2:0]     dn3_[2:0]     dn4_[2:0]     |  romtau_load
          g[2:0], gn[2:0], vbias, vcas, vcancel, vcasp, vlead and vtrim go to all four cells
                        vtrim <------ romtau_level <-- mean of o1, o2 and 2 x o3, RC-sensed, against vbias
```
In each cell the input pair M1 (twice M2) and M2 carry the low-pass and unity paths. M1 drives the PMOS diode M4 through its cascode M4R, whose gate vcasp is a replica bias that puts M4's drain at the output level, so that M4 and M5 see one source-drain voltage and the low-pass current gain k sits at 2 by geometry. M4's gate g4 also drives M5 into the output, and R_lin sits between g4 and M4R's drain d4, which carries the delay bank. M2 and every load on the output (the diode M3, the tuner's diode and sink pairs, and the supply cancellers MSC and MSL) sit under the NMOS cascodes M2C and M3C, whose gate vcas is a replica of d4 plus one VGS. The level loop romtau_level senses a mean of the outputs of cells 1 to 3 (cell 3 weighted twice, through rppd resistors) with an RC filter and drives vtrim, the gate of a PMOS trim source MT in every cell, so that the cells' outputs sit at vbias. MT feeds the output through M3C's source dl, so that its drain capacitance stays off the output, and its gate is DC, so the loop moves no small-signal quantity. The canceller MSC, gated by vcancel (vbias at DC, following the rail above 0.9 MHz), takes back the in-phase ripple of the rail at the output, and MSL, gated by vlead (vbias at DC, following a derivative of the rail), takes back the quadrature part that M4's lagging gate leaves at 500 MHz. While the regulator regulates, the rail passes only -24 to -42 dB of vdd's ripple; at 1.08 V the slow corners run close to dropout and the cancellers carry the rejection. The delay cell is drawn in Magic (layout/romtau_apcell.tcl) and placed four times.

![romtau_apcell layout](doc/romtau_apcell_layout.png)

The line meets every binding row of the specification at the five corners (ff_hot among them) and over its mismatch runs, with the delay cell drawn, DRC and LVS clean, and simulated extracted in the line. `signoff run signoff/romtau.toml` ends in SIGNOFF OPEN: the one open row is the project's own delay_spread, the line's delay spread over 30 mismatch samples, at 1.30 to 1.44 % of its mean against 1 %, listed in signoff/pending with three recorded attempts. The rows at maximum delay are read at the gain code that the trim chooses at each corner, and the flatness stays within 0.72 dB there (0.94 dB over the mismatch samples, each at its own code). The regulated rail holds the delay within 1.08 % from 1.08 to 1.32 V at every corner's process and temperature (row delay_supply), every signal device keeps at least 97 mV beyond saturation (`make ratio`, schematic), and each cell's k reads 1.89 to 2.01 at 10 MHz in the line, where the rail carries the line's own signal current (`make ratio`), and stayed within 1.3 % of 2 with the rail held still in a prototype of the netlists before the trim source moved to dl (MT carries no signal, and k is set by M1, M2, M4 and M5). The stretch row for 25 dB of rejection at 10 MHz is met, the one at 500 MHz is missed at the slow corners. A real-number SystemVerilog model of the cell, fitted at each corner, follows the extracted cell on every code, and four model channels steer a beam to 4.3 degrees, just under the widest angle that the worst corner's delay range (45.3 ps at ff_cold) allows, at every corner. doc/design_notes.rst gives the design's failures with their causes and fixes, and doc/datasheet.rst is the reference manual.

## Results

The extracted figures come from `signoff run signoff/romtau.toml` of 2026-12-21 (SIGNOFF OPEN, every binding row met, delay_spread open), in which romtau_apcell is the layout extracted with capacitance only and the other blocks are their schematics with estimated wire loads; signoff labels those runs "schematic" because the line holds undrawn blocks. The schematic figures come from `signoff sim signoff/romtau.toml BENCH... --schematic --samples 0` of 2026-12-21 at the five corners, with romtau_apcell's schematic and no mismatch samples. Model rows hold the SystemVerilog model, fitted at each corner, against the same view of the cell. The drawn cell's own row comes from `signoff run signoff/romtau_apcell.toml` of 2026-12-21 (SIGNOFF PASS: DRC, LVS, extraction, the row on the extracted cell and the planted layout fault). The table is printed by `python3 doc/results.py build/signoff/romtau/spec 'build/signoff/schem.*/spec' DATE markdown`, with the drawn cell's row added from its own run; doc/datasheet.rst holds the same table with the steer angle, the model's parameters and the curves.

| row | limit | view | tt | ss_cold | ss_hot | ff_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|---|
| function, tt alone (ps) | at least 200 | schematic | 413.4 |  |  |  |  |  |
|  |  | extracted | 415.1 |  |  |  |  | met |
| function, delay after the code edge (ps) | at least 200 | schematic | 413.4 | 413.4 | 449 | 386.4 | 420.3 |  |
|  |  | extracted | 415.1 | 415.4 | 454.4 | 384.2 | 419.7 | met |
| delay at 1.75 GHz, D = 7 (ps) | at least 200 | schematic | 406.8 | 406.6 | 445.7 | 380 | 417.5 |  |
|  |  | extracted | 416.4 | 416.4 | 460 | 381.7 | 421.3 | met |
|  |  | model, schematic cell | 414.8 | 412.8 | 448.8 | 386.4 | 420 |  |
|  |  | model, extracted cell | 417.6 | 416.8 | 456 | 385.2 | 420.4 |  |
| non-monotonic code steps | at most 0 | schematic | 0 | 0 | 0 | 0 | 0 |  |
|  |  | extracted | 0 | 0 | 0 | 0 | 0 | met |
| RMS delay error, 1 to 2.5 GHz (ps) | at most 12 | schematic | 5.197 | 2.768 | 5.542 | 4.502 | 5.203 |  |
|  |  | extracted | 6.051 | 4.413 | 7.667 | 4.852 | 6.059 | met |
| gain flatness, half peak-to-peak (dB) | at most 1.5 | schematic | 1.029 | 0.9283 | 0.3412 | 1.318 | 0.6878 |  |
|  |  | extracted | 0.3554 | 0.1689 | 0.6719 | 0.7187 | 0.3664 | met |
| cell gain peak to 10 GHz (dB) | at most 1 | schematic | 0.8161 | 1.056 | 0.6324 | 0.8011 | 0.3537 |  |
|  |  | extracted | 0.4138 | 0.6226 | 0.3209 | 0.5418 | 0.5353 | met |
| gain after trim (dB) | at most 0.5 | schematic | 0.1403 | 0.1789 | 0.1942 | 0.2291 | 0.3251 |  |
|  |  | extracted | 0.1478 | 0.124 | 0.1228 | 0.05193 | 0.2349 | met |
| gain after trim, worst of 30 samples (dB) | at most 0.5 | schematic |  |  |  |  |  |  |
|  |  | extracted | 0.3385 |  |  |  |  | met |
| output level from vbias, worst cell (mV) | at most 50 | schematic | 2.564 | 0.9494 | 3.084 | 2.329 | 5.334 |  |
|  |  | extracted | 2.659 | 0.9791 | 3.199 | 2.37 | 5.439 | met |
| output level, worst of 30 samples (mV) | at most 50 | schematic |  |  |  |  |  |  |
|  |  | extracted |  | 13.96 |  | 12.28 |  | met |
| level loop phase margin (deg) | at least 60 | schematic | 68.86 | 68.67 | 71.35 | 64.57 | 70.09 |  |
|  |  | extracted | 68.86 | 68.66 | 71.33 | 64.59 | 70.08 | met |
| supply rejection at 10 MHz (dB) | at least 15 | schematic | 49.34 | 37.39 | 43.21 | 61.22 | 58.49 |  |
|  |  | extracted | 49.86 | 38.75 | 46 | 61.1 | 58.87 | met |
| supply rejection at 500 MHz (dB) | at least 15 | schematic | 32.38 | 21.51 | 22.29 | 32.62 | 32.55 |  |
|  |  | extracted | 30.11 | 20.67 | 20.41 | 29.86 | 29.42 | met |
| supply rejection at 10 MHz, stretch (dB) | at least 25 | schematic | 49.34 | 37.39 | 43.21 | 61.22 | 58.49 |  |
|  |  | extracted | 49.86 | 38.75 | 46 | 61.1 | 58.87 | stretch |
| supply rejection at 500 MHz, stretch (dB) | at least 25 | schematic | 32.38 | 21.51 | 22.29 | 32.62 | 32.55 |  |
|  |  | extracted | 30.11 | 20.67 | 20.41 | 29.86 | 29.42 | stretch |
| input noise at 2 GHz (nV/rtHz) | at most 18 | schematic | 9.834 | 9.048 | 11.77 | 8.595 | 11.1 |  |
|  |  | extracted | 10.77 | 9.863 | 13.01 | 9.338 | 12.28 | met |
| power at G = 7 (mW) | at most 14 | schematic | 12.16 |  |  |  |  |  |
|  |  | extracted | 12.16 |  |  |  |  | met |
| model against transistors at 1.75 GHz (ps) | at most 3 | model, schematic cell | 0.9831 | 0.235 | 0.4917 | 0.7599 | 0.7019 |  |
|  |  | model, extracted cell | 0.9865 | 0.3158 | 0.6061 | 0.8106 | 0.657 | met |
| beam peak against steer, stretch (deg) | at most 2 | model, schematic cell | 0.1036 | 0.1847 | 0.2938 | 0.06882 | 0.117 |  |
|  |  | model, extracted cell | 0.4181 | 0.4158 | 0.6004 | 0.1791 | 0.3645 | stretch |
| supply regulator phase margin (deg) | at least 60 | schematic | 74.36 | 92.17 | 91.4 | 69.44 | 73.39 |  |
|  |  | extracted | 74.12 | 92.17 | 91.4 | 69.15 | 73.1 | met |
| delay change from 1.2 V over 1.08 to 1.32 V (%) | at most 3 | schematic | 0.7459 | 0.9641 | 1.206 | 0.6343 | 0.34 |  |
|  |  | extracted | 0.6861 | 0.8653 | 1.075 | 0.5909 | 0.35 | met |
| delay spread over 30 samples, sigma over mean | at most 0.01 | schematic |  |  |  |  |  |  |
|  |  | extracted | 0.01296 | 0.01383 |  | 0.01439 |  | open |
| output load against a cell's input capacitance (%) | -2 to 2 | schematic | 10.18 | 9.767 | 10.66 | 9.769 | 10.97 |  |
|  |  | extracted | -0.01518 | -0.5147 | -1.224 | 1.531 | 1.058 | met |
| drawn cell: non-monotonic code steps (romtau_apcell) | 0 | extracted | 0 | 0 | 0 | 0 | 0 | met |

Mismatch rows give the worst of their 30 samples, and delay_spread the sigma over the mean of its 30. The rows at maximum delay (delay, RMS error, flatness, level, spread) and the cell peak are read at the gain code that the trim search chooses at each corner, and each mismatch sample at its own. The output load row holds romtau_load, with the wiring estimate placed beside it, against one further extracted cell's input at 1.75 GHz, so the schematic cell, which lacks that wiring, reads about 10 % under the load. The schematic cell also lacks about 23 fF of wiring on out, 27 fF on dl and 44 fF on d4, so it peaks more: its cell peak at ss_cold (1.06 dB at D = 0) is over the row, which the drawn cell meets with 0.62 dB. The supply figures are taken with the code pins driven from a quiet supply; high code pins tied to vdd carry its ripple into the gain tuner and lower the rejection at 10 MHz. The input noise includes the 50 ohm source. Power is at G = 7. The beam bench steers four model channels at every corner to 4.3 degrees. The three planted faults are caught in the same runs: the swapped inputs of the level amplifier fail the row level, R_lin drawn and netlisted at ten times its length fails model_delay, and the open via on the output link fails LVS.

## Use

| command | what it does |
|---|---|
| `make` | netlists the schematics into build/xschem, draws the cell into build/layout, and runs the function bench at tt |
| `make test` | runs the Python tests, then `signoff run` on every configuration in signoff/ |
| `make layout` | draws romtau_apcell with Magic into build/layout/romtau_apcell.gds |
| `make sweep-rlin` | sweeps R_lin's length at tt, ss_cold, ss_hot and ff_cold and prints the table for each (not part of CI) |
| `make ratio` | prints each cell's low-pass current gain at 10 MHz and cell 4's margins beyond saturation at the five corners, from device figures on the schematic (not part of CI) |
| `make crossed` | runs the delay, loop and supply benches at crossings beyond the locked corners, 85 C at 1.32 V among them (not part of CI) |
| `make model-check` | runs the model's self-checking testbench in Icarus and the other tests of the model |
| `make results` | writes doc/results.rst, the datasheet's tables, from the last whole run and the schematic runs under build/signoff |
| `make plots` | draws the datasheet's curves into doc/ from the last whole run (needs matplotlib) |

The project needs `signoff`, the project's sign-off, which is installed on the build machine and tested apart from this project. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending. The project also needs ngspice 45, xschem, Magic, KLayout, Netgen and Icarus Verilog (the one on PATH, and the distribution's Icarus 12 in /usr/bin, which .ci/run installs and which the model's testbench must also pass), Python 3 with numpy and pytest (.ci/run installs them into a virtual environment under build/), and the IHP SG13G2 kit under `$PDK_ROOT`. `make plots` also needs matplotlib (`build/venv/bin/python -m pip install matplotlib`).

## Ports of romtau_line

| pin | direction | function |
|---|---|---|
| in | input | RF input, from a 50 ohm source; AC-coupled inside |
| out | output | RF output, loaded inside by one further cell's input (romtau_load with its wiring estimate) and sensed by romtau_level |
| iref | input | 50 uA reference current into the pin; the pin sits up to 0.81 V above vss |
| dnK_0 .. dnK_2 | input | delay code of cell K (1 to 4), active low: D = 7 - dn, dn = 000 is maximum delay |
| g0 .. g2, gn0 .. gn2 | input | line-wide gain code G, chosen on each part at its supply and temperature as the code whose gain at 1.75 GHz and D = 7 is nearest 0 dB; a code carried over from another part or another temperature does not hold the gain within 0.5 dB; gn must be the complement of g; a higher G lowers the gain |
| vdd, vss | supply | 1.08 to 1.32 V; the rail vreg of every block is made inside from vdd |

Code levels are vss and vdd. The benches drive every code pin through 1 kohm, and the function bench gives the delay pins 100 ps edges. After power-up the line needs about 1.6 us before its delay is settled: the rail takes up to 1 us at the slow corners, where the regulator runs close to dropout, and vtrim starts at the rail and slews down at about 1 V/us.

## Files

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols, edited directly: romtau_apcell, romtau_bias, romtau_inbias, romtau_level, romtau_load, romtau_reg |
| layout/ | romtau_apcell.tcl (Magic) and the script of the layout plot |
| model/ | romtau_allpass.sv, the SystemVerilog model of one cell; romtau_probe.sv and romtau_response.sv, which measure a chain of models at one frequency; romtau_allpass_tb.sv, the self-checking testbench |
| spice/ | romtau_line.spice: romtau_chain (regulator, bias, input bias, four cells, output load, the level sense resistors, estimated routing capacitors), romtau_outload (romtau_load with the estimate of a drawn cell's input wiring) and romtau_line (the chain with its level loop) |
| benches/ | ngspice decks of the benches |
| romtau/ | Python measurement code (true delay, band figures, tone tracking and glitch, loop margin, trim search, R_lin sweep), the model fit and bench, and the beam bench |
| sweeps/ | configurations and decks of the R_lin sweep and the crossed corners |
| signoff/ | romtau.toml (kind models), romtau_apcell.toml (kind analog, the drawn cell), the locked limits and the pending list |
| doc/ | datasheet.rst with results.rst (generated by results.py) and the curves (drawn by plots.py), design_review.rst, design_notes.rst, the layout plot |
| tests/ | pytest tests of the measurement code and netlists, their cases, and the planted faults |
