# nuthatch-taps

nuthatch-taps is a programmable analog dispersive delay line on IHP SG13G2 for the radar and spectral front end of a
sensor chip. It gives 400 ps of linear group-delay variation from 1.5 to 4.5 GHz (Range A), or half that slope
(Range B), selected by the weight codes.

The line is a backward-wave transversal filter. An npn13G2 input pair drives a lumped 50 ohm base line from its
collector, which is terminated in 48 ohm so that a wave returning from the line is absorbed. Eight tap cells with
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

Every figure below is from single-bench runs of 2026-12-20 (`signoff sim signoff/ddl.toml BENCH --corner C`) on the
schematic view of every block (kit models, estimated wire loads, lumped inductor models), made after the input pair
replaced the emitter follower. The whole `signoff run` has not been repeated since then. No figure is extracted or
from a model yet, because the drawn tap cell and the Verilog-A model are not built (see `signoff/pending`). Slow is
ss, 1.9 V, -40 C with worst-case passives and bipolars, and fast is ff, 2.1 V, 105 C with best-case ones. All
figures are untrimmed.

| Figure | Limit | Typical | Slow | Fast | Unit |
|---|---|---|---|---|---|
| Range A group-delay variation, 1.5 to 4.5 GHz | 340 to 460 | 406.4 | 439.9 | 369.3 | ps |
| Range B group-delay variation, 1.5 to 4.5 GHz | 160 to 240 | 196.2 | 211.1 | 191.1 | ps |
| Range A burst arrival difference, 4.0 minus 2.0 GHz | 210 min | 266.9 | 291.6 | 246.9 | ps |
| Range A group-delay ripple, rms | 40 max | 9.4 | 9.2 | 14.2 | ps |
| Range A S21 minimum | -6 min | -1.36 | -1.03 | -2.41 | dB |
| Range A S21 spread | 6 max | 2.34 | 2.78 | 1.95 | dB |
| S11 maximum, Range A and B | -8 max | -24.5 | -22.8 | -22.7 | dB |
| S22 maximum, Range A and B | -8 max | -36.1 | -30.4 | -25.3 | dB |
| Largest Vce at 2.1 V, -40 and 105 C, all codes | 1.6 max | 1.499 | 1.500 | 1.527 | V |
| Smallest mu up to 20 GHz | 1 min | 5.98 | 6.07 | 5.64 | |
| Ring-down 4 ns after a 20 ps kick (project row) | -6 max | -27.0 | -19.3 | -20.6 | dB |
| Input 1 dB compression at 3 GHz (stretch) | -12 min | -12.9 | not run | not run | dBm |

The supply power at typical is 106.6 mW at the worst of the 32 codes, against 130 mW. Over 20 fixed-seed mismatch
samples the Range A variation lies between 392.8 and 416.1 ps at typical, 424.8 and 450.6 ps at slow, and 357.8 and
377.4 ps at fast, and the ripple stays below 10.4, 13.1 and 15.5 ps. The synthesized codes (Range A 1 2 7 6 -3 -15
11 -7, Range B 0 1 3 7 2 -15 5 -2 for taps 0 to 7) land 0.39 % and 0.32 % from their target slopes in the synthesis
model of the line, with at most 12.2 and 5.6 ps of rms ripple over the three corner gain tables and the three delay
scales.

The stretch row for input compression is missed at typical, where it reads -12.9 dBm.

## Tap cell layout

![tap cell layout](doc/tap_cell_layout.png)

The tap cell is drawn by a Magic script from the kit's own devices (`make layout` writes `build/gds/tap_cell.gds`,
and `make layout-png` draws the picture above from it). The 32 npn13G2 units of the quad form a 4 by 8 common-centroid
array in which QPB and QNB, whose bases are on BASE, sit on one diagonal of every 2 by 2 group and each device's eight
units are point-symmetric about the centre. The 30 DAC units lie in one row, mirrored in pairs about the mirror diode
and closed by a dummy at each end. BASE leaves the cell on the west edge and OUTP and OUTN on the north edge. The
padding capacitors were trimmed on the extracted cell, whose wiring adds 44 fF to BASE and 60 fF to OUTP and OUTN.
The tail and collector currents run on 1 um tracks and 1.5 um spines.

`signoff run signoff/tap_cell.toml` judges the cell alone. The figures below are from the run of 2026-12-20
(extracted, typical).

| Check | Result |
|---|---|
| DRC, kit KLayout deck | 0 errors |
| LVS | match |
| BASE, OUTP, OUTN at 3 GHz | 449.79, 450.20, 450.13 fF (0.05 % from 450 fF, limit 3 %) |
| Planted fault (a DAC pair on the wrong bit) | refused by LVS |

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
| `scripts/` | netlisting, weight synthesis (`weights.tcl`), group-delay measurement (`group_delay.tcl`), tap gain table, the tap cell layout (`tap_cell_layout.tcl`) and its picture, crossed-corner runs (`crossed.tcl`) |
| `data/` | generated tap gain tables (one for each corner) and weight codes |
| `rtl/` | generated reset codes of the weight bank |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the scripts, their inputs, and the planted faults |
| `doc/` | design review and design notes |

## Tools

The project needs the chip tools of its machine: ngspice 45, xschem, Magic, KLayout with its Python module (found
through `$PYTHON_EXE`), tclsh 8.6 with tcllib, make, and the IHP SG13G2 kit under `$PDK_ROOT`. It also needs `signoff`, the sign-off command, which judges the benches' figures against the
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
place. `make crossed` runs the block benches and the line benches at seven crossings of process, supply,
temperature and passives that CI does not run, as described under "Crossed corners" in the design notes.

A single bench can be run at one corner while you work on it:

```
signoff sim signoff/ddl.toml line_a --corner typical
```

## Documents

`doc/design_review.rst` keeps the findings of the review of the plan and the test or run that covers each.
`doc/design_notes.rst` keeps the failures met while designing, with their causes and fixes.
