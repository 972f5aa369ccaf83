# nuthatch-taps

nuthatch-taps is a programmable analog dispersive delay line on IHP SG13G2 for the radar and spectral front end of a
sensor chip. It gives 400 ps of linear group-delay variation from 1.5 to 4.5 GHz (Range A), or half that slope
(Range B), selected by the RANGE pin of its weight bank. A 16-tap line from the same cells, `ddl16`, gives 800 ps
(Range A16) or 400 ps (Range B16), and `ddl_hb`, the same line on shorter sections, gives 100 ps (Range H) or
50 ps (Range H2) from 10 to 20 GHz.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), is the user guide: pins, operating conditions, programming
the weights, the electrical characteristics over the corners and the curves of each view.

The line is a backward-wave transversal filter. An npn13G2 emitter follower drives a lumped 50 ohm base line through
a series rppd that matches it to the line, so that a wave returning from the line is absorbed. Eight tap cells with
signed 4-bit weights inject current into a differential 50 ohm collector line, and the output is taken at the
backward port of the collector line, so tap k arrives k x 89 ps after tap 0. Each tap is an npn13G2 quad steered by a
split-unit tail DAC. The weights are synthesized in Tcl by complex least squares against a linear-chirp group-delay
target, on a model of the drawn line at the typical, slow and fast corners: the lumped inductors with the node
admittances of the extracted tap cell and odd-node capacitors, the extracted buffers' responses, and the extracted
tap cell's simulated gain against code. Each set is chosen for equal margins to its window at the slow and fast
corners under mismatch.

```
 RFIN --[input_buffer]--||-- base line: L/2, 16 x (L, C), L/2 ---------------- [line_termination] -- VBB
                                |node 0      |node 2  ...   |node 14
                              [tap 0]      [tap 1]   ...  [tap 7]
                                |  |         |  |           |  |
 RFOUT --[output_buffer]== collector lines P and N: L/2, 16 x (L, C), L/2 == [line_termination] -- VCC
 IREF --[bias_tree]-- IB_TAP[7:0], IB_IN, IB_OUT, VBB, VBIN, VBO
```

Each tap interval is two LC sections per line, L = 1.1 nH and C = 450 fF (22.25 ps, 49.4 ohm, cut-off 14.3 GHz).
The inductors are lumped models with a Q of 10 at 3 GHz, outside the drawn core. Capacitors are cap_cmim and
resistors rppd. Every other part of the core is drawn, and every line figure is simulated on the extracted netlists
of all six leaf cells.

## Results

Every figure in the tables below is from the sign-off run `signoff run signoff/ddl.toml` that CI made on commit
2338ef4 in a fresh clone, which ended in SIGNOFF PASS (65 of 65 specification items with the 16-tap rows, 4 of 4
planted faults), as did the six block configurations and the line above 10 GHz. CI took 27 minutes and
162.1 CPU-minutes on 8 cores. Every line bench
places the extracted netlists of all six drawn leaf cells (Magic, capacitance only) between the lumped line
inductors, so the View column says "extracted core". The line benches take their codes from the weight bank after
reset. The model rows come from the Verilog-A model line, whose parameters the model bench takes from the extracted
blocks at the same corner. The logic rows come from Icarus and the OpenROAD flow. Slow is ss, 1.9 V, -40 C with
worst-case passives and bipolars, and fast is ff, 2.1 V, 105 C with best-case ones. The margin is the distance to
the limit at the worst corner. All figures are untrimmed.

| Figure | Limit | View | Typical | Slow | Fast | Margin at the worst corner | Unit |
|---|---|---|---|---|---|---|---|
| Range A group-delay variation, 1.5 to 4.5 GHz | 340 to 460 | extracted core | 405.1 | 424.6 | 371.9 | 31.9 (fast) | ps |
| Range B group-delay variation, 1.5 to 4.5 GHz | 160 to 240 | extracted core | 196.0 | 203.3 | 192.7 | 32.7 (fast) | ps |
| Range A burst arrival difference, 4.0 minus 2.0 GHz | 210 min | extracted core | 275.5 | 293.4 | 251.9 | 41.9 (fast) | ps |
| Range A group-delay ripple, rms | 40 max | extracted core | 12.0 | 20.8 | 12.1 | 19.2 (slow) | ps |
| Range A S21 minimum | -6 min | extracted core | 1.03 | 1.66 | -0.37 | 5.63 (fast) | dB |
| Range A S21 spread | 6 max | extracted core | 1.09 | 1.41 | 0.82 | 4.59 (slow) | dB |
| S11 maximum, Range A | -8 max | extracted core | -27.0 | -24.4 | -23.7 | 15.7 (fast) | dB |
| S11 maximum, Range B | -8 max | extracted core | -27.0 | -24.4 | -23.7 | 15.7 (fast) | dB |
| S22 maximum, Range A | -8 max | extracted core | -39.5 | -25.5 | -26.1 | 17.5 (slow) | dB |
| S22 maximum, Range B | -8 max | extracted core | -39.5 | -25.4 | -26.1 | 17.4 (slow) | dB |
| Supply power, worst of 32 codes | 130 max | extracted core | 108.9 |  |  | 21.1 | mW |
| Largest Vce at 2.1 V, -40 and 105 C, all codes | 1.6 max | extracted core | 1.416 | 1.434 | 1.398 | 0.166 (slow) | V |
| Smallest mu up to 20 GHz | 1 min | extracted core | 6.02 | 6.12 | 5.64 | 4.64 (fast) |  |
| Model against transistors, Range A variation | 8 max | model | 3.91 | 4.81 | 3.57 | 3.19 (slow) | % |
| Model line, Range A variation (project row) | 340 to 460 | model | 389.3 | 404.1 | 358.6 | 18.6 (fast) | ps |
| Weight bank testbench, failed checks | 0 max | RTL | 0 |  |  | 0 |  |
| Weight bank outputs unknown after reset | 0 max | RTL | 0 |  |  | 0 |  |
| Weight bank routing violations | 0 max | routed | 0 |  |  | 0 |  |
| Weight bank setup slack at 50 MHz, 5 % derate | 0 min | routed |  | 9.83 | 10.98 | 9.83 (slow) | ns |
| Weight bank hold slack, 5 % derate | 0 min | routed |  | 0.79 | 0.22 | 0.22 (fast) | ns |
| Ring-down 4 ns after a 20 ps kick (project row) | -6 max | extracted core | -25.8 | -22.5 | -21.6 | 15.6 (fast) | dB |
| Cut-off mode decay at fast taken to -40 C, 10 mismatch samples (project row) | 1.5 min | extracted core |  |  | 14.49 to 16.09 (sigma 0.48) | 12.99 | dB/ns |
| Range A S21 minimum at slow taken to 105 C (project row) | -6 min | extracted core |  | -4.38 |  | 1.62 | dB |
| Range B S21 minimum at slow taken to 105 C (project row) | -6 min | extracted core |  | -4.51 |  | 1.49 | dB |
| VBB overshoot after a 20 uA load step, tree alone and with the line's 63 pF (project rows) | 10 max | extracted core | 0.00 and 0.00 | 0.00 and 0.00 | 0.00 and 0.56 | 9.44 | % |
| Code pins off the weight bank's levels, Range A, Range B and burst (project rows) | 0 max | extracted core | 0 | 0 | 0 | 0 |  |
| Input 1 dB compression at 3 GHz (stretch) | -12 min | extracted core | -9.55 | -10.01 | -8.72 | 1.99 (slow) | dBm |
| Range A ripple, rms (stretch) | 25 max | extracted core | 12.0 | 20.8 | 12.1 | 4.2 (slow) | ps |

The supply power is the largest over the 32 codes at typical. The Vce figure is the largest of every npn13G2 over
all codes at 2.1 V at both temperature ends of each corner. It is read at the bias point. The ring-down is the
output energy in the sixth ns after a 20 ps kick against the second ns. The project's rows `s21_min_a_slow_hot` and
`s21_min_b_slow_hot` hold both ranges' S21 at the slow corner taken to 105 C, the crossing where the gain is lowest.
The row `cutoff_mode_decay` drives an AC current into node 8 of the base line and reads how fast its strongest
response from 13.5 to 15.5 GHz decays, from the group delay at the peak, for Range A, Range B and every tap at +15
over 10 mismatch samples at the fast corner taken to -40 C, where the taps' Miller conductance is largest. A mode
that grows reads below 0. VBB is held by a feedback loop in the bias tree, and its two overshoot rows show that
loop's stability, with its phase and gain margins held by the bias tree's own configuration. The weight bank's
slacks are read from the routed design one Liberty corner at a time, so they sit in the slow and fast columns
although the row runs once.

Mismatch is run with 20 fixed seeds in every sign-off run, at typical for Range A and at the slow and fast corners
for both ranges, where the delay sits at the ends of its windows. Every sample converges and holds. The ranges below
are from the same CI run. Under mismatch the Range A ripple at slow reaches 27.2 ps, above the 25 ps of the stretch
row, which is judged at the nominal corners only.

| Figure | Limit | View | Typical | Slow | Fast | Unit |
|---|---|---|---|---|---|---|
| Range A group-delay variation | 340 to 460 | extracted core | 397.7 to 409.4 (sigma 2.9) | 416.3 to 432.4 (sigma 3.7) | 364.1 to 376.0 (sigma 3.0) | ps |
| Range B group-delay variation | 160 to 240 | extracted core |  | 197.7 to 211.4 (sigma 3.9) | 186.9 to 196.1 (sigma 3.0) | ps |
| Range A group-delay ripple, rms | 40 max | extracted core | 9.1 to 16.1 | 16.6 to 27.2 | 10.8 to 13.3 | ps |
| Margin to the window, Range A | | | | 27.6 | 24.1 | ps |
| Margin to the window, Range B | | | | 28.6 | 26.9 | ps |

The synthesized codes are Range A 1 2 6 4 -2 -15 10 -6 and Range B 0 1 3 6 5 -15 4 -2 for taps 0 to 7. The synthesis
models the drawn line from the extracted cells at each corner and chooses each set for equal margins at the two ends
of its window, less the spread that mismatch showed there. For these sets the model reads Range A within 0.5 % and
Range B within 2.2 % of the line at typical (see "Synthesis model of the drawn line" in `doc/design_notes.rst`).
Of the 8-tap S21 rows, Range B at slow taken to 105 C has the least margin, 1.49 dB.

The blocks were also run at seven crossings of process, supply, temperature and passives that CI does not run
(`make crossed`, described under "Crossed corners" in `doc/design_notes.rst`). On commit 30634b8, before the rest of
the core was drawn, every crossing held every limit. The lowest S21 was at ss, 1.9 V and 105 C (-2.74 dB for Range
A, -4.06 dB for Range B), the largest Vce was 1.429 V at ss, 2.1 V and -40 C, and the ring-down read -22.0 dB or
less. The crossings were not run again on the drawn core.

## Layout

Every leaf is drawn by a Magic script of its own under `layout/`, from the kit's devices (`make layout` writes
`build/gds/CELL.gds` and the LEF abstract `build/lef/CELL.lef`, and `make layout-png` draws the pictures below
from the GDS with `layout/layout_png.py`). Each block is judged alone by `signoff run signoff/CELL.toml`, with
DRC in the kit's KLayout deck, LVS, extraction, the LEF abstract and its own locked row on the extracted netlist,
and every line bench places the extracted netlists of all six. Only the lumped line inductors stay outside the
drawn core. The figures below are from the sign-off runs that CI made on commit 2338ef4 in a fresh clone.

| Block | Area (um2) | Extracted wiring (fF) | Locked row, typical / slow / fast | Limit |
|---|---|---|---|---|
| `tap_cell` | 30536 | 1709 | BASE, OUTP, OUTN within 0.05 % of 450 fF at 3 GHz (typical) | 3 % |
| `line_caps` | 1928 | 69 | B, P, N within 0.05 % of 450 fF at 3 GHz (typical) | 3 % |
| `line_termination` | 43548 | 237 | reflection of each line end -25.8 / -26.5 / -21.6 dB | -8 dB |
| `input_buffer` | 67495 | 725 | S11 at RFIN -27.1 / -24.4 / -23.7 dB | -8 dB |
| `output_buffer` | 60496 | 1821 | S22 at RFOUT -39.4 / -25.6 / -26.1 dB | -8 dB |
| `bias_tree` | 40233 | 565 | VBB overshoot after a load step with the line's decoupling 0 / 0 / 0.56 % | 10 % |

The bias tree's VBB loop also holds the project's rows of phase margin (63.2 degrees or more at every corner,
limit 45) and gain margin (39.7 dB or more, limit 10), read through a double-injection probe that keeps the loop's
operating point. DRC finds no error and LVS matches in every block. Two planted layout faults, a pair of DAC units
drawn on the wrong bit of the tap cell and the first output pair's collectors crossed, are refused by LVS.

![tap cell layout](doc/tap_cell_layout.png)

The 32 npn13G2 units of the tap cell's quad form a 4 by 8 common-centroid array in which QPB and QNB, whose bases
are on BASE, sit on one diagonal of every 2 by 2 group and each device's eight units are point-symmetric about the
centre. The 30 DAC units lie in one row, mirrored in pairs about the mirror diode and closed by a dummy at each end.
BASE leaves the cell on the west edge and OUTP and OUTN on the north edge. The padding capacitors were trimmed on
the extracted cell.

![input buffer layout](doc/input_buffer_layout.png) ![output buffer layout](doc/output_buffer_layout.png)

The input follower's eight units share one collector track, and its 32 sink units of two 10 um fingers lie in one row
with the mirror diode in the middle and a dummy at each end. The 20 pF coupling capacitor sits on the emitter side of
the series match, so that its bottom plates load the low-impedance emitter rather than the matched node. RFIN leaves
on the west edge toward the pad and LINE on the east edge toward the base line. In the output buffer each pair is a
common-centroid array of Nx = 1 units, its loads and the near-end terminations are matched rppd segments side by
side, and the tail sinks of each pair are interdigitated about the mirror diode. INP and INN leave on the west edge
toward the collector lines and RFOUT on the east edge.

![bias tree layout](doc/bias_tree_layout.png) ![line termination layout](doc/line_termination_layout.png)
![line caps layout](doc/line_caps_layout.png)

The bias tree's PMOS and NMOS mirror outputs are interdigitated in two rows with dummies at the ends, the VBB loop
pair is drawn about one centre, and its replica, VBIN and VBO resistors are chains of one rppd segment. The tap
currents and VBB leave on the north edge toward the taps. The three termination rppd are equal and stacked, with
their line ends on the west edge toward the last half inductors, and `line_caps` holds one odd node of all three
lines (the base-line capacitor behind its 2 ohm damping rppd) with B on the west edge and P and N on the north.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VCC | supply | 1.9 to 2.1 V |
| VDIG | supply | 1.08 to 1.32 V, level of the code pins |
| VSS | supply | ground |
| RFIN | input | DC-coupled 50 ohm input; put a DC block of 1 nF or more in front of it |
| RFOUT | output | DC-coupled 50 ohm output; put a DC block of 1 nF or more behind it |
| IREF | input | 100 uA sourced into the pin |
| SIGN[7:0] | input | sign of tap k, 1 is negative |
| MAG[31:0] | input | magnitude of tap k on MAG[4k+3:4k] |

In SPICE the buses are flattened to SIGN0 to SIGN7 and MAG0 to MAG31. The synthesized codes are in
`data/weights.tsv`, and as the 40-bit words WEIGHT_RANGE_A and WEIGHT_RANGE_B in `rtl/weight_defaults.svh`
(bit 5k+4 is the sign of tap k and bits 5k+3 to 5k its magnitude).

## 16-tap line

`ddl16` (`spice/ddl16.spice`) is the same line with sixteen taps, 800 ps of linear group-delay variation from 1.5
to 4.5 GHz (Range A16) or 400 ps (Range B16). Both cores are one tap interval placed end to end
(`spice/tap_interval.spice`: half a section, the tap node, a whole section, the odd node and half a section on each
line), eight times in `ddl_core` and sixteen in `ddl16_core`, so the 16-tap line has 32 sections a line from the
same drawn cells. Sixteen taps would put 24 mA on each collector line, so a choke of 20 nH and 40 ohm (`line_choke`,
a lumped model outside the drawn core) feeds each collector line from VCC halfway along it. The schematic leaf
`bias16` mirrors IREF into each tap at 62.5 uA, the input follower at 50 uA and the output buffer at 110 uA, which
keeps the supply power within 130 mW. The bias tree still sets VBB, VBIN and VBO.

```
 RFIN --[input_buffer]--||-- base line: 16 x (L/2, L, L/2) ---------------------------- [line_termination] -- VBB
                                |tap 0  |tap 1 ... |tap 7     |tap 8 ... |tap 15
 RFOUT --[output_buffer]== collector lines P and N: 16 x (L/2, L, L/2) ================ [line_termination] -- VCC
                                                              |
                                              VCC --[line_choke]-- each collector line, between taps 7 and 8
 IREF --[bias_tree]-- VBB, VBIN, VBO        IREF --[bias16]-- IB_TAP[15:0], IB_IN, IB_OUT
```

CI runs `line_a16` and `line_b16` at typical and at slow taken to 105 C, and the 16-tap bank's Icarus benches,
because it has no time left for more within 30 minutes on 8 cores. `make ddl16-records` runs every other 16-tap
row, and `make plots16` draws the datasheet's 16-tap curves from those records. The figures below are from `make ddl16-records` on commit
938ba1b; the View is the extracted core with `bias16` as schematic. Their rows are listed in `signoff/pending` as judged outside CI.

| Figure | Limit | Typical | Slow | Fast | Margin at the worst corner | Unit |
|---|---|---|---|---|---|---|
| Range A16 group-delay variation, 1.5 to 4.5 GHz | 680 to 920 | 810.0 | 868.7 | 730.0 | 50.0 (fast) | ps |
| Range B16 group-delay variation, 1.5 to 4.5 GHz | 340 to 460 | 400.2 | 431.7 | 368.9 | 28.3 (slow) | ps |
| Range A16 group-delay ripple, rms | 20 max | 14.0 | 14.8 | 16.7 | 3.3 (fast) | ps |
| Range B16 group-delay ripple, rms | 15 max | 11.3 | 12.4 | 12.6 | 2.4 (fast) | ps |
| Range A16 burst arrival difference, 4.0 minus 2.0 GHz | 420 min | 532.2 | 575.6 | 476.1 | 56.1 (fast) | ps |
| Range A16 S21 minimum | -6 min | 1.09 | 0.96 | -0.80 | 5.20 (fast) | dB |
| Range B16 S21 minimum | -6 min | 2.32 | 2.80 | 0.33 | 6.33 (fast) | dB |
| Range A16 S21 minimum at slow taken to 105 C | -6 min | | -5.84 | | 0.16 | dB |
| Range B16 S21 minimum at slow taken to 105 C | -6 min | | -3.85 | | 2.15 | dB |
| Range A16 S21 spread | 6 max | 1.48 | 2.80 | 1.60 | 3.20 (slow) | dB |
| Range B16 S21 spread | 6 max | 1.15 | 1.65 | 1.51 | 4.35 (slow) | dB |
| S11 maximum, Range A16 and B16 | -8 max | -27.0 | -24.2 | -23.7 | 15.7 (fast) | dB |
| S22 maximum, Range A16 and B16 | -8 max | -37.7 | -25.8 | -25.5 | 17.5 (fast) | dB |
| Supply power, worst of 32 codes | 130 max | 123.8 | | | 6.2 | mW |
| Largest Vce at 2.1 V, -40 and 105 C, all codes | 1.6 max | 1.491 | 1.532 | 1.448 | 0.068 (slow) | V |
| Smallest tap Vcb at slow, -40 and 105 C, all codes | 0.30 min | | 0.339 | | 0.039 | V |
| Smallest mu up to 20 GHz | 1 min | 6.00 | 6.13 | 5.59 | 4.59 (fast) |  |
| Ring-down, eighth ns after a kick against the second | -6 max | -22.9 | -30.9 | -21.9 | 15.9 (fast) | dB |
| Range A16 variation, 20 mismatch samples at typical | 680 to 920 | 800.7 to 817.8 | | | 120.7 | ps |
| Range A16 ripple, 20 mismatch samples at typical | 20 max | 7.2 to 19.1 | | | 0.9 | ps |
| Code pins against the bank after reset, both ranges | 0 max | 0 | 0 | 0 | 0 |  |

Range A16 S21 at slow taken to 105 C has the least margin, 0.16 dB, and CI holds it in every sign-off run. The
ripple rows come next: Range A16 reads up to 19.1 ps under mismatch at typical and 16.7 ps at fast, and Range B16
12.6 ps at fast, against 20 and 15 ps.

### Weight bank of the 16-tap line

The 16-tap line `ddl16` takes its codes from the same RTL. `rtl/weight_bank.sv` has the parameter TAPS (8 by
default) and the reset sets RESET_RANGE_A and RESET_RANGE_B, which default to the 8-tap sets of
`rtl/weight_defaults.svh`. Any other tap count must set both reset sets, or its pins stay unknown after reset.
`rtl/weight_bank16.sv` is the 16-tap bank, with TAPS = 16 and the sets WEIGHT16_RANGE_A and WEIGHT16_RANGE_B
of `rtl/weight_defaults16.svh`, whose codes are in `data/weights16.tsv` under the ranges a16 and b16. Its ports
are those of the 8-tap bank with WEIGHT[79:0], SIGN[15:0] and MAG[63:0], and tap k keeps WEIGHT[5k+4:5k].

| Command | Runs | Prints |
|---|---|---|
| `tclsh scripts/logic_bench.tcl bench16` | self-checking testbench of the 16-tap bank in Icarus, seed 1 | `failures = N` |
| `tclsh scripts/logic_bench.tcl reset16` | power-up reset test of the 16-tap bank | `unknown_outputs = N` |
| `tclsh tests/weight_bank_pins.tcl` | code pin includes of both banks in ngspice, both RANGE levels | `failures = N` |
| `tclsh scripts/flow.tcl --design weight_bank16 --record data/flow_weight_bank16.tsv` | the 16-tap bank through the OpenROAD flow on 2 cores | the flow figures |

`benches/weight_bank_tb.sv` and `benches/weight_bank_reset_tb.sv` take the tap count as a parameter and run both
banks. For sixteen taps the testbench loads each tap of both banks, walks a one through all 80 WEIGHT bits, changes
RANGE, resets at both RANGE levels and runs 4000 random cycles, against a model that reads `data/weights16.tsv`.
A 16-tap line bench places `weight_bank_pins16` (from `benches/weight_bank_pins16.spice`) as `xcodes`, then
includes `benches/weight_bank_levels16.spice` and `benches/weight_bank_codes.spice`, and prints
`code_pin_errors` and the sixteen decoded codes.

CI does not run the 16-tap flow. The figures of its last run, with the commit that it ran on, are written to
`data/flow_weight_bank16.tsv`, which you commit after each run. The run on commit fc69219, with the committed reset
sets (only documents were modified in the tree), read the following.

| Figure | Limit | Slow | Fast | Unit |
|---|---|---|---|---|
| Routing violations | 0 max | 0 | | |
| Setup slack at 50 MHz, 5 % derate | 0 min | 8.96 | 10.61 | ns |
| Hold slack, 5 % derate | 0 min | 0.79 | 0.22 | ns |

The routed bank has 953 cells on a core of 170 um by 170 um. Hold repair places a delay cell on each of its 160
register loops, which is more than the resizer's default cap of 20 % of the instances, so
`flow/weight_bank16/pre_cts.tcl` raises the cap to 40 %.

## Line above 10 GHz

`ddl_hb` (`spice/ddl_hb.spice`) is the same backward-wave line scaled to the band from 10 to 20 GHz, with the pins
of `ddl`. RANGE selects Range H, 100 ps of linear group-delay variation from 10 to 20 GHz, or Range H2, 50 ps. Each
tap interval (`spice/hb_tap_interval.spice`) holds two sections a line of L = 0.29 nH and C = 115 fF (5.75 ps,
50 ohm, cut-off 55 GHz), so the taps are 23 ps apart and span 161 ps, and the fold frequency 1/(2T) = 21.7 GHz stays
above the band. `ddl_hb_core` places eight hb tap intervals end to end, as `ddl16_core` places its sixteen. The hb
inductors are lumped models with a Q of 15 at 15 GHz (1.82 ohm in series), in `spice/inductor.spice`. The line
above 10 GHz is a first cut from schematic leaves with estimated wire loads. Its core is not drawn yet.

```
 RFIN --[hb_input_buffer]--||-- base line: 8 x (L/2, L, L/2), L = 0.29 nH ------------- [line_termination] -- VBB
                                |tap 0 |tap 1 ... |tap 7          odd nodes: [hb_line_caps]
 RFOUT --[hb_output_buffer]== collector lines P and N: 8 x (L/2, L, L/2) ============= [line_termination] -- VCC
 IREF --[bias_tree]-- IB_TAP[7:0], IB_IN, IB_OUT, VBB, VBIN, VBO          taps: [hb_tap_cell]
```

| Block | In the hb line | Why |
|---|---|---|
| `hb_tap_cell` | new leaf | the tap cell's quad, DAC, bleeds and steering with its 3.0 mA tail, each quad device four Nx = 1 instances; 39 fF of devices on BASE, padded to 115 fF |
| `hb_line_caps` | new leaf | 115 fF on each odd node, the base line's behind a 5 ohm rppd that damps a mode near the cut-off |
| `hb_input_buffer` | new leaf | 6 mA emitter follower with a 20 ohm base stopper and a 34 ohm series match |
| `hb_output_buffer` | new leaf | two undegenerated pairs and a follower with a 19 ohm series match, 22.9 mA; gain 2.66 at 20 GHz at slow and 105 C |
| `bias_tree` | reused, drawn | each hb tap draws the line's 3.0 mA, so the collector lines drop the 0.30 V that its VBB replica expects |
| `line_termination` | reused, drawn | reflects -23.4 dB or less from 10 to 20 GHz at every corner |
| `weight_bank` | reused RTL | `rtl/weight_bank_hb.sv` sets the reset sets WEIGHT_HB_RANGE_H and WEIGHT_HB_RANGE_H2 of `rtl/weight_defaults_hb.svh` |

The sets are synthesized by `scripts/weights.tcl --line ddl_hb` from the hb tap cell's gain at 15 GHz and the hb
line model (`data/hb_tap_gain_CORNER.tsv`, `data/hb_line_model_CORNER.tsv`), and each is chosen by its worst slope
over the three corners and the delay scales 0.949 to 1.049. The codes, tap 0 first, are 4 14 9 -13 8 -15 -2 -5 for
Range H and -1 -8 -15 15 -3 8 3 2 for Range H2 (`data/weights_hb.tsv`). The line benches take their codes from the hb
bank after reset (`benches/weight_bank_levels_hb.spice`), and `scripts/logic_bench.tcl bench_hb` and `reset_hb` run
the bank's testbench and reset test with the hb sets.

Every figure in the first table is from `signoff run signoff/ddl_hb.toml` in CI on commit a975d1b (SIGNOFF PASS,
39 of 39 rows and its planted fault), on the schematic view of the four hb leaves and the extracted `bias_tree` and `line_termination`.
The rows are the project's own, from the plan of the band above 10 GHz. CI runs the bursts and the ring-downs at
typical only, and `make hb-records` runs them at slow and fast with the rest of the hb rows; their figures, on commit
d88040e, are in the second table and in `signoff/pending`.

| Figure | Limit | Typical | Slow | Fast | Margin at the worst corner | Unit |
|---|---|---|---|---|---|---|
| Range H group-delay variation, 10 to 20 GHz | 85 to 115 | 101.6 | 106.6 | 97.1 | 8.4 (slow) | ps |
| Range H2 group-delay variation | 40 to 60 | 50.7 | 49.1 | 51.7 | 8.3 (fast) | ps |
| Range H group-delay ripple, rms | 10 max | 2.4 | 2.0 | 3.9 | 6.1 (fast) | ps |
| Range H burst arrival difference, 17.5 minus 12.5 GHz | 40 min | 49.7 |  |  | 9.7 | ps |
| Range H S21 minimum | -6 min | 9.16 | 7.51 | 7.96 | 13.51 (slow) | dB |
| Range H2 S21 minimum | -6 min | 9.55 | 8.29 | 9.18 | 14.29 (slow) | dB |
| Range H and H2 S21 minimum at slow taken to 105 C | -6 min |  | 0.81 and 1.76 |  | 6.81 | dB |
| Range H S21 spread | 6 max | 1.93 | 2.89 | 2.63 | 3.11 (slow) | dB |
| Range H2 S21 spread | 6 max | 1.07 | 1.77 | 0.87 | 4.23 (slow) | dB |
| S11 maximum, Range H and H2 | -8 max | -18.1 | -16.9 | -18.4 | 8.9 (slow) | dB |
| S22 maximum, Range H and H2 | -8 max | -14.4 | -16.4 | -12.9 | 4.9 (fast) | dB |
| Supply power, worst of 32 codes, settled | 130 max | 112.5 |  |  | 17.5 | mW |
| Smallest mu up to 60 GHz, three code sets | 1 min | 3.31 | 3.37 | 3.19 | 2.19 (fast) |  |
| Ring-down, 1.25 to 1.5 ns after a 5 ps kick against 0.25 to 0.5 ns, three code sets | -6 max | -18.7 to -32.0 |  |  | 12.7 | dB |
| Code pins against the bank after reset, both ranges | 0 max | 0 | 0 | 0 | 0 |  |
| Reflection of `line_termination`, 10 to 20 GHz | -8 max | -30.3 | -30.1 | -23.4 | 15.4 (fast) | dB |
| `hb_output_buffer` gain at 20 GHz, alone, at slow taken to 105 C | 2.4 min |  | 2.66 |  | 0.26 |  |

| Figure (`make hb-records`, commit d88040e, schematic) | Limit | Typical | Slow | Fast | Unit |
|---|---|---|---|---|---|
| Range H variation, 20 mismatch samples | 85 to 115 | 98.3 to 103.0 | 102.6 to 109.8 | 94.3 to 99.6 | ps |
| Range H2 variation, 20 mismatch samples | 40 to 60 |  | 46.0 to 51.0 | 48.8 to 54.1 | ps |
| Range H burst arrival difference | 40 min |  | 55.0 | 45.7 | ps |
| Ring-down, worst of the three code sets | -6 max |  | -14.9 | -25.6 | dB |
| Largest Vce at 2.1 V, -40 and 105 C, all codes, edges included | 1.6 max | 1.555 | 1.527 | 1.550 | V |
| Smallest tap Vcb at slow, -40 and 105 C, all codes, edges included | 0.30 min |  | 0.281 (unmet) |  | V |
| The same, settled (`power_hb`) | 0.30 min |  | 0.306 |  | V |

The hb figures above are from CI on commit a975d1b, and CI on commit 2338ef4 read every one of them again. The tap
Vcb row is unmet at slow and 105 C: the codes bench steps all eight taps at once, and the taps' Vcb dips
to 0.281 V at the edges, where the settled codes hold 0.306 V. The S22 row has the least margin at fast, and the
gain at 20 GHz of the output buffer alone the least at slow and hot. A planted fault that ties the base-line
capacitor of `hb_line_caps` past its damping rppd must fail the Range H2 ring-down row, and does (+3.5 dB at
typical).

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: `input_buffer`, `tap_cell`, `line_caps`, `line_termination`, `output_buffer`, `bias_tree`, every one also drawn, `bias16`, the current bias of the 16-tap line, and `hb_input_buffer`, `hb_tap_cell`, `hb_line_caps` and `hb_output_buffer` of the line above 10 GHz, not drawn yet |
| `layout/` | one Magic script for each drawn leaf, the procedures they share (`common.tcl`), the LEF abstracts (`lef.tcl`, `port_labels.py`), EXTBlock (`add_extblock.py`) and the layout pictures (`layout_png.py`) |
| `spice/` | hand-written levels above them: `inductor.spice` (line inductors, the hb line's and the collector choke), `tap_interval.spice`, `ddl_core.spice`, `ddl.spice`, `ddl16_core.spice`, `ddl16.spice`, `hb_tap_interval.spice`, `ddl_hb_core.spice`, `ddl_hb.spice` |
| `benches/` | ngspice testbenches, one for each figure of the specification and one for each block |
| `scripts/` | netlisting, weight synthesis (`weights.tcl`), group-delay measurement (`group_delay.tcl`), the tap gain and line model tables (`tap_table.tcl`, `line_model_table.tcl`), the VBB loop probe (`loop_probe.tcl`), crossed-corner runs (`crossed.tcl`), the model bench and records (`model.tcl`, `model_records.tcl`), the weight bank's benches and flow (`logic_bench.tcl`, `flow.tcl`), the datasheet curves and table (`plots.tcl`, `datasheet_table.tcl`) |
| `data/` | generated tap gain and line model tables (one of each for each corner) and weight codes |
| `rtl/` | the weight bank (`weight_bank.sv`), its 16-tap and hb wrappers (`weight_bank16.sv`, `weight_bank_hb.sv`) and their generated reset codes |
| `veriloga/` | Verilog-A model of `tap_cell`, `input_buffer` and `output_buffer` for OpenVAF |
| `flow/` | OpenROAD flow settings and constraints of the 8-tap and 16-tap weight banks |
| `signoff/` | sign-off configurations (`ddl.toml` with the locked limits, one for each drawn block, and `ddl_hb.toml` of the line above 10 GHz), the locked limits and the pending list |
| `tests/` | tests of the scripts, their inputs, and the planted faults |
| `doc/` | datasheet with its generated table and curves (`plots/`), design review and design notes |

## Tools

The project needs the chip tools of its machine: ngspice 45, xschem, Magic, KLayout with its Python module (found
through `$PYTHON_EXE`), tclsh 8.6 with tcllib, make, Icarus Verilog 13 (with the ngspice shim `ivlng` for
d_cosim), OpenVAF, Yosys and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, and the IHP SG13G2 kit
under `$PDK_ROOT`. `make plots` installs Debian's gnuplot-nox when gnuplot is missing. It also needs `signoff`, the sign-off command, which judges the benches' figures against the
specification's limits at the typical, slow and fast corners and with fixed-seed mismatch. Only a last line of
SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints.

## Use

```
make sim     # the whole line at typical: group-delay variation, ripple and S-parameters of both ranges
make test    # the script tests, then signoff run on each drawn block's configuration, signoff/ddl_hb.toml and signoff/ddl.toml
```

Other targets are `make netlists` (schematic netlists into `build/netlists/`), `make layout` (the GDS of every
drawn leaf into `build/gds/` and its LEF abstract into `build/lef/`), `make layout-png` (`doc/CELL_layout.png`
from each GDS), `make tap-table` (simulates the extracted tap cell over all 32 codes, and the `line_model` bench on
the extracted cells, at the typical, slow and fast corners, and writes `build/generated/data/tap_gain_CORNER.tsv`
and `line_model_CORNER.tsv`) and `make weights` (synthesizes both ranges from those tables and writes the bench
codes, `weights.tsv` and `weight_defaults.svh` under `build/generated/`). The generated files are
committed. The `rebuilt` check of `signoff run` fails when a file built under `build/generated/` differs from its
committed copy. After a change that moves them on purpose, `make regenerate` builds them and copies them into
place. `make logic` runs the weight bank's self-checking testbench and reset test in Icarus, and `make flow`
takes the bank through the OpenROAD flow at the slow and fast corners. `make plots` and `make datasheet-table`
draw the datasheet's curves and table from a sign-off run (`RUNS=build/signoff/ddl` by default). The model
records run the Verilog-A model line at typical: `make model-compression` (input compression across the band),
`make chirp` (a 20 ns chirp through both ranges) and `make compression-band-transistors` (the transistor line at
three frequencies, about 15 minutes). For the 16-tap line, `make tap-table16` builds its tap gain and line model
tables, which CI does not rebuild, `make ddl16-records` runs the 16-tap benches that CI does not run (about 240
CPU-minutes), `make plots16` draws their curves and `make flow16` takes the 16-tap bank through the flow. For
the line above 10 GHz, `make tap-table-hb` builds its tap gain and line model tables, which CI does not rebuild,
`make hb-records` runs its benches that CI does not run (about 90 CPU-minutes), and `make weights-provisional-hb`
synthesizes sets from provisional tables under `build/provisional/`, which are never committed.
`make crossed` runs the block benches and the line benches at seven crossings of process, supply,
temperature and passives that CI does not run, as described under "Crossed corners" in the design notes.

A single bench can be run at one corner while you work on it:

```
signoff sim signoff/ddl.toml line_a --corner typical
signoff sim signoff/ddl_hb.toml line_h --corner typical
```

## Documents

`doc/design_review.rst` keeps the findings of the review of the plan and the test or run that covers each.
`doc/design_notes.rst` keeps the failures met while designing, with their causes and fixes.
