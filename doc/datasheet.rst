nuthatch-taps datasheet
=======================

nuthatch-taps is a programmable analog dispersive delay line on IHP SG13G2. It gives 400 ps of linear group-delay
variation from 1.5 to 4.5 GHz (Range A), or half that slope (Range B), into 50 ohm at both ports. You choose the
range with the RANGE pin of the weight bank, and you can load your own tap weights into either bank.

The line is a backward-wave transversal filter. An npn13G2 emitter follower drives a lumped 50 ohm base line. Eight tap
cells, each an npn13G2 quad with a signed 4-bit tail DAC, inject current into a differential 50 ohm collector line,
and the output buffer takes the backward port of the collector line. Tap k therefore reaches RFOUT about k x 89 ps
after tap 0, and the signed weights set the group delay against frequency. The inductors of both lines are lumped
models (1.1 nH, Q of 10 at 3 GHz) outside the drawn core. Every figure in this datasheet is untrimmed. The
16-tap line ``ddl16``, with 800 or 400 ps of variation, has a section of its own near the end.

Block diagram
-------------

::

    RFIN --[input_buffer]--||-- base line: L/2, 16 x (L, C), L/2 ----------------- [line_termination] -- VBB
                                   |node 0      |node 2   ...   |node 14
                                 [tap 0]      [tap 1]    ...  [tap 7]        tap k: SIGN[k], MAG[4k+3:4k]
                                   |  |         |  |            |  |
    RFOUT --[output_buffer]== collector lines P and N: L/2, 16 x (L, C), L/2 == [line_termination] -- VCC

    IREF --[bias_tree]-- IB_TAP[7:0], IB_IN, IB_OUT, VBB, VBIN, VBO

    CLK RST_N RANGE LOAD LOAD_RANGE WEIGHT[39:0] --[weight_bank]-- SIGN[7:0], MAG[31:0] (VDIG levels)

Each tap interval is two LC sections per line, L = 1.1 nH and C = 450 fF (22.25 ps and 49.4 ohm a section).

Pins
----

The analog top ``ddl`` has these pins. In SPICE the buses are flattened to SIGN0 to SIGN7 and MAG0 to MAG31.

.. list-table::
   :header-rows: 1
   :widths: 14 10 18 58

   * - Pin
     - Direction
     - Level
     - Description
   * - VCC
     - supply
     - 1.9 to 2.1 V
     - Analog supply of the buffers, taps and bias
   * - VSS
     - supply
     - 0 V
     - Ground
   * - VDIG
     - supply
     - 1.08 to 1.32 V
     - Supply and high level of the code pins
   * - RFIN
     - input
     - DC-coupled
     - 50 ohm input. Put a DC block of 1 nF or more in front of it.
   * - RFOUT
     - output
     - DC-coupled
     - 50 ohm output. Put a DC block of 1 nF or more behind it.
   * - IREF
     - input
     - 100 uA
     - Reference current, sourced into the pin
   * - SIGN[7:0]
     - input
     - VSS or VDIG
     - Sign of tap k, 1 is negative
   * - MAG[31:0]
     - input
     - VSS or VDIG
     - Magnitude of tap k on MAG[4k+3:4k]

The weight bank ``weight_bank`` drives SIGN and MAG. It is synthesizable SystemVerilog and runs from VDIG.

.. list-table::
   :header-rows: 1
   :widths: 14 10 18 58

   * - Pin
     - Direction
     - Level
     - Description
   * - CLK
     - input
     - VDIG logic
     - Clock, 50 MHz
   * - RST_N
     - input
     - VDIG logic
     - Asynchronous reset, active low. Loads the synthesized Range A and Range B codes.
   * - RANGE
     - input
     - VDIG logic
     - Bank select. 0 selects Range A, 1 selects Range B.
   * - LOAD
     - input
     - VDIG logic
     - Writes WEIGHT into the bank chosen by LOAD_RANGE at the rising edge of CLK
   * - LOAD_RANGE
     - input
     - VDIG logic
     - Bank written by LOAD. 0 is Range A, 1 is Range B.
   * - WEIGHT[39:0]
     - input
     - VDIG logic
     - Eight 5-bit codes, tap k on WEIGHT[5k+4:5k]
   * - SIGN[7:0]
     - output
     - VDIG logic
     - To the SIGN pins of ``ddl``
   * - MAG[31:0]
     - output
     - VDIG logic
     - To the MAG pins of ``ddl``

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - VCC
     - 1.9
     - 2.0
     - 2.1
     - V
   * - VDIG
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 105
     - C
   * - IREF, sourced into the pin
     -
     - 100
     -
     - uA
   * - Source and load impedance
     -
     - 50
     -
     - ohm
   * - Input power at RFIN, available
     -
     -
     - -12
     - dBm

The characteristics are given at three corners of process, supply and temperature. The slow and fast corners also
move the kit's rppd, cap_cmim and npn13G2 statistics to their worst-case (wcs) and best-case (bcs) ends.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 36

   * - Corner
     - Process
     - VCC
     - VDIG
     - Temperature
     - Passives and bipolars
   * - typical
     - tt
     - 2.0 V
     - 1.2 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.9 V
     - 1.08 V
     - -40 C
     - wcs
   * - fast
     - ff
     - 2.1 V
     - 1.32 V
     - 105 C
     - bcs

Programming the weights
-----------------------

Tap k takes its code from WEIGHT[5k+4:5k]. Bit 5k+4 is its sign (1 is negative) and bits 5k+3 to 5k are its
magnitude, so the word is eight signed codes from -15 to 15, tap 0 in the low bits. A magnitude of 0 gives no tap
gain whatever the sign, and the tap still draws its full current, as it does at every code.

RST_N low loads both banks with the synthesized sets below, at once and without a clock. With LOAD high at a
rising edge of CLK, the word on WEIGHT is written into bank A when LOAD_RANGE is 0 and into bank B when it is 1.
RANGE selects the bank that drives SIGN and MAG. Because the select is not registered, the codes of the strapped
RANGE level are on the pins while RST_N is still low, and a change of RANGE reaches the pins without a clock edge.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Bank
     - Signed codes, tap 0 to 7
     - Reset word
   * - Range A
     - 1 2 6 4 -2 -15 10 -6
     - 40'hB2BF221841
   * - Range B
     - 0 1 3 6 5 -15 4 -2
     - 40'h913E530C20

For example, tap 5 of Range A is -15, so WEIGHT[29:25] is 5'b11111. The sets were fitted by complex least squares
to linear-chirp targets of 400 and 200 ps with sum(w) held near zero, on a model of the drawn line taken from the
extracted cells at the three corners, and each was chosen for equal margins to its window at slow and fast under
mismatch. If you load your own codes, keep the sum of the signed gains near zero. A set with a
large sum returns the far-end reflection of the base line as an echo and adds ripple.

Weight bank timing
~~~~~~~~~~~~~~~~~~

LOAD, LOAD_RANGE and WEIGHT are sampled at the rising edge of CLK (50 MHz) and must meet setup and hold there.
When the written bank is the selected one, the code pins change one clock-to-output delay after that edge. RANGE
is not sampled. It drives the bank select directly, so you should change it synchronously to CLK or hold it
static. The bank was taken through the kit's OpenROAD flow (``make flow``, ``scripts/flow.tcl``) at 50 MHz with
the slow and fast Liberty corners and a 5 % derate on every delay. It routes with no violation in a 160 by 160 um
die with 463 cells (80 registers and 80 hold delay cells among them, routed view of the ``make flow`` runs made
while the bank was designed, three with the same figures), and the worst slacks are in the table below
(rows ``flow_setup_slow`` to ``flow_hold_fast``). The table's figures assume 4 ns of input and output delay against
the clock, 0.2 ns of clock uncertainty and a 50 fF load on each code pin.

The weight bank has a self-checking Icarus testbench (``make logic``), with a reference model of its own, that
runs reset at both RANGE levels, loads into each bank and into each tap, RANGE changes, loads during a RANGE
change, back-to-back loads, a reset within a sequence and seeded random sequences (8,649 checks for eight taps and
9,102 for sixteen), and a reset test that starts every input unknown and counts the output bits left unknown after
reset at both RANGE levels. The same testbench and reset test run both banks, with the tap count as a parameter.

Electrical characteristics
--------------------------

The table is generated by ``make datasheet-table`` (``scripts/datasheet_table.tcl``) from the ``spec/values.csv``
and ``spec/table.md`` that signoff leaves in its run folder. Min and Max are taken over the corners that the run
reached, and Typ is the typical corner. The sentence above the table names the run. The View column names the
cells that the bench placed as extracted by Magic (capacitance only), and "extracted core" means all six leaf cells,
with only the lumped line inductors outside the drawn core. The Run column names the bench and where it ran.
The line benches take their codes from the weight bank after reset. ``line_a`` and ``line_b`` run the bank's RTL
out of reset in Icarus at RANGE = 0 and 1 and drive the code pins through 1 kohm from its outputs, and ``burst``
co-simulates the bank with ngspice's d_cosim through reset and its first clock edge.

.. include:: characteristics.rst

Power is the largest of the 32 codes at typical. The Vce figure is the largest of every npn13G2 over all codes at
2.1 V at both temperature ends of each corner. It is read at the bias point. At the slow corner taken to 2.1 V,
an input at the line's own 1 dB compression point takes the output follower's peak Vce above 1.6 V, so keep the
input at or below -12 dBm. The ring-down row is the output energy in the sixth ns after a 20 ps input kick
against the second ns, and the rows for Range A and Range B S21 at slow taken to 105 C hold the crossing where
the gain of the line is lowest. The cut-off mode row drives an AC current into node 8 of the base line and reads
the decay of its strongest response from 13.5 to 15.5 GHz from the group delay at the peak, for Range A, Range B
and every tap at +15, at the fast corner taken to -40 C, where the taps' Miller conductance on the base line is
largest. A mode that grows reads below 0. All four are the project's own rows. The mismatch rows run 20
fixed-seed samples, at typical for Range A and at slow and fast for both ranges, and the cut-off mode row runs
10.

Characteristic curves
---------------------

``make plots`` draws the curves with ``scripts/plots.tcl`` and gnuplot from the sweeps that the benches write into a
run folder (``RUNS``, by default the folder of ``signoff run signoff/ddl.toml``). The curves below come from the
run of the table above, the sign-off run that CI made on commit 2338ef4, drawn by ``make plots``. Every curve of
the line is on the extracted core, and the model curves are marked model.

Group delay
~~~~~~~~~~~

.. image:: plots/group_delay_a.png

.. image:: plots/group_delay_b.png

Group delay of Range A and Range B against frequency at the typical, slow and fast corners (``line_a`` and
``line_b``). The dashed lines are the least-squares lines from 1.5 to 4.5 GHz whose slope times 3 GHz is the
group-delay variation, and the key gives that variation. The ripple figure is the rms distance of the curve from its
line over the same band.

S-parameters
~~~~~~~~~~~~

.. image:: plots/sparameters_a.png

.. image:: plots/sparameters_b.png

S21, S11 and S22 of both ranges at typical (``line_a`` and ``line_b``). The dotted lines mark the band, and the
dashed lines the limits. S11 and S22 are nearly the same in both ranges, because every code draws the same tap
current.

.. image:: plots/s21_corners_a.png

.. image:: plots/s21_corners_b.png

S21 of both ranges at the typical, slow and fast corners. The fast corner has the least gain, because its 105 C
lowers the gm of the taps.

Burst response
~~~~~~~~~~~~~~

.. image:: plots/burst.png

Range A response to 2 ns raised-cosine bursts at 2.0 and 4.0 GHz from a 50 ohm source with 30 ps edges, at typical
(``burst``). The grey trace is the source EMF before its 50 ohm resistor, and the blue trace is RFOUT into 50 ohm.
The 4.0 GHz burst leaves later than the 2.0 GHz burst by the arrival difference in the table, measured between the
energy centroids of input and output. The small step near 0.5 ns is the line's response as the weight bank's
reset codes reach the taps, which is why the bursts start at 2.5 and 8.0 ns.

Tap gain
~~~~~~~~

.. image:: plots/tap_gain.png

Differential gain (OUTP - OUTN)/BASE of one extracted tap cell at 3 GHz into 25 ohm per side, against the signed
code, at the typical, slow and fast corners. The curves are drawn from the generated tables ``data/tap_gain_*.tsv``,
which ``make tap-table`` builds from the ``tap_gain`` bench. A positive code gives a negative gain, because the
device whose base is on the line pulls its own collector down. The line as a whole inverts, which neither the group
delay nor the magnitude shows.

Model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: plots/model_group_delay.png

.. image:: plots/model_s21.png

Range A group delay and S21 of the Verilog-A model line (dashed) against the transistor line (solid, extracted tap
cell) at each corner, from the ``model_line.dat`` that the ``model`` bench writes. The model's parameters come from
simulations of the blocks on the transistors at the same corner (see Verilog-A model).

Layout
------

Every leaf of the core is drawn by a Magic script of its own from the kit's devices (``make layout`` writes the
GDS and a LEF abstract of each, and ``make layout-png`` draws the pictures below with ``layout/layout_png.py``).
Only the lumped line inductors stay outside the drawn core. Each block is judged alone by ``signoff run
signoff/CELL.toml`` with the kit's KLayout DRC deck, LVS, extraction, the LEF abstract and its own row on the
extracted netlist, and every figure of the line is simulated on the six extracted netlists together. The table
gives each block's area, its extracted wiring capacitance and its own row, from the sign-off runs that CI made on
commit 2338ef4 in a fresh clone.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Wiring (fF)
     - Own row, typical / slow / fast
     - Limit
   * - tap_cell
     - 30536
     - 1709
     - BASE, OUTP, OUTN within 0.05 % of 450 fF at 3 GHz (typical)
     - 3 %
   * - line_caps
     - 1928
     - 69
     - B, P, N within 0.05 % of 450 fF at 3 GHz (typical)
     - 3 %
   * - line_termination
     - 43548
     - 237
     - Reflection of each line end -25.8 / -26.5 / -21.6 dB
     - -8 dB
   * - input_buffer
     - 67495
     - 725
     - S11 at RFIN -27.1 / -24.4 / -23.7 dB
     - -8 dB
   * - output_buffer
     - 60496
     - 1821
     - S22 at RFOUT -39.4 / -25.6 / -26.1 dB
     - -8 dB
   * - bias_tree
     - 40233
     - 565
     - VBB overshoot after a load step with the line's decoupling 0 / 0 / 0.56 %
     - 10 %

The VBB loop of the bias tree keeps at least 63.2 degrees of phase margin and 39.7 dB of gain margin at every
corner, read through a double-injection probe at the shunt's gate that keeps the loop's operating point.

.. image:: tap_cell_layout.png

The 32 npn13G2 units of the tap cell's quad form a 4 by 8 common-centroid array in which the two devices whose
bases are on BASE sit on one diagonal of every 2 by 2 group. The 30 DAC units lie in one row, mirrored in pairs about
the mirror diode and closed by a dummy at each end. The two steering gates of each bit share their MAG foot, so that
no node between series transistors is held by leakage alone. BASE leaves the cell on the west edge, and OUTP and
OUTN on the north edge, for the lumped lines.

.. image:: input_buffer_layout.png

.. image:: output_buffer_layout.png

The input follower's sink units lie in one row about the mirror diode, and the 20 pF coupling capacitor sits on the
emitter side of the series match. In the output buffer each pair is a common-centroid array of Nx = 1 units, its
loads and the near-end terminations are matched rppd segments, and the tail sinks are interdigitated about the
mirror diode. The buffers' sinks are drawn in 10 and 20 um fingers, as wide as their mirror diodes' fingers, so
that the line carries few extracted devices while the mirror ratios hold.

.. image:: bias_tree_layout.png

.. image:: line_termination_layout.png

.. image:: line_caps_layout.png

The bias tree's mirror outputs are interdigitated with dummies at the row ends, and its replica, VBIN and VBO
resistors are chains of one rppd segment. The three termination rppd are equal and stacked, and ``line_caps``
holds one odd node of all three lines, with the base-line capacitor behind its 2 ohm damping rppd.

Two planted layout faults, a pair of DAC units drawn on the wrong bit of the tap cell and the first output pair's
collectors crossed, are refused by LVS in every sign-off run.

Verilog-A model
---------------

``veriloga/`` holds one Verilog-A module for each of ``tap_cell``, ``input_buffer`` and ``output_buffer``, with
the ports of the transistor cells, for OpenVAF. The tap is a signed transconductance against code, read from the
code pins against VDIG/2, with a tanh compression, a first-order transit lag and its port capacitances and
conductances. The buffers are gains with their input and output impedances and a tanh compression. The ``model``
bench characterises the blocks on the transistors at the corner it is given (the tap's gain at all 32 codes at
3 GHz, its port admittances and compression, and both buffers' gains, impedances and compression), compiles the
modules with ``openvaf``, and compares the Range A line built from them with the transistor line. The bias tree and
the line terminations stay transistor cells in the model line. The agreement row asks for the two group-delay
variations within 8 % of each other at every corner, and the model line must hold Range A itself (340 to 460 ps).

You can use the model for runs that are too long for the transistors. Three records were run at typical on the
drawn core of commit 938ba1b: ``make model-compression`` (model view), ``make chirp`` (model view) and ``make
compression-band-transistors`` (extracted core). The model agrees with the transistor line within 3.9, 4.8 and 3.6 % at typical, slow and fast in the CI
run of the table above, further apart than before the core was drawn (1.7 to 2.1 %), because the model's buffers
are fitted at 3 GHz and do not follow the drawn buffers' responses across the band.

.. list-table:: Input 1 dB compression across the band, Range A, typical
   :header-rows: 1

   * - Frequency (GHz)
     - 1.5
     - 2.0
     - 2.5
     - 3.0
     - 3.5
     - 4.0
     - 4.5
   * - Model (dBm)
     - -10.99
     - -10.81
     - -10.60
     - -10.33
     - -10.01
     - -9.46
     - -9.51
   * - Transistors, extracted core (dBm)
     - -10.35
     -
     -
     - -9.51
     -
     -
     - -8.57

The model reads 0.6 to 0.9 dB below the transistors, and both meet the stretch row's -12 dBm across the band. The
3 GHz compression of the table above (-9.55, -10.01 and -8.72 dBm at typical, slow and
fast) meets the stretch row's -12 dBm at every corner.

A 20 ns linear chirp from 1.5 to 4.5 GHz at -25 dBm available power through each range shows the delay that a
radar front end sees. Counted from the output's zero crossings and fitted from 1.7 to 4.3 GHz, Range A varies by
411.9 ps from the chirp against 410.1 ps from the same model line's group delay, with 2.4 ps rms between the two
curves, and Range B by 196.6 ps against 193.7 ps, with 4.9 ps rms (``make chirp`` on commit 938ba1b, model view,
codes from the weight bank after reset). The chirp was not run on the transistors.

16-tap line
-----------

``ddl16`` is the same line with sixteen taps: sixteen tap intervals on 32 sections a line, the drawn tap cell,
``line_caps``, terminations and buffers of ``ddl``, and the same weight bank RTL with sixteen taps. It gives
800 ps of linear group-delay variation from 1.5 to 4.5 GHz (Range A16), or 400 ps (Range B16), selected by RANGE.
The taps span 15 x 89 = 1335 ps.

Sixteen taps would put twice the 8-tap line's collector current through the terminations, so a choke of 20 nH with
40 ohm in series (``line_choke``, a lumped model outside the drawn core like the line inductors) feeds each
collector line from VCC halfway along it, and each end carries about 4.5 mA. To keep the supply power within
130 mW, the current bias ``bias16`` runs each tap at 62.5 uA of IBIAS (about 2 mA of tail), the input follower at
50 uA of IB_IN (3 mA) and the output buffer at 110 uA of IB_OUT. The bias tree still sets VBB, VBIN and VBO, and
its own tap and buffer outputs stay open. ``bias16`` is simulated from its schematic with estimated wire loads and
is not drawn yet.

::

    RFIN --[input_buffer]--||-- base line: 16 x (L/2, L, L/2) ---------------------------- [line_termination] -- VBB
                                   |tap 0  |tap 1 ... |tap 7     |tap 8 ... |tap 15
    RFOUT --[output_buffer]== collector lines P and N: 16 x (L/2, L, L/2) ================ [line_termination] -- VCC
                                                                 |
                                                 VCC --[line_choke]-- each collector line, between taps 7 and 8

    IREF --[bias_tree]-- VBB, VBIN, VBO        IREF --[bias16]-- IB_TAP[15:0], IB_IN, IB_OUT

    CLK RST_N RANGE LOAD LOAD_RANGE WEIGHT[79:0] --[weight_bank16]-- SIGN[15:0], MAG[63:0] (VDIG levels)

Pins and programming
~~~~~~~~~~~~~~~~~~~~

The analog top ``ddl16`` has the pins of ``ddl`` with SIGN[15:0] and MAG[63:0] (SIGN0 to SIGN15 and MAG0 to MAG63
in SPICE), and tap k takes SIGN[k] and MAG[4k+3:4k]. The weight bank ``weight_bank16`` is ``weight_bank`` with
TAPS = 16: WEIGHT[79:0], tap k on WEIGHT[5k+4:5k] with its sign on bit 5k+4, and the reset sets below.

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - Bank
     - Signed codes, tap 0 to 15
     - Reset word
   * - Range A16
     - 0 -3 -9 -15 -7 6 6 -14 14 4 -3 15 -5 11 -2 4
     - 80'h249757CC8EF18D7FE660
   * - Range B16
     - 1 4 10 14 -5 -15 15 -15 4 -5 -1 -4 0 -3 0 -1
     - 80'h88260A46A4FBFF572881

The sets were synthesized as the 8-tap sets were, on a model of the 16-tap line with its chokes at the three
corners, and chosen for their smallest in-band response as well as their slope and ripple. The bank goes through
the kit's OpenROAD flow at 50 MHz (``make flow16``, recorded in ``data/flow_weight_bank16.tsv``): on commit fc69219 it routed with no violation in 953 cells, with setup
slacks of 8.96 and 10.61 ns and hold slacks of 0.79 and 0.22 ns at the slow and fast Liberty corners.

Electrical characteristics of the 16-tap line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

CI judges the rows of Range A16 and Range B16 at typical and S21 at slow taken to 105 C, because it has no
time left for the rest within 30 minutes on 8 cores. The table gives the records of ``make ddl16-records`` on
commit 938ba1b, which ran every row below at the corners shown; the View is the extracted core with ``bias16``
as schematic. Slow and fast are the corners of the 8-tap line.

.. list-table::
   :header-rows: 1
   :widths: 36 12 10 10 10 14 8

   * - Figure
     - Limit
     - Typical
     - Slow
     - Fast
     - Margin
     - Unit
   * - Range A16 group-delay variation, 1.5 to 4.5 GHz
     - 680 to 920
     - 810.0
     - 868.7
     - 730.0
     - 50.0 (fast)
     - ps
   * - Range B16 group-delay variation, 1.5 to 4.5 GHz
     - 340 to 460
     - 400.2
     - 431.7
     - 368.9
     - 28.3 (slow)
     - ps
   * - Range A16 group-delay ripple, rms
     - 20 max
     - 14.0
     - 14.8
     - 16.7
     - 3.3 (fast)
     - ps
   * - Range B16 group-delay ripple, rms
     - 15 max
     - 11.3
     - 12.4
     - 12.6
     - 2.4 (fast)
     - ps
   * - Range A16 burst arrival difference, 4.0 minus 2.0 GHz
     - 420 min
     - 532.2
     - 575.6
     - 476.1
     - 56.1 (fast)
     - ps
   * - Range A16 S21 minimum
     - -6 min
     - 1.09
     - 0.96
     - -0.80
     - 5.20 (fast)
     - dB
   * - Range B16 S21 minimum
     - -6 min
     - 2.32
     - 2.80
     - 0.33
     - 6.33 (fast)
     - dB
   * - Range A16 S21 minimum at slow taken to 105 C
     - -6 min
     - 
     - -5.84
     - 
     - 0.16
     - dB
   * - Range B16 S21 minimum at slow taken to 105 C
     - -6 min
     - 
     - -3.85
     - 
     - 2.15
     - dB
   * - Range A16 S21 spread
     - 6 max
     - 1.48
     - 2.80
     - 1.60
     - 3.20 (slow)
     - dB
   * - Range B16 S21 spread
     - 6 max
     - 1.15
     - 1.65
     - 1.51
     - 4.35 (slow)
     - dB
   * - S11 maximum, Range A16 and B16
     - -8 max
     - -27.0
     - -24.2
     - -23.7
     - 15.7 (fast)
     - dB
   * - S22 maximum, Range A16 and B16
     - -8 max
     - -37.7
     - -25.8
     - -25.5
     - 17.5 (fast)
     - dB
   * - Supply power, worst of 32 codes
     - 130 max
     - 123.8
     - 
     - 
     - 6.2
     - mW
   * - Largest Vce at 2.1 V, -40 and 105 C, all codes
     - 1.6 max
     - 1.491
     - 1.532
     - 1.448
     - 0.068 (slow)
     - V
   * - Smallest tap Vcb at slow, -40 and 105 C, all codes
     - 0.30 min
     - 
     - 0.339
     - 
     - 0.039
     - V
   * - Smallest mu up to 20 GHz
     - 1 min
     - 6.00
     - 6.13
     - 5.59
     - 4.59 (fast)
     - 
   * - Ring-down, eighth ns after a kick against the second
     - -6 max
     - -22.9
     - -30.9
     - -21.9
     - 15.9 (fast)
     - dB
   * - Range A16 variation, 20 mismatch samples at typical
     - 680 to 920
     - 800.7 to 817.8
     - 
     - 
     - 120.7
     - ps
   * - Range A16 ripple, 20 mismatch samples at typical
     - 20 max
     - 7.2 to 19.1
     - 
     - 
     - 0.9
     - ps
   * - Code pins against the bank after reset, both ranges
     - 0 max
     - 0
     - 0
     - 0
     - 0
     - 

Power is the largest of the 32 codes at typical,
and the Vce and tap Vcb figures are over all codes, at 2.1 V at both temperature ends for Vce and at slow at both
temperature ends for Vcb. The ring-down of ``stability16`` compares the eighth ns after a 20 ps kick with the
second, because the lines of 32 sections take two round trips to reach the eighth ns.

Curves of the 16-tap line
~~~~~~~~~~~~~~~~~~~~~~~~~

``make plots16`` draws these curves from the records of ``make ddl16-records`` on commit 938ba1b (extracted
core, ``bias16`` schematic).

.. image:: plots/group_delay_a16.png

.. image:: plots/group_delay_b16.png

Group delay of Range A16 and Range B16 against frequency at the typical, slow and fast corners, with the
least-squares lines whose slope times 3 GHz is the variation.

.. image:: plots/sparameters_a16.png

.. image:: plots/sparameters_b16.png

.. image:: plots/s21_corners_a16.png

.. image:: plots/s21_corners_b16.png

S21, S11 and S22 of both ranges at typical, and S21 of both ranges at each corner.

Known limits
------------

Accuracy of the synthesis model
   The weight synthesis reads the committed Range A set within 0.5 % and the Range B set within 2.2 % of the drawn
   line at typical, and other Range B sets read up to 2.8 % off at typical and 4.6 % at slow, so a set that you synthesize for your own target should
   be checked on the transistor line at the three corners.

Large signals in the model
   The model's compression follows a tanh fitted to each block's 1 dB point at 3 GHz, so it reads the input
   compression 0.6 to 0.9 dB low across the band (``make compression-band-transistors`` on commit 938ba1b). The model's buffers draw no
   supply current, so the model line gives no power figure, and the model has no common-mode path on the collector
   lines.

16-tap line outside CI
   CI judges the 16-tap line only at typical and at slow taken to 105 C. Its slow and fast corners, mismatch,
   power, Vce, Vcb, burst, mu and ring-down come from ``make ddl16-records``, which you should run again after
   any change to the line. ``bias16`` is simulated from its schematic with estimated wire loads and is not drawn.

Ripple of the 16-tap line
   Range A16 reads up to 19.1 ps of ripple under mismatch at typical and 16.7 ps at fast, and Range B16 12.6 ps at
   fast, within 0.9, 3.3 and 2.4 ps of their rows, where the synthesis model reads 10.2 and 8.6 ps. A set that you
   synthesize for the 16-tap line should be checked on the transistor line at the three corners.

Collector chokes
   ``line_choke`` is a lumped inductor with series resistance and no capacitance or corner spread. The 16-tap
   sets lean on the choke's reflection for their low ripple, and a 10 % change of its 20 nH moves the Range A16
   model ripple by up to 2.3 ps, so a drawn choke must hold its inductance and resistance and keep its
   self-resonance well above 4.5 GHz.

