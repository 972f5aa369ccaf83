# nuthatch-taps

nuthatch-taps is a programmable analog dispersive delay line on IHP SG13G2 for the radar and spectral front end of a
sensor chip. It gives 400 ps of linear group-delay variation from 1.5 to 4.5 GHz (Range A), or half that slope
(Range B), selected by the RANGE pin of its weight bank.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), is the user guide: pins, operating conditions, programming
the weights, the electrical characteristics over the corners and the curves of each view.

The line is a backward-wave transversal filter. An npn13G2 emitter follower drives a lumped 50 ohm base line through
a series rppd that matches it to the line, so that a wave returning from the line is absorbed. Eight tap cells with
signed 4-bit weights inject current into a differential 50 ohm collector line, and the output is taken at the
backward port of the collector line, so tap k arrives k x 89 ps after tap 0. Each tap is an npn13G2 quad steered by a
split-unit tail DAC. The weights are synthesized in Tcl by complex least squares against a linear-chirp group-delay
target, using the lumped sections' own phase and the extracted tap cell's simulated gain against code at the
typical, slow and fast corners.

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
resistors rppd.

## Results

Every figure in the table is from the sign-off run `signoff run signoff/ddl.toml` of 2026-12-20 that CI makes,
run on commit af98cad in a fresh clone, which ended in SIGNOFF PASS. `signoff run signoff/ddl.toml --release` on
the same clone and commit also ended in SIGNOFF PASS. Every line bench places the extracted tap cell
(Magic, capacitance only) eight times between the lumped lines, and the other blocks are simulated from their
schematics (kit models, estimated wire loads, lumped inductor models), so the line rows' view is extracted. The
line benches take their codes from the weight bank after reset. The model rows come from the Verilog-A model line,
whose parameters the model bench takes from the extracted tap cell and the schematic buffers at the same corner.
The logic rows come from Icarus and the OpenROAD flow. Slow is ss, 1.9 V, -40 C with worst-case passives and
bipolars, and fast is ff, 2.1 V, 105 C with best-case ones. The margin is the distance to the limit at the worst
corner. All figures are untrimmed.

| Figure | Limit | View | Typical | Slow | Fast | Margin at the worst corner | Unit |
|---|---|---|---|---|---|---|---|
| Range A group-delay variation, 1.5 to 4.5 GHz | 340 to 460 | extracted | 402.2 | 428.9 | 373.2 | 31.1 | ps |
| Range B group-delay variation, 1.5 to 4.5 GHz | 160 to 240 | extracted | 193.7 | 209.9 | 189.0 | 29.0 | ps |
| Range A burst arrival difference, 4.0 minus 2.0 GHz | 210 min | extracted | 269.8 | 297.0 | 253.1 | 43.1 | ps |
| Range A group-delay ripple, rms | 40 max | extracted | 13.1 | 13.8 | 16.5 | 23.5 | ps |
| Range A S21 minimum | -6 min | extracted | -0.82 | -0.38 | -2.33 | 3.67 | dB |
| Range A S21 spread | 6 max | extracted | 1.35 | 1.76 | 1.25 | 4.24 | dB |
| S11 maximum, Range A | -8 max | extracted | -24.5 | -22.7 | -22.7 | 14.7 | dB |
| S11 maximum, Range B | -8 max | extracted | -24.5 | -22.7 | -22.7 | 14.7 | dB |
| S22 maximum, Range A | -8 max | extracted | -36.1 | -30.4 | -25.3 | 17.3 | dB |
| S22 maximum, Range B | -8 max | extracted | -36.1 | -30.4 | -25.3 | 17.3 | dB |
| Supply power, worst of 32 codes | 130 max | extracted | 108.1 |  |  | 21.9 | mW |
| Largest Vce at 2.1 V, -40 and 105 C, all codes | 1.6 max | extracted | 1.534 | 1.497 | 1.564 | 0.036 | V |
| Smallest mu up to 20 GHz | 1 min | extracted | 5.98 | 6.07 | 5.64 | 4.64 |  |
| Model against transistors, Range A variation | 8 max | model | 1.43 | 0.04 | 0.27 | 6.57 | % |
| Model line, Range A variation (project row) | 340 to 460 | model | 408.0 | 429.1 | 372.2 | 30.9 | ps |
| Weight bank testbench, failed checks | 0 max | RTL | 0 |  |  | 0 |  |
| Weight bank outputs unknown after reset | 0 max | RTL | 0 |  |  | 0 |  |
| Weight bank routing violations | 0 max | routed | 0 |  |  | 0 |  |
| Weight bank setup slack at 50 MHz, 5 % derate | 0 min | routed |  | 9.93 | 11.02 | 9.93 | ns |
| Weight bank hold slack, 5 % derate | 0 min | routed |  | 0.80 | 0.22 | 0.22 | ns |
| Ring-down 4 ns after a 20 ps kick (project row) | -6 max | extracted | -24.8 | -19.1 | -17.5 | 11.5 | dB |
| Range A S21 minimum at slow taken to 105 C (project row) | -6 min | extracted |  | -5.88 |  | 0.12 | dB |
| Code pins off the weight bank's levels, Range A, Range B and burst (project rows) | 0 max | extracted | 0 | 0 | 0 | 0 |  |
| Input 1 dB compression at 3 GHz (stretch) | -12 min | extracted | -12.7 | -13.3 | -11.6 | -1.3 | dBm |
| Range A ripple, rms (stretch) | 25 max | extracted | 13.1 | 13.8 | 16.5 | 8.5 | ps |

The supply power is the largest over the 32 codes at typical. The Vce figure is the largest of every npn13G2 over all
codes at 2.1 V at both temperature ends of each corner. The ring-down is the output energy in the sixth ns after a
20 ps kick against the second ns, and the project's row `s21_min_a_slow_hot` holds Range A S21 at the slow corner
taken to 105 C, the crossing where the gain is lowest. The weight bank's slacks are read from the routed design one
Liberty corner at a time, so they sit in the slow and fast columns although the row runs once.

Mismatch was run with 20 fixed seeds. The sign-off run gives Range A 394.1 to 412.6 ps at typical, with at most
20.0 ps of ripple. Outside CI, `signoff sim signoff/ddl.toml line_a line_b --corner slow,fast --samples 20` (extracted tap cell, commit
a3ef7ea) gives the ranges below. That run came before the output pair's degeneration was halved, which raises S21
by about 0.5 dB, and before the base-line damping, which lowers it by about 0.1 dB. Neither moves a delay figure by
more than 1.1 ps at the locked corners.

| Figure | Limit | View | Slow | Fast | Unit |
|---|---|---|---|---|---|
| Range A group-delay variation | 340 to 460 | extracted | 419.8 to 433.7 (sigma 4.4) | 359.4 to 380.6 (sigma 5.1) | ps |
| Range B group-delay variation | 160 to 240 | extracted | 201.0 to 217.8 (sigma 4.2) | 177.6 to 196.0 (sigma 4.7) | ps |
| Range A group-delay ripple, rms | 40 max | extracted | 11.6 to 18.9 | 14.8 to 21.6 | ps |
| Range A S21 minimum | -6 min | extracted | -1.69 to -0.01 | -3.65 to -2.04 | dB |

The synthesized codes are Range A 1 2 6 4 -3 -14 10 -6 and Range B 0 1 3 6 4 -15 4 -3 for taps 0 to 7. In the
synthesis model of the line they land 1.3 % and 3.7 % from their 400 and 200 ps targets, with at most 14.4 and
9.4 ps of rms ripple over the gain tables of the three corners and the three delay scales. They are centred 2.5 and
3 % low on purpose, because the extracted line reads that much above the model, so that both ranges keep about
30 ps to each end of their windows at the slow and fast corners.

The stretch row for input compression is missed at typical and slow (-12.7 and -13.3 dBm against -12 dBm). The
blocks were also run at seven crossings of process, supply, temperature and passives that CI does not run
(`make crossed`, described under "Crossed corners" in `doc/design_notes.rst`). The ring-down at fast passives with
slow transistors and -40 C first missed the project's row there (-5.2 dB against -6 dB). It came from a base-line
mode at 14.6 GHz, and each odd cap of the base line now sits behind a 0.5 ohm rppd, which gives -15.0 dB at that
crossing (extracted tap cell, `signoff sim build/crossed/crossed.toml stability --corner fast_passives_cold`).

## Tap cell layout

![tap cell layout](doc/tap_cell_layout.png)

The tap cell is drawn by a Magic script from the kit's own devices (`make layout` writes `build/gds/tap_cell.gds`,
and `make layout-png` draws the picture above from it). The 32 npn13G2 units of the quad form a 4 by 8 common-centroid
array in which QPB and QNB, whose bases are on BASE, sit on one diagonal of every 2 by 2 group and each device's eight
units are point-symmetric about the centre. The 30 DAC units lie in one row, mirrored in pairs about the mirror diode
and closed by a dummy at each end. BASE leaves the cell on the west edge and OUTP and OUTN on the north edge. The
padding capacitors were trimmed on the extracted cell, whose wiring adds 44 fF to BASE and 60 fF to OUTP and OUTN.
The tail and collector currents run on 1 um tracks and 1.5 um spines.

`signoff run signoff/tap_cell.toml` judges the cell alone and ends in SIGNOFF PASS. The figures below are from the
run that CI made on commit af98cad (extracted, typical).

| Check | Result |
|---|---|
| DRC, kit KLayout deck | 0 errors |
| LVS | 140 devices and 12 ports match |
| Area | 30185 um2 |
| Extracted wiring capacitance | 1692 fF |
| BASE, OUTP, OUTN at 3 GHz | 449.79, 450.20, 450.13 fF (0.05 % from 450 fF, limit 3 %) |
| Planted fault (a pair of DAC units drawn on the wrong bit) | refused by LVS |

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

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: `input_buffer`, `tap_cell`, `line_termination`, `output_buffer`, `bias_tree` (`tap_cell` is also drawn) |
| `spice/` | hand-written levels above them: `inductor.spice`, `ddl_core.spice`, `ddl.spice` |
| `benches/` | ngspice testbenches, one for each figure of the specification and one for each block |
| `scripts/` | netlisting, weight synthesis (`weights.tcl`), group-delay measurement (`group_delay.tcl`), tap gain table, the tap cell layout (`tap_cell_layout.tcl`) and its picture, crossed-corner runs (`crossed.tcl`), the model bench and records (`model.tcl`, `model_records.tcl`), the weight bank's benches and flow (`logic_bench.tcl`, `flow.tcl`), the datasheet curves and table (`plots.tcl`, `datasheet_table.tcl`) |
| `data/` | generated tap gain tables (one for each corner) and weight codes |
| `rtl/` | the weight bank (`weight_bank.sv`) and its generated reset codes |
| `veriloga/` | Verilog-A model of `tap_cell`, `input_buffer` and `output_buffer` for OpenVAF |
| `flow/` | OpenROAD flow settings and constraints of the weight bank |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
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
make test    # the script tests, then signoff run on signoff/tap_cell.toml and signoff/ddl.toml
```

Other targets are `make netlists` (schematic netlists into `build/netlists/`), `make layout` (the tap cell's GDS
into `build/gds/`), `make layout-png` (`doc/tap_cell_layout.png` from that GDS), `make tap-table` (simulates the
extracted tap cell over all 32 codes at the typical, slow and fast corners and writes
`build/generated/data/tap_gain_CORNER.tsv`) and `make weights` (synthesizes both ranges from those tables and
writes the bench codes, `weights.tsv` and `weight_defaults.svh` under `build/generated/`). The generated files are
committed. The `rebuilt` check of `signoff run` fails when a file built under `build/generated/` differs from its
committed copy. After a change that moves them on purpose, `make regenerate` builds them and copies them into
place. `make logic` runs the weight bank's self-checking testbench and reset test in Icarus, and `make flow`
takes the bank through the OpenROAD flow at the slow and fast corners. `make plots` and `make datasheet-table`
draw the datasheet's curves and table from a sign-off run (`RUNS=build/signoff/ddl` by default). The model
records run the Verilog-A model line at typical: `make model-compression` (input compression across the band),
`make chirp` (a 20 ns chirp through both ranges) and `make compression-band-transistors` (the transistor line at
three frequencies, about 15 minutes). `make crossed` runs the block benches and the line benches at seven crossings of process, supply,
temperature and passives that CI does not run, as described under "Crossed corners" in the design notes.

A single bench can be run at one corner while you work on it:

```
signoff sim signoff/ddl.toml line_a --corner typical
```

## Documents

`doc/design_review.rst` keeps the findings of the review of the plan and the test or run that covers each.
`doc/design_notes.rst` keeps the failures met while designing, with their causes and fixes.
