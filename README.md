# ROMTAU

ROMTAU is one channel of true-time delay for a four-element timed-array receiver on a 1 to 2.5 GHz radio chip, built at transistor level on the IHP SG13G2 kit (sg13_lv MOS, cap_cmim, rppd) for 1.08 to 1.32 V and -20 to 85 C. A 50 ohm signal enters an AC-coupled input bias cell and passes four cascaded first-order gm-C all-pass cells, which drive a load equal to one further cell's input. Each cell delays by about 2C/gm4 of its PMOS low-pass path. A 3-bit cap_cmim bank sets C, a 3-bit tuner trims gain, and an rppd resistor between gate and drain of the low-pass PMOS shapes the delay over the band. The cell follows "Compact Cascadable gm-C All-Pass True Time Delay Cell With Reduced Delay Variation Over Frequency" (Garakoui et al., IEEE Journal of Solid-State Circuits, 2015, sections II and IV), restacked from 1.8 V to 1.2 V.

```
         cc        rb
 in  o---||---+---/\/\/---+ vbias (replica of the cell input level, filtered)
              |           |
              x0     romtau_inbias <-- ibias, icas, ipull -- romtau_bias <-- iref (50 uA)
              |        vcas, vcancel                             | itail
         +----v----+   +---------+   +---------+   +---------+   |
         | apcell1 |-->| apcell2 |-->| apcell3 |-->| apcell4 |---+--+--o out
         +---------+   +---------+   +---------+   +---------+   |  |
          dn1_[2:0]     dn2_[2:0]     dn3_[2:0]     dn4_[2:0]     |  romtau_load
          g[2:0], gn[2:0], vbias, vcas, vcancel and vratio go to all four cells
                       vratio <------ romtau_level <-------------+ (out, RC-sensed, against vbias)
```

In each cell the input pair M1 (twice M2) and M2 carry the low-pass and unity paths. M1 drives the PMOS diode M4, whose gate g4 also drives M5 into the output, and R_lin sits between g4 and M4's drain side d4, which carries the delay bank. M2 and every load on the output (the diode M3, the tuner's diode and sink pairs, and the supply canceller MSC) sit under the NMOS cascodes M2C and M3C, whose gate vcas is a replica of d4 plus one VGS. Because every DC load is referenced to vbias, the output level fixes the DC low-pass current gain. The level loop romtau_level senses the line output through an RC filter and drives vratio, the gate of the PMOS ratio device M4R between M4 and d4 in every cell, so that the line output sits at vbias. The canceller MSC is gated by vcancel, which is vbias at DC and follows vdd above 0.9 MHz, and takes back the supply ripple that M1 and M5 put on the output. The delay cell is drawn in Magic (layout/romtau_apcell.tcl) and placed four times.

![romtau_apcell layout](doc/romtau_apcell_layout.png)

The line works at all four corners with its level loop closed, and the delay cell is drawn, passes DRC and LVS, and is simulated extracted in the line. Three rows are open after three recorded attempts each: the gain trim (the line gain at the middle code spreads 10.6 dB over the corners, more than twice the tuner's range), its mismatch run at tt, and supply rejection at 500 MHz. A real-number SystemVerilog model of the cell, fitted at each corner, meets the extracted cell within 0.2 ps of delay at 1.75 GHz on every code, and four model channels steer a beam to 3.57 degrees, the widest angle that the worst corner allows, at every corner. Every open item is listed in signoff/pending; doc/design_notes.rst gives causes and attempts, and doc/datasheet.rst is the reference manual.

## Results

The extracted figures come from `signoff run signoff/romtau.toml` of 2026-12-20 (SIGNOFF OPEN, 14 of 17 binding rows met), in which romtau_apcell is the layout extracted with capacitance only and the other blocks are their schematics with estimated wire loads; signoff labels those runs "schematic" because the line holds undrawn blocks. The schematic figures come from `signoff sim signoff/romtau.toml BENCH --corner C --schematic` of 2026-12-20, one run a bench and corner, with romtau_apcell's schematic. Model rows hold the SystemVerilog model, fitted at each corner, against the same view of the cell. The drawn cell's own row comes from `signoff run signoff/romtau_apcell.toml` of 2026-12-20 (SIGNOFF PASS: DRC, LVS, extraction, the row on the extracted cell and the planted layout fault). The table is printed by `python3 doc/results.py build/signoff/romtau/spec 'build/signoff/schem.*/spec' DATE markdown`; doc/datasheet.rst holds the same table with the steer angle, the model's parameters and the curves.

| row | limit | view | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|---|
| function, tt alone (ps) | at least 200 | schematic | 392.9 |  |  |  |  |
|  |  | extracted | 421.7 |  |  |  | met |
| function, delay after the code edge (ps) | at least 200 | schematic | 392.9 | 440.2 | 476.3 | 455.6 |  |
|  |  | extracted | 421.7 | 466.6 | 509.7 | 469.6 | met |
| delay at 1.75 GHz, D = 7 (ps) | at least 200 | schematic | 390.5 | 435.6 | 472.6 | 454.7 |  |
|  |  | extracted | 419.2 | 462.2 | 505.5 | 465.7 | met |
|  |  | model, schematic cell | 391.6 | 438.4 | 474.4 | 452.8 |  |
|  |  | model, extracted cell | 422 | 466.4 | 508.8 | 466 |  |
| non-monotonic code steps | at most 0 | schematic | 0 | 0 | 0 | 0 |  |
|  |  | extracted | 0 | 0 | 0 | 0 | met |
| RMS delay error, 1 to 2.5 GHz (ps) | at most 12 | schematic | 2.8 | 2.038 | 0.7886 | 2.275 |  |
|  |  | extracted | 1.293 | 0.7167 | 3.477 | 4.213 | met |
| gain flatness, half peak-to-peak (dB) | at most 1.5 | schematic | 1.489 | 0.6562 | 0.4228 | 1.125 |  |
|  |  | extracted | 0.5466 | 0.491 | 1.106 | 0.5637 | met |
| cell gain peak to 10 GHz (dB) | at most 1 | schematic | 0.9779 | 0.4449 | 0.2468 | 0.4299 |  |
|  |  | extracted | 0.7197 | 0.3732 | 0.3941 | 0.1802 | met |
| gain after trim (dB) | at most 0.5 | schematic | 4.073 | 6.599 | 5.198 | 0.02656 |  |
|  |  | extracted | 2.956 | 5.546 | 3.814 | 0.9525 | open |
| gain after trim, worst of 30 samples (dB) | at most 0.5 | schematic | 5.229 |  |  |  |  |
|  |  | extracted | 4.117 |  |  |  | open |
| output level from vbias, worst cell (mV) | at most 50 | schematic | 2.365 | 4.983 | 1.449 | 5.159 |  |
|  |  | extracted | 2.319 | 5.006 | 1.415 | 5.275 | met |
| output level, worst of 30 samples (mV) | at most 50 | schematic |  | 16 |  |  |  |
|  |  | extracted |  | 21.57 |  |  | met |
| level loop phase margin (deg) | at least 60 | schematic | 88.7 | 74.78 | 80.47 | 131.1 |  |
|  |  | extracted | 88.74 | 74.78 | 80.47 | 132.1 | met |
| supply rejection at 10 MHz (dB) | at least 15 | schematic | 16.5 | 16.27 | 22.31 | 26.78 |  |
|  |  | extracted | 16.6 | 16.46 | 22.54 | 27.16 | met |
| supply rejection at 500 MHz (dB) | at least 15 | schematic | 9.946 | 8.462 | 9.091 | 11.78 |  |
|  |  | extracted | 7.274 | 5.904 | 6.063 | 9.439 | open |
| supply rejection at 10 MHz, stretch (dB) | at least 25 | schematic | 16.5 | 16.27 | 22.31 | 26.78 |  |
|  |  | extracted | 16.6 | 16.46 | 22.54 | 27.16 | stretch |
| supply rejection at 500 MHz, stretch (dB) | at least 25 | schematic | 9.946 | 8.462 | 9.091 | 11.78 |  |
|  |  | extracted | 7.274 | 5.904 | 6.063 | 9.439 | stretch |
| input noise at 2 GHz (nV/rtHz) | at most 18 | schematic | 6.838 | 5.673 | 7.587 | 8.418 |  |
|  |  | extracted | 7.37 | 6.079 | 8.282 | 10.26 | met |
| power at G = 7 (mW) | at most 14 | schematic | 11.72 |  |  |  |  |
|  |  | extracted | 11.72 |  |  |  | met |
| model against transistors at 1.75 GHz (ps) | at most 3 | model, schematic cell | 0.2252 | 0.3679 | 0.3671 | 0.4047 |  |
|  |  | model, extracted cell | 0.1194 | 0.1733 | 0.1912 | 0.121 | met |
| beam peak against steer, stretch (deg) | at most 2 | model, schematic cell | 0.252 | 0.1489 | 0.159 | 0.127 |  |
|  |  | model, extracted cell | 0.05097 | 0.3196 | 0.4843 | 0.1838 | stretch |
| drawn cell: non-monotonic code steps (romtau_apcell) | 0 | extracted | 0 | 0 | 0 | 0 | met |

Mismatch rows give the worst of their 30 samples. The input noise includes the 50 ohm source. Power is at G = 7. The beam bench steers four model channels at every corner to 3.57 degrees, the widest angle that the worst corner's delay range allows (37.4 ps at ff_cold, extracted cell). The three planted faults are caught in the same runs: the swapped inputs of the level amplifier fail the row level, R_lin drawn and netlisted at ten times its length fails model_delay (the cell's pole pair peaks in band and the model can no longer follow it), and the open via on the output strap fails LVS.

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

The project needs `signoff`, the project's sign-off, which is installed on the build machine and tested apart from this project. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending. The project also needs ngspice 45, xschem, Magic, KLayout, Netgen and Icarus Verilog, Python 3 with numpy and pytest (.ci/run installs them into a virtual environment under build/), and the IHP SG13G2 kit under `$PDK_ROOT`. `make plots` also needs matplotlib (`build/venv/bin/python -m pip install matplotlib`).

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
| xschem/ | leaf schematics and symbols: romtau_apcell, romtau_bias, romtau_inbias, romtau_level, romtau_load; gen/ holds the scripts that place four of them |
| layout/ | romtau_apcell.tcl (Magic) and the script of the layout plot |
| model/ | romtau_allpass.sv, the SystemVerilog model of one cell; romtau_probe.sv and romtau_response.sv, which measure a chain of models at one frequency; romtau_allpass_tb.sv, the self-checking testbench |
| spice/ | romtau_line.spice: romtau_chain (bias, input bias, four cells, load, estimated routing capacitors) and romtau_line (the chain with its level loop) |
| benches/ | ngspice decks of the benches |
| romtau/ | Python measurement code (true delay, band figures, tone tracking and glitch, loop margin, trim search, R_lin sweep), the model fit and bench, and the beam bench |
| sweeps/ | configurations and decks of the R_lin sweep and the crossed corners |
| signoff/ | romtau.toml (kind models), romtau_apcell.toml (kind analog, the drawn cell), the locked limits and the pending list |
| doc/ | datasheet.rst with results.rst (generated by results.py) and the curves (drawn by plots.py), design_review.rst, design_notes.rst, the layout plot |
| tests/ | pytest tests of the measurement code and netlists, their cases, and the planted faults |

The schematics of romtau_apcell, romtau_bias, romtau_inbias and romtau_load are placed by the scripts in xschem/gen from their device tables (`python3 xschem/gen/apcell.py`, `python3 xschem/gen/bias.py xschem`, from the project root), so sizes and their reasons are changed there; romtau_level is drawn directly.
