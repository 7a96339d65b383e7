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

The line works at all four corners with its level loop closed, and the delay cell is drawn, passes DRC and LVS, and is simulated extracted in the line. Three rows are open after three recorded attempts each: the gain trim (the line gain at the middle code spreads 10.6 dB over the corners, more than twice the tuner's range), its mismatch run at tt, and supply rejection at 500 MHz. The model, the beam bench and the datasheet are not built yet. Every open item is listed in signoff/pending; doc/design_notes.rst gives causes and attempts.

## Results

The extracted figures come from `signoff run signoff/romtau.toml` of 2026-12-20 (SIGNOFF OPEN, 13 of 17 rows met), in which romtau_apcell is the layout extracted with capacitance only and the other blocks are their schematics with estimated wire loads; signoff labels those runs "schematic" because the line holds undrawn blocks. The schematic figures come from `signoff sim signoff/romtau.toml BENCH --corner C --schematic` of 2026-12-20, one run a bench and corner, with romtau_apcell's schematic. The drawn cell's own row comes from `signoff run signoff/romtau_apcell.toml` of 2026-12-20 (SIGNOFF PASS: DRC, LVS, extraction, the row on the extracted cell and the planted layout fault).

| row | limit | view | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|---|
| function: delay after the code edge, transient, tt alone (ps) | at least 200 | schematic | 392.9 |  |  |  |  |
|  |  | extracted | 421.7 |  |  |  | met |
| function: delay after the code edge, transient (ps) | at least 200 | schematic | 392.9 | 440.2 | 476.3 | 455.6 |  |
|  |  | extracted | 421.7 | 466.6 | 509.7 | 469.6 | met |
| delay at 1.75 GHz, D = 7 (ps) | at least 200 | schematic | 390.5 | 435.6 | 472.6 | 454.7 |  |
|  |  | extracted | 419.2 | 462.2 | 505.5 | 465.7 | met |
| non-monotonic code steps | 0 | schematic | 0 | 0 | 0 | 0 |  |
|  |  | extracted | 0 | 0 | 0 | 0 | met |
| RMS delay error, 1 to 2.5 GHz (ps) | at most 12 | schematic | 2.80 | 2.04 | 0.79 | 2.27 |  |
|  |  | extracted | 1.29 | 0.72 | 3.48 | 4.21 | met |
| gain flatness, half peak-to-peak (dB) | at most 1.5 | schematic | 1.49 | 0.66 | 0.42 | 1.12 |  |
|  |  | extracted | 0.55 | 0.49 | 1.11 | 0.56 | met |
| cell gain peak to 10 GHz (dB) | at most 1.0 | schematic | 0.98 | 0.44 | 0.25 | 0.43 |  |
|  |  | extracted | 0.72 | 0.37 | 0.39 | 0.18 | met |
| gain after trim (dB) | at most 0.5 | schematic | 4.07 | 6.60 | 5.20 | 0.03 |  |
|  |  | extracted | 2.96 | 5.55 | 3.81 | 0.95 | open |
| gain after trim, worst of 30 samples at tt (dB) | at most 0.5 | schematic | 5.23 |  |  |  |  |
|  |  | extracted | 4.12 |  |  |  | open |
| output level from vbias, worst cell (mV) | at most 50 | schematic | 2.4 | 5.0 | 1.4 | 5.2 |  |
|  |  | extracted | 2.3 | 5.0 | 1.4 | 5.3 | met |
| output level, worst of 30 samples at ss_cold (mV) | at most 50 | schematic |  | 16.0 |  |  |  |
|  |  | extracted |  | 21.6 |  |  | met |
| level loop phase margin (deg) | at least 60 | schematic | 89 | 75 | 80 | 131 |  |
|  |  | extracted | 89 | 75 | 80 | 132 | met |
| supply rejection at 10 MHz (dB) | at least 15 | schematic | 16.5 | 16.3 | 22.3 | 26.8 |  |
|  |  | extracted | 16.6 | 16.5 | 22.5 | 27.2 | met |
| supply rejection at 500 MHz (dB) | at least 15 | schematic | 9.9 | 8.5 | 9.1 | 11.8 |  |
|  |  | extracted | 7.3 | 5.9 | 6.1 | 9.4 | open |
| input noise at 2 GHz (nV/rtHz) | at most 18 | schematic | 6.8 | 5.7 | 7.6 | 8.4 |  |
|  |  | extracted | 7.4 | 6.1 | 8.3 | 10.3 | met |
| power at G = 7 (mW) | at most 14 | schematic | 11.72 |  |  |  |  |
|  |  | extracted | 11.72 |  |  |  | met |
| drawn cell: non-monotonic code steps (romtau_apcell) | 0 | extracted | 0 | 0 | 0 | 0 | met |
| model against transistors (ps) | at most 3 | model | | | | | not built |

Mismatch rows give the worst of their 30 samples. The input noise includes the 50 ohm source. Power is at G = 7. Both planted faults are caught in the same runs: the swapped inputs of the level amplifier fail the row level, and the open via on the output strap fails LVS.

## Use

| command | what it does |
|---|---|
| `make` | netlists the schematics into build/xschem, draws the cell into build/layout, and runs the function bench at tt |
| `make test` | runs the Python tests, then `signoff run` on every configuration in signoff/ |
| `make layout` | draws romtau_apcell with Magic into build/layout/romtau_apcell.gds |
| `make sweep-rlin` | sweeps R_lin's length at all four corners and prints the table for each (not part of CI) |
| `make ratio` | prints each cell's low-pass current gain at 10 MHz at the four corners, from device gm on the schematic (not part of CI) |
| `make crossed` | runs the delay and loop benches at crossings beyond the locked corners (not part of CI) |

The project needs `signoff`, the project's sign-off, which is installed on the build machine and tested apart from this project. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending. The project also needs ngspice 45, xschem, Magic, KLayout and Netgen, Python 3 with numpy and pytest (.ci/run installs them into a virtual environment under build/), and the IHP SG13G2 kit under `$PDK_ROOT`.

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
| spice/ | romtau_line.spice: romtau_chain (bias, input bias, four cells, load, estimated routing capacitors) and romtau_line (the chain with its level loop) |
| benches/ | ngspice decks of the benches |
| romtau/ | Python measurement code (true delay, band figures, tone tracking and glitch, loop margin, trim search, R_lin sweep) |
| sweeps/ | configurations and decks of the R_lin sweep and the crossed corners |
| signoff/ | romtau.toml (kind models), romtau_apcell.toml (kind analog, the drawn cell), the locked limits and the pending list |
| doc/ | design_review.rst, design_notes.rst, the layout plot |
| tests/ | pytest tests of the measurement code and netlists, their cases, and the planted faults |

The schematics of romtau_apcell, romtau_bias, romtau_inbias and romtau_load are placed by the scripts in xschem/gen from their device tables (`python3 xschem/gen/apcell.py`, `python3 xschem/gen/bias.py xschem`, from the project root), so sizes and their reasons are changed there; romtau_level is drawn directly.
