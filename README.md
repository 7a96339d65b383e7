# ROMTAU

ROMTAU is one channel of true-time delay for a four-element timed-array receiver on a 1 to 2.5 GHz radio chip, built at transistor level on the IHP SG13G2 kit (sg13_lv MOS, cap_cmim, rppd) for 1.08 to 1.32 V and -20 to 85 C. A 50 ohm signal enters an AC-coupled input bias cell and passes four cascaded first-order gm-C all-pass cells, which drive a load equal to one further cell's input. Each cell delays by about 2C/gm of its PMOS low-pass path. A 3-bit cap_cmim bank sets C, a 3-bit tuner trims gain, and an rppd resistor between gate and drain of the low-pass PMOS shapes the delay over the band. The cell follows "Compact Cascadable gm-C All-Pass True Time Delay Cell With Reduced Delay Variation Over Frequency" (Garakoui et al., IEEE Journal of Solid-State Circuits, 2015, sections II and IV), restacked from 1.8 V to 1.2 V.

```
        cc          rb
 in o---||---+----/\/\/----+ filtered replica level
             | x0          |
             |        romtau_inbias <-- ibias -- romtau_bias <-- iref (50 uA)
             |           |      |
             |         vbias  vsink (vbias at DC, vdd ripple above 5 MHz)
        +----v----+   +---------+   +---------+   +---------+
        | apcell1 |-->| apcell2 |-->| apcell3 |-->| apcell4 |--+--o out
        +---------+   +---------+   +---------+   +---------+  |
         dn1_[2:0]     dn2_[2:0]     dn3_[2:0]     dn4_[2:0]  romtau_load
         g[2:0], gn[2:0], vbias and vsink go to all four cells
```

This is a first cut. The line works at tt and ff_cold. At ss_cold and ss_hot the cell output levels fall from cell to cell until cell 4 leaves saturation, so most rows are open there; doc/design_notes.rst gives the cause. Every open row is listed in signoff/pending with its best figure.

## Results

Figures from `signoff run signoff/romtau.toml` of 2026-12-19 on the schematic netlists (with junction areas and estimated wire loads). No layout is extracted yet and no model exists, so every figure is from the schematic.

| row | limit | view | tt | ff_cold | ss_hot | ss_cold | status |
|---|---|---|---|---|---|---|---|
| function: delay after the code edge, transient (ps) | at least 200 | schematic | 571.8 | 404.9 | none | none | open |
| delay at 1.75 GHz, D = 7 (ps) | at least 200 | schematic | 569.1 | 402.6 | 876 | none | open |
| non-monotonic code steps | 0 | schematic | 0 | 0 | 0 | 3 | open |
| RMS delay error, 1 to 2.5 GHz (ps) | at most 12 | schematic | 25.5 | 8.3 | 96.4 | none | open |
| gain flatness, half peak-to-peak (dB) | at most 1.5 | schematic | 0.71 | 0.59 | 7.86 | none | open |
| cell gain peak to 10 GHz (dB) | at most 1.0 | schematic | 0.68 | 0.62 | 15.7 | 12.0 | open |
| gain after trim (dB) | at most 0.5 | schematic | 0.22 | 1.60 | 5.12 | 27.2 | open |
| gain after trim, 30 mismatch samples at tt (dB) | at most 0.5 | schematic | 0.31 | | | | met |
| supply rejection at 10 MHz (dB) | at least 15 | schematic | 1.5 | 4.1 | -6.3 | 58.6 | open |
| supply rejection at 500 MHz (dB) | at least 15 | schematic | 2.4 | 4.4 | 4.9 | 27.3 | open |
| ripple sink current, least of four cells (uA) | at least 10 | schematic | 50.0 | 55.8 | 15.3 | 0.0 | open |
| input noise at 2 GHz (nV/rtHz) | at most 18 | schematic | 10.9 | 9.0 | 28.9 | 92.3 | open |
| power at G = 7 (mW) | at most 14 | schematic | 13.06 | | | | met |
| model against transistors (ps) | at most 3 | model | | | | | not built |

"none" means that the bench ran and its measurement refused the result, because the line's output level had collapsed. The ss_cold supply rejection is high only because cell 4 is off. The input noise includes the 50 ohm source. The ripple sink row is the project's own: it holds the fix of R10 in doc/design_review.rst.

## Use

| command | what it does |
|---|---|
| `make` | netlists the schematics into build/xschem and runs the function bench at tt, printing the line's delay |
| `make test` | runs the Python tests, then `signoff run` on every configuration in signoff/ |
| `make sweep-rlin` | sweeps R_lin at ss_hot, ff_cold and tt and prints the table for each (not part of CI) |

The project needs the `signoff` command (the project's sign-off, installed on the build machine), ngspice 45, xschem, Python 3 with numpy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is in signoff/pending.

## Ports of romtau_line

| pin | direction | function |
|---|---|---|
| in | input | RF input, from a 50 ohm source; AC-coupled inside |
| out | output | RF output, loaded inside by romtau_load |
| iref | input | 50 uA reference current into the pin |
| dnK_0 .. dnK_2 | input | delay code of cell K (1 to 4), active low: D = 7 - dn, dn = 000 is maximum delay |
| g0 .. g2, gn0 .. gn2 | input | line-wide gain code G; gn must be the complement of g |
| vdd, vss | supply | 1.08 to 1.32 V |

Code levels are vss and vdd. The benches drive every code pin through 1 kohm, with 100 ps edges in the function bench.

## Files

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols: romtau_apcell, romtau_bias, romtau_inbias, romtau_load |
| spice/ | romtau_line.spice, the line with its estimated routing capacitors |
| benches/ | ngspice decks of the benches |
| romtau/ | Python measurement code (true delay, band figures, tone tracking, trim search, R_lin sweep) |
| sweeps/ | the R_lin sweep configuration and deck |
| signoff/ | romtau.toml, the locked limits and the pending list |
| doc/ | design_review.rst, design_notes.rst |
| tests/ | pytest tests of the measurement code, with their cases |
