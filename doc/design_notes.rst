Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures are from single-bench
``signoff sim`` runs made while designing, on the schematic view (kit models, estimated wire loads) at the corner
named.

Tap cell
--------

Steering switch starved at the slow corner
   An sg13_hv_nmos steering switch with its source at 0.25 V and its gate at VDIG = 1.08 V passes only 6 uA per
   10 um at -40 C, because the thick-oxide threshold leaves almost no overdrive. The switches are sg13_lv_nmos
   (4 um per 0.1 mA), which drop 70 mV at the slow corner. They see at most VDIG on the gate and under 0.5 V across
   drain and source. The current sources, the mirror diode and the bleeds stay sg13_hv.

Mirror ratio short by 7 %
   The L = 1 um current sources sit at a Vds of 0.3 V while the diode sits at 0.81 V, and DIBL cost 7 % of the
   current. The sources are drawn 54 um wide for every 0.1 mA against the 50 um diode. Full scale is 3.15 mA at
   typical and 3.08 mA at slow.

Tap polarity
   The device whose base is on BASE pulls its own collector down, so SIGN = 0 with MAG > 0 gives a negative
   (OUTP - OUTN)/BASE. The gain table keeps that sign and the synthesis fits to it, so the line as a whole inverts.
   Only the group delay and the magnitude are specified, so the polarity was left as drawn.

Tap bench lost its loop state
   ``destroy all``, used so that a failed analysis cannot reuse old vectors, also deleted the accumulators made with
   ``let``. The loop state is kept in the const plot. The bench exits non-zero if the base line is left off VBB or
   fewer than 32 codes ran.

Gain tables
   The ``tap_gain`` bench gives (OUTP - OUTN)/BASE at 3 GHz into 25 ohm per side. Sign 1 is the exact negation of
   sign 0 at every corner. The tables of the split tap cell (``signoff sim signoff/ddl.toml tap_gain --corner
   typical,slow,fast``, schematic) for sign 0 are:

   ========  ===================  ===================  ===================
   MAG       typical              slow                 fast
   ========  ===================  ===================  ===================
   1         -0.0671 + j0.0148    -0.0732 + j0.0177    -0.0590 + j0.0118
   2         -0.1343 + j0.0296    -0.1465 + j0.0354    -0.1181 + j0.0235
   3         -0.2016 + j0.0444    -0.2199 + j0.0531    -0.1771 + j0.0353
   4         -0.2689 + j0.0593    -0.2936 + j0.0708    -0.2363 + j0.0471
   5         -0.3364 + j0.0741    -0.3675 + j0.0887    -0.2954 + j0.0589
   6         -0.4040 + j0.0890    -0.4417 + j0.1065    -0.3547 + j0.0707
   7         -0.4718 + j0.1040    -0.5164 + j0.1245    -0.4141 + j0.0825
   8         -0.5398 + j0.1190    -0.5916 + j0.1426    -0.4735 + j0.0944
   9         -0.6081 + j0.1340    -0.6673 + j0.1609    -0.5331 + j0.1063
   10        -0.6767 + j0.1491    -0.7436 + j0.1792    -0.5929 + j0.1181
   11        -0.7457 + j0.1642    -0.8207 + j0.1977    -0.6529 + j0.1301
   12        -0.8150 + j0.1794    -0.8986 + j0.2164    -0.7130 + j0.1420
   13        -0.8849 + j0.1947    -0.9774 + j0.2353    -0.7734 + j0.1540
   14        -0.9552 + j0.2100    -1.0573 + j0.2543    -0.8342 + j0.1660
   15        -1.0266 + j0.2256    -1.1388 + j0.2736    -0.8956 + j0.1782
   ========  ===================  ===================  ===================

   The code map is close to linear (code 8 reads as 7.9 of 15 at typical), because the eight Nx = 1 devices in
   parallel keep RE at 3.6 ohm. The phase, 11 to 14 degrees off the inverting axis, is mostly the 25 ohm load
   against 450 fF. All three tables are committed, because the synthesis scores every set with each of them.

Buffers and bias
----------------

Base-line round trip at the fast corner
   With the split tap cell and the first codes, ``line_a`` read 24.5 ps of ripple at fast against 11.1 ps at
   typical (single-bench runs, schematic). The far-end rppd of the base line is 10 % low at fast while the line
   impedance is 5 % high, so about 7 % of the wave reflects there. The emitter follower held the near end at a few
   ohms and returned it, and every tap saw a second copy of the input 712 ps later, which sum(w) = 0 does not
   cancel. A series resistor at the follower absorbs the wave only at the cost of S21. The input stage now drives
   the line from a collector: an npn13G2 pair with separate 6 mA tails and 16 ohm between the emitters, whose Q1
   collector carries a 48 ohm rppd termination to VCC and feeds the line through the 20 pF coupling cap. In a
   block simulation the near end of the line then reflects below -22 dB across the band at every corner. With the same codes and 11 ohm
   between the emitters, ``line_a`` at fast read 15.8 ps of ripple. The pair costs 6 mA more than the follower. Its
   collectors sit 0.29 V below VCC, and a block simulation of the stage gave Vcb of 0.25 V at fast and 0.34 V at
   slow.
   The pair was later replaced by a follower with a series match (see Input follower with a series match).

Input stage without an AC ground
   A single degenerated transistor with its emitter resistor fed by the MOS tail had 13.5 dB of loss into the
   line (block simulation at typical), because the tail is a current source and leaves the emitter with no AC path
   to ground. A bypass cap on the tail would add a 0.7 ns high-pass, about 14 ps of delay tilt across the band
   that moves with the cap_cmim corner. In the pair the second transistor, with its base held by RR and CR, closes
   the path through its own emitter, and the degeneration carries no DC.

Input pair gain and compression
   With 11 ohm between the emitters the pair gave about 1 dB more gain into the line than the follower had, and
   the taps, which set the compression, reached it at a lower input power. The ``compression`` bench at typical
   read -14.0 dBm against -12.8 dBm in the sign-off run of the first circuit. The degeneration is now 16 ohm, which gives -12.9 dBm at typical and
   -2.4 dB of Range A S21 minimum at fast (``line_a``). The group delay does not move.

Shared mirror gate line
   The 1600 um follower sink coupled the follower output into the shared IBIAS gate line through its gate-drain
   capacitance. Both tails swung together, one collector of the output pair had 9.4 dB of gain and the other
   6.2 dB, and the output gain fell to 2.1. A 5 kohm rppd and 2 pF filter now sit between the mirror diode and the
   sink gates in both buffers, which also gave the input buffer back 0.3 dB.

Output pair gain short of 3
   With 100 ohm loads and 8 ohm of degeneration the pair gave 2.5, because each Nx = 8 device at 3 mA shows 12 to
   16 ohm of effective 1/gm rather than 12.3 ohm. The loads are 120 ohm and the degeneration is 4 ohm between two
   separate 3 mA tails, so it drops no DC. The cost is pair Vcb, 0.26 V at typical and 0.21 V at fast. The
   degeneration was later halved to 2 ohm for the gain at ss, 1.9 V and 105 C (see Crossed corners).

VBB generator headroom
   A replica buffered by an npn follower needs VBB + Vbe = 2.25 V, which does not fit at 1.9 V and -40 C, and a
   plain diode with a resistor has about 375 ohm of source impedance. VBB is held by an Nx = 1 npn13G2 shunt whose
   base is fed through a 3.5 kohm rppd carrying 100 uA, so it acts as a diode shifted up by 0.35 V with about
   220 ohm of source impedance. It is fed 300 uA from the PMOS mirror.

Bench load replica in avalanche
   With its collector at VCC (Vcb 0.85 V) the VBB load replica in the bias bench showed 4.4 times less base current
   through avalanche. The replica collector now sits at VCC - 0.3 V, where the collector line sits.

Tap Vce growing with VCC
   With VBB made as a diode shifted up by 0.35 V, the tap emitters sat near 0.35 V at every corner, while the
   collector lines sit about 0.34 V below VCC at tap 4 and 0.30 V at the ends. The tap Vce was VCC less about
   0.65 V, and Vcb ran from 0.30 V at slow to 0.73 V at fast. ``signoff sim signoff/ddl.toml codes --corner fast
   --samples 0 -j 2`` on commit e032dab read a largest Vce of 1.564 V at -40 C and 1.542 V at 105 C, against
   1.6 V, and the crossing with fast passives and slow transistors read 1.593 V (see Crossed corners).

   VBB now follows VCC. RREP, a 6.6 kohm rppd that carries 100 uA from IREF, sets VREF at VCC less the
   collector-line drop at tap 4 and about 0.3 V of Vcb. The terminations are rppd as well and their current also
   comes from IREF, so VREF follows them over process and temperature. MPFB, a thin-oxide PMOS at 100 uA, and the
   shunt MNSH form a flipped follower that holds VBB at VREF. MPREP is a copy of MPFB at the same current and sets
   its gate. The tap Vce is then Vcb + Vbe, which no longer depends on VCC. MPBB still feeds 300 uA into VBB. The
   old npn13G2 shunt would have its collector on VBB, which reaches 1.52 V, so the shunt is an sg13_hv_nmos. Both
   PMOS are sg13_lv_pmos with their wells on their sources, whose low threshold keeps VG, the drain of MNREP, at
   0.55 V or more at ss and -40 C. They see under 0.7 V across any two terminals.

   The loop has two poles, VBB with its decoupling and the MPFB drain (DFB). RCMP and CCMP (5.2 kohm and 7.8 pF
   from DFB to VSS) set the crossover and put a zero at 4 MHz, under the crossover that the line's 70 pF on VBB
   gives. A hand deck of the generator's own devices, with the loop broken at the MNSH gate, gave a phase margin
   of 65 to 87 degrees with the tree's 7.8 pF alone (typical, slow, fast, and ss and ff each taken to the other
   temperature end) and 71 to 82 degrees with 63 pF more (typical, slow, fast). The ``bias_tree`` bench shows it
   as a step. It draws 20 uA more from VBB for 200 ns, once from the tree alone and once from a second tree with
   the line's 63 pF. A first attempt with 2.6 kohm in RCMP had 58 degrees with the line load at typical (same
   hand deck) and was not kept.

   The figures below are from ``signoff sim signoff/ddl.toml bias_tree --corner typical,slow,fast --samples 0``
   and ``signoff sim signoff/ddl.toml codes --corner typical,slow,fast --samples 0 -j 2`` on commit 50c3aba
   (schematic bias tree, extracted tap cell in ``codes``). The replica collector in the bias bench sits at
   VCC - 0.30 V, where the line's end taps sit.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Typical
        - Slow
        - Fast
      * - VBB (V)
        - 1.357
        - 1.223
        - 1.494
      * - VCC - VBB (V)
        - 0.643
        - 0.677
        - 0.606
      * - Replica tap Vcb (V)
        - 0.343
        - 0.377
        - 0.306
      * - Replica tap emitter (V)
        - 0.547
        - 0.347
        - 0.768
      * - VBB source resistance at 1 MHz (ohm)
        - 36.6
        - 52.0
        - 35.5
      * - VBB dip for a 20 uA step, tree alone and with 63 pF (mV)
        - 4.5 and 3.0
        - 3.9 and 2.7
        - 5.4 and 3.7
      * - VBB drop settled after the step (mV)
        - 0.5
        - 0.8
        - 0.5
      * - Overshoot past the settled level (%)
        - 0
        - 0
        - 0.6
      * - Largest Vce at 2.1 V, -40 C (V)
        - 1.345
        - 1.367
        - 1.313
      * - Largest Vce at 2.1 V, 105 C (V)
        - 1.234
        - 1.269
        - 1.200

   In ``line_a`` at slow (``signoff sim signoff/ddl.toml line_a --corner slow --samples 0``, commit 50c3aba) the
   smallest tap Vcb is 0.319 V at tap 4 (0.358 V at tap 0), and 0.321 V at slow taken to 105 C. The supply power
   at typical reads 108.9 mW (108.1 mW before), because the tap sources see more Vds and RREP draws 0.1 mA.

   The tap emitters now sit at 0.57 V at typical instead of 0.36 V, so the DAC sources (sized for 0.3 V of Vds,
   see Mirror ratio short by 7 %) give more current. The ``tap_gain`` tables (``signoff sim signoff/ddl.toml
   tap_gain --corner typical,slow,fast --samples 0``) are 2.5 to 2.8 % larger in magnitude than the committed ones
   at typical, 0.3 to 0.5 % at slow and 4.7 to 4.9 % at fast, with under 0.25 degrees of phase change, so the
   tables must be regenerated. The line figures below come from ``signoff sim signoff/ddl.toml line_a line_b
   --corner typical,fast --samples 0`` on commit 50c3aba, with the committed tables and codes. Range A variation
   reads 405.9 ps at typical and 375.5 ps at fast (402.2 and 373.2 ps before), Range B 197.1 and 189.4 ps (193.7
   and 189.0 ps), Range A ripple 11.1 and 13.6 ps (13.1 and 16.5 ps), and Range A S21 minimum -0.82 and -2.07 dB
   (-0.82 and -2.33 dB). S11 and S22 move by under 0.1 dB. At slow (``signoff sim signoff/ddl.toml line_a
   --corner slow --samples 0`` and the same for ``line_b``) Range A reads 428.6 ps (428.9 ps before) and Range B
   209.4 ps (209.9 ps). Range A S21 at slow taken to 105 C reads -5.92 dB (-5.88 dB before), so the row
   ``s21_min_a_slow_hot`` keeps 0.08 dB of margin, and Range B reads -5.95 dB there.
   ``burst`` at fast (``signoff sim signoff/ddl.toml burst --corner fast --samples 0``) gives an arrival difference
   of 252.6 ps (253.1 ps before). ``stability`` at fast (``signoff sim signoff/ddl.toml stability --corner fast
   --samples 0``) gives mu of 5.64 and a ring-down of -21.4 dB (5.64 and -17.5 dB before), and at
   ``fast_passives_cold`` (``signoff sim build/crossed/crossed.toml stability --corner fast_passives_cold
   --samples 0``) mu of 5.66 and -20.6 dB (5.66 and -15.0 dB before). At typical and slow ``stability`` gives mu
   of 5.98 and 6.07 and a ring-down of -27.8 and -19.8 dB (-24.8 and -19.1 dB before).

Sink current lost at low Vds (open)
   The L = 0.45 um sg13_hv sinks lose about 10 % of their current at the slow corner (5.43 mA instead of 6 in the
   first input follower and 2.68 mA instead of 3 in the output pair). The input pair tails sit at the same emitter
   level and give 10.8 mA instead of 12 (``input_buffer`` bench at slow). No row is at risk at the slow corner yet,
   so this is left as drawn.
   With the follower restored and VBIN at VCC - 0.4 V, its sink gives 5.62 mA at slow.

Input follower with a series match
   The pair of Base-line round trip at the fast corner put 0.75 of RFIN on the base line, 3.5 dB more than a
   matched follower, and the taps then set the input compression. The ``compression`` bench of the sign-off run of
   commit af98cad read -12.7 dBm at typical and -13.3 dBm at slow against the -12 dBm stretch row. The input stage
   is again an Nx = 8 npn13G2 emitter follower on one 6 mA sink, behind the 50 ohm rppd termination and the 20 ohm
   base stopper. A 40 ohm rppd in series with the emitter brings the source impedance up to the line's 49.4 ohm,
   so the wave that returns from the far end is absorbed at the near end as it was by the pair's 48 ohm
   termination, and the 20 pF cap then couples the match to the line. The follower puts 0.48 of RFIN on the line,
   4.2 dB less than the pair, and frees 6 mA for the gain after the taps (see Gain after the taps). VBIN was
   raised from VCC - 0.5 V to VCC - 0.4 V (RBIN of 965 ohm), which keeps the follower's Vce at 1.36 V or less at
   2.1 V and both temperature ends and its Vcb at 0.4 V.

   The figures below are from ``signoff sim signoff/ddl.toml input_buffer --corner typical,slow,fast --samples 0``
   and ``--corner slow --at temp=105`` on commit e702eb7 (schematic). The line reflection is that of a wave
   arriving from a 49.4 ohm line at LINE, printed by the bench as ``line_match_max_db``.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Typical
        - Slow
        - Fast
        - Slow, 105 C
        - Unit
      * - Gain into 48 ohm over the incident wave, 1.5 to 4.5 GHz minimum (pair: -2.22 at typical)
        - -6.40
        - -6.43
        - -6.44
        - -6.56
        - dB
      * - Line reflection, 1.5 to 4.5 GHz maximum
        - -24.6
        - -24.2
        - -22.0
        - -22.9
        - dB
      * - S11, 1.5 to 4.5 GHz maximum
        - -26.7
        - -23.9
        - -23.5
        - -23.6
        - dB
      * - Follower current
        - 6.11
        - 5.62
        - 6.56
        - 5.80
        - mA

   The first series rppd, 38 ohm, gave 46.2, 49.8 and 43.0 ohm of real output impedance at 3 GHz at typical,
   slow and fast and a line reflection of -20.3 dB at fast, so it was lengthened to 40 ohm. With VBIN at
   VCC - 0.5 V the follower's Vce read 1.48 V at slow, too close to the 1.50 V aimed at for every npn13G2.

Gain after the taps
   The single output pair could not make up the 4.2 dB that the follower gives away. Its gain is set by the 0.36 V
   that its loads may drop above the VBO bias (see Output pair gain short of 3), and more current in the same drop
   lowers it. A second AC-coupled pair now follows the first. The first pair keeps its Nx = 8 devices, 3 mA tails
   and 2 ohm between the emitters, with its loads cut to 79 ohm, which gives 4.8 (13.7 dB) differential at
   typical and leaves it 0.33 V or more of Vcb at fast. Its two collectors feed the bases of an Nx = 4 pair through
   2 pF caps, biased from VBO through 2 kohm. The second pair has its own 3 mA tails, 62 ohm between the emitters
   and 135 ohm loads, and gives 1.27 (2.1 dB) from its differential input to the collector that drives the
   follower. The heavy degeneration holds its gain across the corners and keeps it linear to the full output swing.
   The 0.4 V drop of its loads is 2.5 times the collector swing at a -12 dBm input, and its Vcb is 0.18 V at fast.
   The sign of the output is unchanged. The buffer draws 20.0 mA at typical (14.1 mA before), so the supply power
   stays where it was.

   The figures below are from ``signoff sim signoff/ddl.toml output_buffer --corner typical,slow,fast --samples
   0`` and ``--corner slow --at temp=105`` on commit e702eb7 (schematic). The single pair's figures are from the
   same bench on commit e032dab.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Typical
        - Slow
        - Fast
        - Slow, 105 C
        - Unit
      * - Gain into 50 ohm, 1.5 to 4.5 GHz minimum
        - 8.97
        - 9.30
        - 8.26
        - 6.87
        - dB
      * - Gain at 1.5 and 4.5 GHz
        - 8.96 and 9.98
        - 9.30 and 10.52
        - 8.26 and 9.07
        - 6.86 and 7.98
        - dB
      * - Single pair, gain minimum
        - 3.41
        -
        -
        -
        - dB
      * - S22, 1.5 to 4.5 GHz maximum
        - -40.2
        - -27.1
        - -26.2
        - -23.4
        - dB
      * - Smallest Vcb, both pairs
        - 0.23
        - 0.30
        - 0.18
        - 0.35
        - V

   At 2.1 V and both temperature ends (``--at vdd=2.1 --at temp=-40`` and ``--at temp=105``), the largest Vce of
   the five npn13G2 of the buffer is 1.36 V (the follower at slow and -40 C), and the smallest Vcb is 0.167 V (the
   second pair at fast and -40 C). ``make crossed`` with the block benches alone (``tclsh scripts/crossed.tcl -j 1
   bias_tree input_buffer output_buffer``) gives a gain minimum of 6.87 to 10.87 dB, lowest at ``ss_hot_low``, and
   the follower keeps 5.80 to 6.32 mA with a line reflection of -22.0 dB or less at the seven crossings.

Whole line with the follower and two output pairs
   Range A S21 at the slow corner taken to 105 C read -5.88 dB (row ``s21_min_a_slow_hot``) and Range B about
   -6.2 dB with the pair and the single output pair. With the follower and the two output pairs they read -3.88
   and -4.17 dB, and the supply power stays at 108.0 mW at typical. The figures below are from ``signoff sim
   signoff/ddl.toml line_a --corner typical --samples 0`` (then slow, fast, and slow with ``--at temp=105``), the
   same for ``line_b``, ``codes --corner typical``, ``burst --corner typical,fast``, ``stability --corner
   typical,fast`` and ``signoff sim build/crossed/crossed.toml stability --corner fast_passives_cold``, all with
   ``--samples 0`` on commit e702eb7 (extracted tap cell, schematic buffers). The figures in parentheses are those
   of the pair and the single output pair, from the sign-off run of commit af98cad and the entries above.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Typical
        - Slow
        - Fast
        - Slow, 105 C
        - Unit
      * - Range A variation
        - 416.4 (402.2)
        - 438.7 (428.9)
        - 380.3 (373.2)
        - 444.6
        - ps
      * - Range A ripple
        - 9.9 (13.1)
        - 16.4 (13.8)
        - 11.0 (16.5)
        - 19.1
        - ps
      * - Range A S21 minimum
        - 1.28 (-0.82)
        - 1.82 (-0.38)
        - -0.26 (-2.33)
        - -3.88 (-5.88)
        - dB
      * - Range A S21 spread
        - 0.90 (1.35)
        - 1.25 (1.76)
        - 0.77 (1.25)
        - 1.32
        - dB
      * - Range B variation
        - 205.0 (193.7)
        - 221.4 (209.9)
        - 187.9 (189.0)
        - 226.7
        - ps
      * - Range B S21 minimum
        - 0.72
        - 1.60
        - -1.01
        - -4.17 (about -6.2)
        - dB
      * - S11, both ranges
        - -26.7 (-24.5)
        - -23.9 (-22.7)
        - -23.4 (-22.7)
        - -23.5
        - dB
      * - S22, both ranges
        - -40.1 (-36.1)
        - -27.1 (-30.4)
        - -26.1 (-25.3)
        - -23.4
        - dB
      * - Burst arrival difference
        - 280.6 (269.8)
        -
        - 256.7 (253.1)
        -
        - ps
      * - Ring-down
        - -25.3 (-24.8)
        -
        - -13.4 (-17.5)
        -
        - dB
      * - Smallest mu up to 20 GHz
        - 6.09 (5.98)
        -
        - 5.75 (5.64)
        -
        -
      * - Supply power, worst code
        - 108.0 (108.1)
        -
        -
        -
        - mW

   The largest Vce stays 1.564 V at fast, 2.1 V and -40 C (``codes --corner fast``), set by the taps. The Range A
   ripple at fast, the case of Base-line round trip at the fast corner, reads 11.0 ps. The ring-down at
   ``fast_passives_cold`` reads -11.1 dB (-15.0 dB before) with mu at 5.79, and at fast -13.4 dB. Both keep more
   than 5 dB from the -6 dB row. The near end of the base line does not explain the loss. At fast the follower
   presents 45.2 - j5.2 ohm at 14.6 GHz against 41.1 - j11.9 ohm from the pair (``input_buffer`` deck with the
   impedance printed), and the output buffer's gain at 14.3 GHz sits 0.8 dB above its 3 GHz gain against 1.7 dB
   for the single pair. The loss follows the output buffer. With the follower and the single output pair the
   ``stability`` bench at fast reads -18.2 dB, and with the input pair and the two output pairs -12.5 dB (both on
   copies of commit e702eb7 with one schematic put back, mu 5.64 and 5.75). The line itself rings as before. The
   Range B kick of the fast ``stability`` deck, cut down to that set and run by ngspice alone, reads -10.8 dB at
   the collector lines' backward port (INP - INN) with either output buffer, while RFOUT reads -20.6 dB behind the
   single pair and -13.4 dB behind the two pairs. The single pair had filtered the late tone harder than the early
   energy, so the row's figure at RFOUT depends on the buffer's response well above the band. The group-delay
   figures move because of the common mode of the collector lines below.

Common mode of the collector lines
   With the new output buffer the Range A variation rose from 402.2 to 416.4 ps at typical, although the line up
   to the collector lines did not move. An AC sweep of ``line_a`` at typical, made on the decks of the two runs
   with the differential and common-mode voltages of the collector lines' backward port written out, gives the
   fitted variation of each part below. The collector lines carry a common mode 15.6 to 26.6 dB below their
   difference, and the single pair, whose split tails leave it a common-mode gain of -15 to -8 dB against 3.4 dB of
   differential gain, passed it to RFOUT. The second pair takes the first pair's differential output, so that path
   is gone, and the output buffer in the line now reads as it does on its own bench.

   .. list-table::
      :header-rows: 1

      * - Part of the line, Range A at typical
        - Single pair
        - Two pairs
        - Unit
      * - RFIN to the collector lines' difference
        - 414.0
        - 413.8
        - ps
      * - Collector lines' difference to RFOUT
        - -14.1
        - 0.3
        - ps
      * - RFIN to RFOUT (``line_a`` reads 402.2 and 416.4)
        - 399.9
        - 414.1
        - ps

   The weight centres in the synthesis were set 2.5 and 3 % low against the line with the single pair, so Range A
   now reads 4.1 % and Range B 2.5 % above the targets at typical. They were not moved here, since moving them
   regenerates the weights. The slow end of the Range A window is the nearer one. ``signoff sim signoff/ddl.toml
   line_a --corner slow --samples 20`` on commit e702eb7 gives 427.8 to 450.0 ps (sigma 6.6 ps) with at most
   21.0 ps of ripple, 10 ps from the 460 ps limit. Range B at slow (``line_b``, the same run) gives 211.1 to
   233.4 ps (sigma 6.5 ps), 6.6 ps from its 240 ps limit, and both ends come from sample 3. Both margins are
   thinner than the 17 to 26 ps of commit 161a055, so the weight centres should be moved down before the mismatch
   rows at slow are relied on.

Input compression with the gain after the taps
   The taps see 4.2 dB less swing behind the follower, and the gain is made up after them, where the two pairs
   stay linear beyond the taps' limit. The ``compression`` bench (``signoff sim signoff/ddl.toml compression
   --corner typical --samples 0``, then slow and fast, commit e702eb7, extracted tap cell) reads -9.66 dBm at
   typical, -10.25 dBm at slow and -8.66 dBm at fast against the -12 dBm stretch row, with a small-signal gain of
   1.88, 2.72 and 0.20 dB.

Weights and group delay
-----------------------

Ripple can bias the fitted slope
   A sinusoidal ripple whose whole periods are odd about 3 GHz moves the fitted variation by -6A/(pi n), about
   9.5 ps for six periods of 30 ps. The known-answer test for the variation uses ripple that is even about 3 GHz,
   so its true answer is exactly 400 ps.

Synthesis too slow for the stale check
   A full synthesis took 2.5 to 3.5 s a range, which would have made the weights bench slow. The phase offset is
   solved directly for each tau0 instead of scanned, the fit runs on a 40 MHz grid, and each delay scale's tap
   columns are cached.

Window score hid the ripple
   The synthesis scored each set by the worst of centring, slope window and ripple. Every centred set reaches
   nearly the same slopes at the extreme delay scales, so the window term decided among near ties and the ripple
   did not count. The Range A set it chose (1 3 7 6 -4 -15 10 -8) read 20.3, 19.9 and 22.8 ps of ripple on
   ``line_a`` at typical, slow and fast. The window is now a gate, the score is the worse of centring (2 % of the
   target is one unit) and the worst ripple over the three gain tables and the three delay scales, and the
   single-step neighbours of the eight leading sets join the search. The set 1 2 7 6 -3 -15 11 -7 reads 9.4, 9.2
   and 14.2 ps.

Typical off the middle of the window
   The synthesis centred the slopes at 405 and 202.5 ps, and the schematic line reads about 2 % above the model.
   With the split tap cell and the input pair, Range A read 421.9, 450.2 and 379.6 ps at typical, slow and fast,
   which left 9.8 ps to the 460 ps limit at slow. The centres were first moved to the middles of the windows, 400 and 200 ps.
   Range A reads 406.4, 439.9 and 369.3 ps and Range B 196.2, 211.1 and 191.1 ps, so Range A keeps 20 ps at slow
   and 29 ps at fast, and Range B keeps 29 and 31 ps.

Centres on the extracted line
   With the extracted tap cell and the centres at the window middles, ``line_a`` read 410.3, 440.0 and 380.4 ps at
   typical, slow and fast, and ``line_b`` 198.7, 213.8 and 198.2 ps. Typical sat midway between slow and fast, but
   slow kept only 20 ps to 460 ps for mismatch against 40 ps at fast, because the extracted line reads 2.5 % above the
   synthesis model. With the centres at 390 and 194 ps the sets 1 2 6 4 -3 -14 10 -6 and 0 1 3 6 4 -15 4 -3 read
   401.4, 428.9 and 371.7 ps and 193.1, 210.2 and 188.9 ps, about 30 ps from each end of both windows. All figures
   are ``signoff sim`` runs with ``--samples 0`` on the extracted tap cell.

Centres after the two output pairs
   The two output pairs no longer pass the collector lines' common mode (see Common mode of the collector lines),
   and VBB now follows VCC, which raised the tap gain tables by 0.3 to 4.9 %. With the former codes and the
   regenerated tables, ``line_a`` read 415.2, 438.9 and 378.3 ps at typical, slow and fast, and ``line_b`` 204.2,
   221.8 and 188.2 ps, so the line reads 5.1 and 6.0 % above the synthesis model. The Range A centre moved from
   390 to 387 ps, which picks the set 1 2 6 5 -3 -15 11 -7 (384.7 ps in the model, 13.0 ps of worst ripple), and
   ``line_a`` now reads 403.6, 430.1 and 367.1 ps, about 28 ps from each end of the window. Range B keeps its set.
   A centre of 191 ps gave the set 0 1 3 6 2 -15 4 -2 at 190.4 ps, 4.8 % from the target and so 0.2 % inside the
   ``weights_slope_b`` row, for 2.4 ps more room at slow, and a centre of 188 ps gave a set 6.6 % from the target,
   which the synthesis refuses. All figures are ``signoff sim signoff/ddl.toml line_a line_b --corner
   typical,slow,fast --samples 0`` runs on the extracted tap cell, before and after commit 30634b8.

Delay scales do not act alike
   With fixed codes a delay scale of 1.049 raises the Range A slope by 6 to 8 % while 0.949 lowers it by 11 %, so
   the short-delay corner sets the margin (359.5 ps against 340 ps in the synthesis model).

Synthesis model of the drawn line
---------------------------------

The synthesis once modelled each section as 1.1 nH with 450 fF and both buffers as single RC high-pass networks,
and the extracted line read 5 to 6 % above it. The entries below took that to about 1 % for Range A. Figures
come from ``signoff sim signoff/ddl.toml line_a line_b --corner typical,slow,fast --samples 0`` and from the
synthesis model at the same codes, on the drawn core except where the entry says schematic buffers.

Buffers modelled as single high-pass networks
   The input buffer's group delay rises from -6.6 to +3.4 ps across the band (its block bench at typical), where
   the model's 20 pF into 97 ohm fell by 5 ps, and the output buffer's is flat within 2 ps where the model's
   2 pF into 1 kohm fell by 5 ps. Together they added about 15 ps to Range A. The ``line_model`` bench now
   measures both buffers on their extracted netlists at each corner, and ``scripts/line_model_table.tcl``
   writes them into ``data/line_model_CORNER.tsv``, which ``scripts/weights.tcl`` reads beside the tap gain
   tables (attempt 1).

Tap ports in the line
   In differential mode a tap's collector port reads 461 fF at 3 GHz, because the 14 fF from OUTP to OUTN
   counts twice, and its BASE rises from 430 to 450 fF across the band. The same bench measures the tap ports
   and the ``line_caps`` ports, and each line's section takes the mean of its tap node and its odd node. With the
   buffers (schematic buffers then), the set 1 2 6 5 -3 -15 11 -7 read 400.3, 421.8 and 369.1 ps in the model
   against 403.3, 429.3 and 366.6 ps on the line, but the set 1 2 7 5 -5 -15 10 -6 read 404.8 against 411.6 ps
   at typical and 434.2 against 448.4 ps at slow.

Node loss
   The tap's collector port carries 0.64 mS at 3 GHz and 1.4 mS at 4.5 GHz through its padding rppd, and its
   BASE a small negative conductance. With each node's conductance in the section (attempt 2) the second set read
   409.4, 445.9 and 362.0 ps against 411.6, 448.4 and 361.2 ps, within 0.6 %.

Tap response across the band
   The tap's full-scale gain falls by 7 % and its group delay by 2.2 ps across the band, nearly the same for
   every code, while the gain tables hold only 3 GHz. The bench takes the full-scale gain over its 3 GHz value
   as a common factor of every tap (attempt 3). On the drawn core Range A then read within 1.2 %, but Range B
   read 2.8 % above the model at typical and 4.4 % at slow.

Buffers loaded by a resistor
   The buffers were measured into 49.4 ohm, while the line presents its mid-series end. Both are now measured at
   node 0 through the first half sections, loaded by four lumped sections ended in 48 ohm (attempt 4). Over the
   sets tried on the drawn core the model then read Range A within 0.1 to 1.7 % of the line at every corner, and
   Range B within 1.4 to 2.8 % at typical but up to 4.6 % low at slow for some sets. A tap's BASE gains 7.6 fF at
   full scale, which the model holds at code 0, but that moves the sets by only 1 to 2 ps, and the rest of Range
   B's set-dependent error was not found. The sets synthesized for the 2 ohm base-line damping (see Base-line
   mode at the fast corner taken to -40 C) read as follows (model, then the line in the CI run of commit ea2dc2d,
   and the difference against the model).

   .. list-table::
      :header-rows: 1

      * - Set
        - Typical
        - Slow
        - Fast
      * - Range A, 1 2 6 4 -2 -15 10 -6
        - 406.9 and 405.1 ps (-0.4 %)
        - 424.9 and 424.6 ps (-0.1 %)
        - 375.0 and 371.9 ps (-0.8 %)
      * - Range B, 0 1 3 6 3 -15 4 -1
        - 197.7 and 193.6 ps (-2.1 %)
        - 204.3 and 203.5 ps (-0.4 %)
        - 189.7 and 187.4 ps (-1.2 %)

   The tables of the buffers as redrawn for Mn.e and LU.b (see Collector straps beside the emitter pads) moved
   h_out by up to 0.14 %, and the synthesis then picks 0 1 3 6 5 -15 4 -2 for Range B. It reads 200.2 and
   196.0 ps (-2.1 %) at typical, 207.3 and 203.3 ps (-2.0 %) at slow and 190.9 and 192.7 ps (+0.9 %) at fast
   (model, then the line in the CI run of commit 2338ef4). Range A keeps its set and reads as in the table.

Centres from the typical corner alone
   The synthesis centred each range's typical slope and checked only that the corners stayed inside the window,
   but sets differ in how far their corners spread. Each set is now scored by the worst of the smaller of its two
   corner margins, the difference between them and its worst ripple, each 1 at its limit. A set whose smallest
   in-band response over the corners falls below -2 dB in the model is refused, to keep the line's S21 at slow taken
   to 105 C above the specification's -6 dB. That crossing read 2.6 to 3.0 dB below the model's smallest response
   for the sets on the buffers with long sink fingers, and 5.2 dB below it for a set on the earlier output buffer,
   whose second pair peaked more. A floor of 0 dB refused every set with less than 21 ps of rms ripple after the
   sinks were redrawn. Among sets whose scores lie within 0.01, the one that a one-LSB error moves least is taken.

Margins balanced in the model only
   With margins balanced in the model, the sets 1 2 6 6 -4 -15 12 -8 and 1 2 10 4 -15 4 -2 -2 read 433.9 to
   451.8 ps and 213.1 to 230.3 ps under 20 mismatch samples at slow, 8.2 and 9.7 ps inside the window, against
   21.0 and 22.5 ps at fast, because the slow corner reads above the model and spreads more under mismatch. Each
   corner margin is now taken less the spread of 20 mismatch samples at that end (11 and 9 ps for Range A at slow
   and fast, 10 and 7 ps for Range B). Taking the model's own corner error off as well (8 and 2 ps, 10 and 4 ps)
   balanced the next sets within 0.8 and 2.0 ps, but after the buffers' sinks were redrawn it left the sets that it
   chose 8 to 12 ps out of balance, because the error belongs to the set and not to the corner. It was dropped.

Search stuck near the fits
   The sets with the best corner margins lay several LSBs from every rounded fit. The search now tries both
   nearest codes of every tap for the four fits that explain most of their target, ranks all sets on the three
   corners on a 20 MHz grid, and steps from the 16 best by one-LSB changes, and by two-tap changes where none of
   those helps, until no neighbour scores better. A synthesis takes about 30 s.

Mismatch at the ends of the window
   With the final sets (``signoff sim signoff/ddl.toml line_a line_b --corner slow,fast --samples 20`` on commit
   fc23785, drawn core), Range A reads 410.7 to 435.8 ps at slow and 363.8 to 379.9 ps at fast, 24.2 and 23.8 ps
   inside the window, and Range B 201.3 to 219.0 and 178.2 to 192.8 ps, 21.0 and 18.2 ps inside. Each range's two
   margins differ by 0.4 and 2.8 ps. The Range A ripple reaches 20.9 ps at slow under mismatch (40 ps row). The
   sets before this work left Range B 7.5 ps at slow.

Whole line
----------

Line oscillation at 14 GHz
   The first whole line oscillated at 14.7 GHz, just under the cut-off of the lumped sections. At the fast corner
   a 2.0 and 4.0 GHz burst run grew a 14.7 GHz tone from 5 ns on, which read as a 742 ps arrival difference, and
   at typical the compression bench lost 20 dB of gain above -21 dBm. A 20 ps kick into the input grew by 18 dB in
   4 ns at typical and at fast. Driving-point impedances at 14.2 GHz showed the cause. The base-line nodes read
   down to -530 ohm, because near cut-off the collector line presents a high, reactive load to each tap, and the
   Miller capacitance of the quad turns that into a negative conductance on the base line. Base stoppers of 25 to
   120 ohm in the quad only slowed the growth. A 15 ohm rppd in series with the padding cap_cmim of OUTP and OUTN
   damps the collector line near cut-off, and the kick then decays by 22 dB in 4 ns at fast. The cost is about
   2 dB more line loss at 4.5 GHz (line_a S21 spread 2.7 dB at typical against 0.5 dB before). The terminal mu of
   the ``stability`` bench stayed near 6 throughout, since a mode inside the lines barely shows at the ports, so
   the bench now also kicks each code set and prints the ring-down, held by the ``ring_down`` row.

Weight set and its negation
   The tap gain table is odd in the sign to within 1e-7, so every code set and its negation have the same group
   delay and score alike. A new tap table flipped the Range B set to its negation. The synthesis now makes the
   largest code of every candidate negative before scoring, so the choice no longer rests on a near tie.

Slow code bench
   The ``codes`` bench at reltol 1e-4 took about 250 steps per ns, because the edges of the code pins ring the
   lines, and 32 codes ran for over 15 minutes. It reads DC levels only, so it runs at the default reltol of 1e-3
   with 1 ns per code, in under a minute. The compression bench likewise runs at reltol 1e-3.

Burst and compression steps
   With the quad split into 32 instances a tap, the burst bench took 498 s at typical with 1 ps gear steps. Gear's
   phase error at 4 GHz grows fast with the step (arrival_diff_ps read 278.2, 279.4, 287.4 and 287.8 ps at 1, 2, 5
   and 8 ps), while trapezoidal steps read 278.2, 278.7, 279.4 and 280.3 ps at 2, 3, 4 and 5 ps. The bench takes
   3 ps trapezoidal steps, 0.5 ps from the 1 ps figure in 165 s. The compression bench takes 8 ps trapezoidal steps,
   which read input_p1db_dbm 0.05 dB from 4 ps gear steps (-12.83 against -12.78 dBm) in 221 s against 413 s. All
   of these are ``signoff sim`` runs at typical on the schematic, before the input stage was changed.

Shorter compression steps
   The compression bench took 304, 383 and 405 s at typical, slow and fast with eight levels of 4 ns each. It now
   holds each level for eight periods of 3 GHz and reads the last four, and keeps one small-signal level at
   -30 dBm and the levels from -18 to -3 dBm in 3 dB steps, which reach past a compression point near -9 dBm. The
   levels -25 and -21 dBm only repeated the small-signal gain. The runs take 205, 218 and 245 s, and
   input_p1db_dbm moves from -12.73, -13.33 and -11.56 dBm to -12.74, -13.29 and -11.55 dBm, within the 0.05 dB
   that the step size is good for (``signoff sim signoff/ddl.toml compression --corner typical`` and
   ``--corner slow,fast``, extracted tap cell, on commit e032dab with each of the two decks).


CI past its CPU budget
   With the 80 mismatch runs at slow and fast, ``.ci/run`` on commit 44b0e85 took 27 min on 8 cores and
   182.7 CPU-minutes, against 180. The 108 line runs took 77 of them, about 42 s each under the load of seven other
   runs (25 s alone, of which the S-parameter sweep is 10 s, the operating point 6 s and reading the kit's models
   9 s). The line sweep now takes 20 MHz steps instead of 10 MHz. ``signoff sim signoff/ddl.toml line_a line_b
   --corner typical,slow,fast --samples 0`` reads Range A 403.05, 429.32 and 366.61 ps (403.60, 430.14 and
   367.09 ps with 10 MHz steps in the CI run of commit c17af4b), Range B 203.81, 221.39 and 187.86 ps (204.17,
   221.83 and 188.23 ps), and the Range A ripple 0.1 to 0.2 ps higher. Every S-parameter figure moves by under
   0.001 dB. The variation moves by 0.4 to 0.8 ps, less than the 1 ps to which the group-delay extractor is
   specified. The ring-down of the ``stability`` bench now saves only the three outputs it reads, which leaves
   ring_decay_db at -28.8336 dB at typical. Raising reltol of the ``burst`` bench to 1e-3 read the same arrival
   difference to 0.01 ps but saved nothing, because its 3 ps step sets the run time, so it was not kept.
   The first CI run with the new step (commit 4df2afa) failed the model rows, because the model bench wrote its own
   copy of the sweep with the old step and refused two lines on different frequencies. The model line now takes its
   ``sp`` line from ``benches/line_sweep.spice``. That run took 25 min and 170.1 CPU-minutes. ``.ci/run`` on the
   fixed commit 2ba07e9 passed in 20 min and 142.7 CPU-minutes. The CPU time grows with the load that the other runs
   put on the machine (a line run takes 25 s alone and up to 42 s among seven others), so the two runs differ.
Operating point lost under mismatch at the fast corner
   On commit e032dab, sample 15 of ``signoff sim signoff/ddl.toml line_a --corner fast --samples 20`` (extracted
   tap cell) lost its operating point. Direct Newton iteration, dynamic and true gmin stepping and source stepping
   all failed, and the run fell back to the transient operating point, which was still running when it was
   stopped. Note that every line run, the nominal ones included, fails the direct Newton iteration with NaN in the
   npn13G2 temperature limiter and converges in dynamic gmin stepping, so the NaN message is not the cause.

   The cause was the steering logic of the tap cell. Each NAND had MAG on top of its series nMOS pair and SIGN
   (SIGN_N for half B) at the foot, so for a clear bit whose foot was also off, the node between the two sat
   between two off devices. Only their leakage sets such a node (about 50 mV in the solution found with
   ``.option rshunt=1e12``), and in this draw the last step of dynamic gmin stepping, which takes the added
   1 pS off every node, did not converge. The table gives the operating point of sample 15's deck, rebuilt by hand
   from the fast run's deck with the kit's mismatch sections and ``.option seed=15``, and run with ngspice under
   ``timeout`` with the S-parameter sweep left out. A run that reached the transient operating point was stopped
   at 300 s.

   ==========================================================================  ===============
   Change to sample 15's deck                                                  Operating point
   ==========================================================================  ===============
   none                                                                        fails
   ``.option rshunt=1e12``                                                     converges
   1 Mohm to ground on the rppd body nets that the extraction leaves floating  fails
   10 Gohm to VSS on every node between series nMOS of the steering logic      converges
   10 Gohm only on those nodes that sit between two off devices (about 50 mV)  converges
   10 Gohm only on those nodes under an on device (about 1.13 V)               fails
   ``.option pivtol=1e-18``                                                    fails
   ``.option noopiter``                                                        converges
   the two NANDs of each bit sharing one MAG foot (the fix below)              converges
   ==========================================================================  ===============

   ``noopiter`` (gmin stepping without the first Newton attempt) was not kept. It leaves the node without a DC
   path, and the failure is rare enough that it cannot be shown to hold: on e032dab the unchanged deck converged
   for all 20 held-out seeds 10001 to 10020 at fast, so one recovered seed proves little.

   The fix puts MAG at the foot of each NAND and shares that foot between the A and B NANDs of the bit (FOOT0 to
   FOOT3), in the schematic and in the layout script alike. When MAG is set, the foot ties the node to VSS. When it
   is clear, exactly one of SIGN and SIGN_N is high, so the node conducts to a NAND output. No code leaves a node
   between two off devices. The logic is unchanged. With the extracted netlist of e032dab rewired the same way by
   hand, sample 15's switch gates read within 10 uV of the rshunt solution. ``signoff run signoff/tap_cell.toml``
   ends in SIGNOFF PASS with a port capacitance error of 0.05 %. The four FOOT tracks below the logic make the
   cell 2.05 um taller (30536 um2 against 30185 um2).

   On commit dcc3db9, every run of the commands in the next table converged in dynamic gmin stepping, without the
   transient fallback. Sample 15 at fast reads 370.4 ps and 15.0 ps of ripple, as the rshunt run did. The nominal
   figures moved by at most 0.01 ps and 0.002 dB (Range A at fast: ripple 16.551 against 16.544 ps, S21 minimum
   -2.330 against -2.331 dB).

   ==========================================================  =======  ==========================  ========================  ===========================
   Command, with ``--samples 20 -j 2``                         Corner   gd_var_ps                   gd_ripple_ps              s21_min_db
   ==========================================================  =======  ==========================  ========================  ===========================
   ``signoff sim signoff/ddl.toml line_a --corner slow,fast``  slow     418.6 to 438.3 (sigma 4.9)  11.4 to 21.6 (sigma 2.1)  -0.84 to 0.33 (sigma 0.32)
   ``signoff sim signoff/ddl.toml line_a --corner slow,fast``  fast     366.3 to 384.1 (sigma 4.5)  13.3 to 21.3 (sigma 1.9)  -2.75 to -1.48 (sigma 0.31)
   ``signoff sim signoff/ddl.toml line_b --corner slow,fast``  slow     198.8 to 223.1 (sigma 5.1)  6.7 to 16.0 (sigma 2.4)   -0.85 to 0.23 (sigma 0.30)
   ``signoff sim signoff/ddl.toml line_b --corner slow,fast``  fast     182.0 to 201.0 (sigma 5.1)  11.1 to 20.9 (sigma 2.7)  -3.07 to -2.06 (sigma 0.28)
   ``signoff sim signoff/ddl.toml line_a --corner typical``    typical  394.1 to 412.6 (sigma 4.7)  9.8 to 20.0 (sigma 2.4)   -1.23 to -0.03 (sigma 0.31)
   ==========================================================  =======  ==========================  ========================  ===========================

   The held-out draw ``signoff sim signoff/ddl.toml line_a --corner fast --samples 20 --seed 1 -j 2`` (seeds 10001
   to 10020) converged in every run as well, with Range A at 353.2 to 383.2 ps (sigma 7.2) and 13.1 to 19.5 ps of
   ripple. ``signoff sim signoff/ddl.toml burst codes --corner fast --samples 0 -j 2`` converged in dynamic gmin
   stepping too, with an arrival difference of 253.0 ps and a largest Vce of 1.562 V (2.1 V, -40 C).

Weight bank
-----------

These entries come from ``tclsh scripts/logic_bench.tcl bench`` and ``reset`` (Icarus 13) and from
``tclsh scripts/flow.tcl`` (``make flow``), which runs the OpenROAD flow scripts for ihp-sg13g2 on 2 cores.

Reset held from time zero
   With RST_N driven low from time zero, every code pin stayed unknown in Icarus, because the ``always_ff`` block
   of the banks waits for a falling edge of RST_N that never comes. Silicon resets on the level. Both testbenches
   start RST_N unknown and drive it low 1 ns later, since a step from X to 0 is a falling edge. Any simulation of
   the RTL that holds RST_N low from time zero, with no edge, shows unknown codes in the same way.

Unknown bits counted on known pins
   The first reset test counted all 40 output bits of every bank as unknown while the pins were known. Icarus 13
   returns true from ``$isunknown`` on a bit of a net-array element selected with a variable index inside a
   function. The test copies the pins into one vector and compares each bit with 0 and 1.

Hold on the bank registers
   Each bank register feeds its own input through the load multiplexer. At the fast corner that loop read
   -0.017 ns of hold slack before repair, against the 0.2 ns clock uncertainty and the 5 % derate. The flow's
   hold repair puts a delay cell (sg13g2_dlygate4sd3_1) on each of the 80 loops, which leaves 0.22 ns, and the
   routed bank has 463 cells with them.

Weight bank in the line benches
-------------------------------

These entries come from ``signoff sim signoff/ddl.toml line_a``, ``line_b`` and ``burst`` at typical on the
extracted tap cell, and from small ngspice decks run beside them.

d_cosim in an operating point
   d_cosim starts its outputs at 0 and moves them only as the transient advances Icarus, so the operating point
   of an .ac bench saw every code pin at 0. In the .op it also warns that Icarus has no ports, and signoff voids a
   run on that warning. ``line_a`` and ``line_b`` therefore run the bank RTL out of reset in Icarus
   (``benches/weight_bank_levels.sv``, at the RANGE level of the bench) and set the 40 code pin sources, each
   behind 1 kohm, from the levels that it writes. The bench then prints ``code_pin_errors``, the pins more than
   50 mV from the bank's levels at the operating point plus any bit the bank left unknown, and the rows
   ``bank_codes_a`` and ``bank_codes_b`` hold it at 0. With the codes from the bank, Range A reads 401.99 ps and
   Range B 193.66 ps at typical, as with the former code files.

Icarus ports wider than 32 bits
   With the bank's 45 inputs and 40 outputs as one vector each, the transient never finished. The ngspice Icarus
   shim passes at most 32 bits a port, and maps each XSPICE vector onto the ports most significant bit first. The
   wrapper ``benches/weight_bank_cosim.sv`` has five ascending ports of at most 32 bits, so that XSPICE bit i is
   index i. The shim also takes the first top-level module, so the wrapper is compiled with ``-s``.

Reset from time zero in d_cosim
   The shim sets every input to 0 when Icarus starts, which is a falling edge of RST_N from X, so the banks reset
   at time zero in the burst bench and the reset values reach the pins about 0.1 ns later.

Burst windows and the start-up step
   With the bank in the burst bench, the code pins step from 0 to the reset codes at time zero, and the output
   carries an 11 mV step response that the 1 nF DC block holds for some nanoseconds. The first energy window then
   read arrival_diff_ps as 518 ps. The bursts start 2 ns later than before (2.5 and 8.0 ns), the first window
   opens at 2 ns, and the run is 14 ns long. Recomputed from the same run's waveforms, the windows from 2 ns read
   269.7 ps against 268.8 ps with the former code files.

Layout
------

Each leaf is drawn by a Magic script of its own under ``layout/`` (``make layout``), and the procedures that the
scripts share are in ``layout/common.tcl``. These entries come from
``signoff run signoff/tap_cell.toml`` with ``--only drc`` or ``--only lvs``, and from ``signoff sim
signoff/tap_cell.toml tap_cell --corner typical`` on the extracted cell.

Decoupling capacitor over the generator's limit
   Magic's cap_cmim generator refuses a side over 30 um, so the 58 um VBB capacitor was not drawn. It is four
   29 um squares in parallel (``CVBB[3:0]`` in the schematic), with their plates joined in Metal5 and TopMetal1.

Substrate ties against thick oxide and gates
   The first DRC run found TGO.b where the tie strip under the DAC row sat 0.2 um from the thick-oxide edge of the
   32 um bleeds, and pSD.j where the tie under the steering switches sat 0.1 um from their gates. The strips were
   moved 0.6 um and 0.4 um further out.

Small gate landings
   Metal1 under a via landing on the gate contact of a 0.13 um device measured 0.084 um2, under M1.d (0.09 um2).
   Every gate landing now carries a 0.29 by 0.395 um Metal1 pad.

Tie strip ends and implants
   The strip ties failed Cnt.c and Cnt.g2 at their ends, where the implant that Magic grows did not reach far
   enough past the last contact, and the widened n implant then broke NW.e. The tie implant is drawn 0.2 um
   beyond the strip and the NWell 0.5 um beyond the logic row.

Channels too close
   The top track of the pMOS channel and the bottom track of the switch channel were 0.2 um apart (M3.b). The
   switch row was raised by 1.4 um.

Collector ports left open
   The first LVS found every quad collector on two nets that did not reach OUTP and OUTN. The collector spines
   ended at the top of the quad and the port stubs began 2 um higher. The spines now run to the north edge.

Port capacitance high and collector coupling
   With the padding sizes of the schematic (15.755 and 16.115 um) the extracted cell read 477.3 fF on BASE,
   505.6 fF on OUTP and 504.3 fF on OUTN (12.3 %). Of the excess, 24 fF was OUTP to OUTN coupling between
   collector tracks 0.4 um apart, which a differential signal sees twice. The collector tracks were moved 1 um
   apart or more, with the VSS spine between the OUTP and OUTN spines, which left 14 fF of coupling.

Tail current on minimum tracks
   The first routing carried the 3 mA tail of each pair, and the collector current, on 0.3 um Metal3 tracks and
   0.5 um Metal4 spines, which is 10 mA per um of width on the tracks. EP, EN, VSS, OUTP and
   OUTN now have 1 um tracks and 1.5 um spines with via arrays where they meet. This added 5 fF to BASE and
   19 fF to OUTP and OUTN (455.3, 468.4 and 467.9 fF), so the padding capacitors were trimmed to 15.13, 14.87 and
   14.92 um, for 449.79, 450.20 and 450.13 fF (0.05 %). The wiring now adds 44 fF to BASE and 60 fF to OUTP and
   OUTN, where the schematic had estimated 15 fF.

Old GDS kept after a script error
   Magic exits with status 0 when its script stops on a Tcl error, so ``make layout`` went on with the GDS of
   the run before. The rule now deletes the GDS first, and the EXTBlock step fails when it finds none.

EXTBlock missing on rppd
   Magic writes the rppd without EXTBlock (111/0). ``scripts/add_extblock.py`` adds it over each resistor's poly,
   0.18 um wide, after Magic has written the GDS.

Stability bench steps
   The ring-down of the ``stability`` bench ran with gear steps of 2 ps, which took 939 s at typical on the extracted
   tap cell and read -18.4 dB. Trapezoidal steps of 3 and 4 ps read -14.4 dB in 700 and 573 s. Gear damps a mode near
   the 14 GHz cut-off by itself at that step, which flattered the ring-down by 4 dB, so the bench takes trapezoidal
   steps of 4 ps. The fast corner then reads -8.3 dB (``signoff sim signoff/ddl.toml stability --corner fast``),
   against -13.4 dB with gear steps on the first extracted line.

Shared procedures moved out of the tap cell script
   The drawing procedures of the tap cell (rectangles, vias, kit MOS and their terminals, channels and spines,
   rppd, cap_cmim and TopMetal1 straps, port labels) moved into ``layout/common.tcl`` unchanged, with
   ``via_row`` and ``via_box`` added for the via arrays of the terminations. The rebuilt tap cell GDS is equal to
   the one before the move, shape for shape.

Inner labels written as LEF pins
   Magic's GDS keeps no port flag, so reading a GDS back made every label a LEF pin, and the ``lef`` check
   refused the output buffer's probe labels (CP, CN and the others). ``layout/lef.tcl`` now reads a copy of the
   GDS in which ``layout/port_labels.py`` keeps only the labels of the schematic's ports. The bias tree carries no
   inner labels, since the extraction names its inner nets from the schematic.

Odd-node capacitors over 450 fF
   The first drawn ``line_caps`` read 541 fF at B, because the head straps of the eight damping rppd stripes, the
   BC stack and its TopMetal1 strap add 44 fF and 46 fF to ground. CB was trimmed from 15.68 to 13.64 um and CP and
   CN from 17.08 to 17.18 um, which gives 450.9, 450.1 and 450.0 fF (0.2 %).

Termination heads on three vias
   The first drawn terminations took each collector end's 6.2 mA through three via2 on a 0.5 um metal3 stub. Each
   head now has a via2 every 0.6 um across its 10 um, and 5 um of metal3 to its port or to a 12 um VCC bus.

Coupling capacitor on the matched node
   The input buffer's 20 pF coupling capacitor puts about 160 fF of Metal5 bottom plate on the node it faces.
   Between RS and LINE that took the match toward the line from -24.6 to -17.3 dB, and trimming RS recovered only
   -18.7 dB. The capacitor now sits on the emitter side of RS (EMIT, CC, CPL, RS, LINE), where the same
   capacitance costs 0.1 dB. The extracted block reads -24.87 dB at typical.

Top metal enclosure of TopVia1
   The first DRC runs of the input and output buffers found TV1.d where Magic's contact left 0.32 um of
   TopMetal1 around TopVia1 against 0.42 um. The via stacks now paint TopMetal1 0.5 um beyond the vias.

Capacitor straps between columns
   In the bias tree a TopMetal1 strap ran in the 2.6 um gap between two capacitor columns, 0.48 um from both MIMs
   (MIM.e and TM1.b, 40 each). It now runs over its own column and crosses MIM edges at right angles.

Flipped thick-oxide PMOS
   A flipped sg13_hv_pmos has its gate contacts 0.28 um nearer its centre than ``mos_pins`` assumes (M1.b) and its
   body 0.345 um higher (TGO.b). The bias tree drops its gates from a raised origin and moved its well tie 0.5 um.

Resistor segments of the VBB replica
   RREP, RBIN and RBO became chains of one 2 by 1.62 um rppd segment (27, 4 and 6 segments), so that they track.
   At 1.64 um VBB fell by 6 mV. RBIN and RBO now read 1.2 % high and 1.9 % low, which moves the input follower's
   Vce by 5 mV and the second output pair's Vcb by -13 mV.

Output buffer gain after extraction
   The extracted output buffer lost 0.14 dB of gain at typical (333 fF on FOUT, about 150 fF on each tail node and
   30 to 35 fF on CP and CN). RDEG2 went from 0.68 to 0.66 um and RS from 1.35 to 1.34 um, which gives the gain
   back within 0.06 dB at every corner and the best S22.

Block rows with the bias tree from its schematic
   A block configuration that lists the bias tree with no layout judges the row on the schematic and fails it. The
   input and output buffer benches feed the blocks from sources that stand for the tree's outputs, with their
   source impedances, and the line benches keep the drawn tree.

CI past its CPU budget on the drawn core
   With every block extracted, ``signoff run signoff/ddl.toml`` took 34 minutes and 223 CPU-minutes in the work
   tree, against 180 for the whole of CI, because Magic extracts every MOS finger as a device of its own and the
   line had grown from about 1,800 devices to 3,170. The output buffer alone carried 950, the input buffer 202 and
   each tap cell 219. A line run spent about 10 s reading models and netlists, 13 s in each of its two operating
   points and 3 s in its S-parameter sweep, and its time followed the device count. KLU took 2 min 10 s against
   1 min 11 s for the same run. On the line with long sink fingers CI still took 30 minutes and 190.9
   CPU-minutes (commit 6efce52). Every line run first spent about 100 iterations of plain Newton iteration, which
   never converges on the whole line, before dynamic gmin stepping found the operating point. The line benches now
   go straight to gmin stepping (``.option noopiter`` in ``benches/line_sweep.spice``), which takes ``line_a`` at
   typical from 53.7 to 34.1 s with the same sweep to within 1e-8. CI then took 27 minutes and 174.8 CPU-minutes
   (commit fba2720), within its 180 but with little to spare. The sinks of both buffers
   are now drawn with longer fingers (see the entries below). The tap cell's steering switches of bits 1 to 3 were
   also drawn with 8 um fingers instead of 4 um ones, which took 28 devices from each tap cell and left its ports
   within 0.07 % of 450 fF, but the ``tap_gain`` bench then lost its operating point at fast (true gmin stepping,
   source stepping and the transient operating point all failed in its VBB search). The switches were put back as
   they were.

Long sink fingers in the input buffer
   Magic extracts every MOS finger as a device of its own, and the input buffer's sink of 64 units of two 5 um
   fingers, with its mirror diode and dummies, gave 134 of the block's 202 extracted devices. The sink is now 32
   units of two 10 um fingers (640 um at 0.45 um, as before), and the diode and each dummy are one 10 um finger,
   which leaves 67 MOS devices and 135 in all. The other 68 are the capacitor squares, the follower units and the
   resistors. Fingers longer than the diode's are not used, because the kit's model gives 4 % less current per um
   on a 20 um finger than on a 10 um one: with 32 fingers of 20 um in the extracted netlist the sink fell from 6.22
   to 5.96 mA. The row now sits under the spines and is 5 um taller, which raised the follower and the capacitor
   field by 2.1 um (66894 to 67495 um2). The block bench at typical reads S11 -27.07 dB, line match -24.93 dB and
   gain -6.31 dB, against -27.08, -24.86 and -6.33 dB before.

Output buffer sinks in long fingers
   Magic extracts each MOS finger as a device of its own, and the 5 um fingers of the output buffer's sinks made
   950 of them (884 MOS), which slowed every line simulation by about half. The tails, the follower sink, their
   dummies and MN0 are now drawn in 20 um fingers: each tail is 16 units of two fingers and one lone finger beside
   the middle of its row, MEF is 41 units of two, and MN0 and the four dummies are one finger each. The totals,
   L = 0.45 um and the ratios to MN0 (33 and 82) are unchanged, and the block extracts to 285 devices.

   The finger is 20 um and no longer because the kit's sg13_hv_nmos carries less current per um in a wider finger:
   at the same gate voltage a 20 um finger gives 16 % less than a 5 um one and a 33 um finger 22 % less. MN0 is
   20 um wide, so 20 um is the longest finger that every sink can share with it. With equal fingers the typical
   bench reads the same currents within 0.3 % (ie_q3_ma 8.004 against 8.029).

   The sinks lie in two lines on one gate channel, the first pair's tails about MN0 below and the second pair's
   above, both under the VSS spine, with MEF at the east end of both lines. Each line's VSS track carries 7 mA into
   the spine and is 7 um wide. The npn, resistor and capacitor rows moved up 10 um, for 60496 um2 against 57244.

   The drain areas hardly moved (128.4 against 125.4 um2 on each tail), but the shorter tracks left less wiring:
   128 against 237 fF on E2P and E2N, 294 against 423 fF on FOUT and 1819 against 2359 fF in all. The band's
   smallest gain is within 0.07 dB at every corner (9.096 against 9.115 dB at typical), but the second pair's
   peaking, which rested on its tail capacitance, fell: at typical the gain at 3 GHz is 9.332 against 9.514 dB and
   at 4.5 GHz 9.593 against 10.041 dB, and S22 reads -39.42 against -38.49 dB. On the bench, 80 fF more from each
   tail to VSS gives both gains back within 0.03 dB and S22 -37.59 dB. The bench at typical now runs in 7 s
   against 31 s.

Collector straps beside the emitter pads
   The kit cell's npn13G2 carries a 1.85 um Metal2 emitter pad, so the 1.2 um (output buffer) and 1.6 um (input
   buffer) collector straps beside it must keep 0.24 um under Mn.e, not the 0.21 um of Mn.b. Their via bars sat
   on the cell's collector strip, 0.215 um from the pad. They now sit 0.03 um beyond it, 0.245 um from the pad.

Substrate ties between the sink rows
   LU.b allows 20 um from any part of N+ Activ outside NWell to a substrate tie. With ties only along the outer
   edges of the output buffer's two sink rows, the inner end of each 20 um finger lay 20.8 um from a tie. A
   third tie strip now runs between the rows, in the 3.1 um between their gate landings.

   The kit's KLayout deck, as signoff runs it, reports neither rule at these places. Its Mn.e separates each line
   from the wide parts of the same layer, and it found none of the 40 straps at 0.215 um. Its LU.b passes a whole
   active area once any part of it lies within 20 um of a tie. A space check of each metal at 0.24 um over runs
   longer than 1 um and a 20 um grow of the ties, both run with the klayout module outside CI, found the 40 and
   the 114 places and read none on the new GDS. CI runs no check of its own for either rule.

Crossed corners
---------------

The three locked corners pair the low supply with the cold end and the high supply with the hot end, each with
matching process corners. The specification's ranges (VCC 1.9 to 2.1 V, VDIG 1.08 to 1.32 V, -40 to 105 C) also
allow the crossings below, which CI does not run. You run them with ``make crossed``. The target writes a
configuration of its own, ``build/crossed/crossed.toml``, with these corners and the benches but no specification
row, calls ``signoff sim`` on it once for each bench with ``--samples 0`` on ``JOBS`` cores (2 unless given), and keeps the figure lines that
``signoff sim`` prints in ``build/crossed/figures.txt``. Every run's deck and full log are under
``build/crossed/BENCH/spec/``. ``make crossed BENCHES="line_a codes"`` runs some of the benches.
The ``codes`` bench always runs at 2.1 V (``--at vdd=2.1``), where its Vce figure is specified, so its power is the
power at 2.1 V. A whole run takes about 30 minutes with ``JOBS=8``, most of it in ``stability``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - VCC (V)
     - Temperature (C)
     - VDIG (V)
     - rppd and cap_cmim
     - npn13G2
   * - ``ss_cold_high``
     - ss
     - 2.1
     - -40
     - 1.32
     - wcs
     - wcs
   * - ``ff_hot_low``
     - ff
     - 1.9
     - 105
     - 1.08
     - bcs
     - bcs
   * - ``ss_hot_low``
     - ss
     - 1.9
     - 105
     - 1.08
     - wcs
     - wcs
   * - ``slow_passives``
     - ff
     - 2.0
     - 27
     - 1.2
     - wcs
     - bcs
   * - ``slow_passives_hot``
     - ff
     - 2.0
     - 105
     - 1.2
     - wcs
     - bcs
   * - ``fast_passives``
     - ss
     - 2.0
     - 27
     - 1.2
     - bcs
     - wcs
   * - ``fast_passives_cold``
     - ss
     - 2.0
     - -40
     - 1.2
     - bcs
     - wcs

The two mixed crossings run at typical supply and temperature, and again at the temperature end that hurts them
most. Slow passives with fast transistors run hot as well, where the npn13G2 gain is lowest. Fast passives with slow
transistors run cold as well, where the ss MOS sinks have the least overdrive. The ``burst`` and ``compression``
benches and the mismatch samples are not part of the target.

The table below is from one ``make crossed JOBS=8`` run on commit 30634b8 (18 min 21 s, 115 CPU-minutes), with the
extracted tap cell and the schematic view of the other blocks (kit models, estimated wire loads, lumped inductor
models). That commit has the input follower with its series match, the two output pairs, VBB following VCC, the
shared MAG foot of the steering logic and the codes Range A 1 2 6 5 -3 -15 11 -7 and Range B 0 1 3 6 4 -15 4 -3.
S11 and S22 are the larger of the two ranges. Rerun the target after any change to a block. Earlier runs, quoted in
the entries below, had the input pair, the single output pair, the former VBB and the Range A set
1 2 6 4 -3 -14 10 -6.

.. list-table:: Whole line, extracted tap cell
   :header-rows: 1

   * - Crossing
     - Range A variation (ps)
     - Range B variation (ps)
     - Range A ripple (ps)
     - Range A S21 minimum (dB)
     - Range A S21 spread (dB)
     - Range B S21 minimum (dB)
     - S11 maximum (dB)
     - S22 maximum (dB)
     - Largest Vce at 2.1 V (V)
     - Smallest mu
     - Ring-down (dB)
   * - ``ss_cold_high``
     - 429.1
     - 221.0
     - 14.4
     - 3.64
     - 0.96
     - 2.29
     - -23.9
     - -27.7
     - 1.429
     - 6.14
     - -22.5
   * - ``ff_hot_low``
     - 367.1
     - 188.4
     - 12.4
     - -0.25
     - 1.22
     - -1.38
     - -23.4
     - -26.6
     - 1.252
     - 5.77
     - -23.4
   * - ``ss_hot_low``
     - 434.3
     - 224.3
     - 14.8
     - -2.74
     - 1.06
     - -4.06
     - -23.5
     - -23.4
     - 1.359
     - 6.04
     - -28.5
   * - ``slow_passives``
     - 428.6
     - 220.0
     - 13.2
     - 4.61
     - 0.98
     - 3.22
     - -24.2
     - -32.0
     - 1.387
     - 6.18
     - -22.3
   * - ``slow_passives_hot``
     - 430.2
     - 221.2
     - 13.6
     - 1.39
     - 0.98
     - -0.02
     - -23.9
     - -28.5
     - 1.322
     - 6.16
     - -22.4
   * - ``fast_passives``
     - 370.3
     - 188.4
     - 12.0
     - -0.62
     - 1.19
     - -1.75
     - -23.2
     - -29.1
     - 1.309
     - 5.86
     - -22.0
   * - ``fast_passives_cold``
     - 368.6
     - 186.7
     - 12.0
     - 2.03
     - 1.21
     - 0.95
     - -23.4
     - -27.5
     - 1.364
     - 5.79
     - -22.9

Nothing failed in this run. The blocks keep working at every crossing, every operating point converges and every
bench prints all its figures. The mirror outputs of the bias tree stay between 96.0 and 99.3 uA. VBB reads 1.209 to
1.428 V, the tap emitter replica 0.463 to 0.603 V and the replica Vcb 0.272 to 0.421 V. The input follower carries
5.80 to 6.32 mA with S11 at most -23.3 dB, a reflection of at most -22.2 dB toward the line and a Vce of at most
1.364 V. The output buffer gives 6.87 to 10.87 dB, lowest at ``ss_hot_low``, and its smallest Vcb is 0.195 V (the
second pair at ``ff_hot_low``). The extracted tap cell presents 406 to 490 fF at its ports, which follows cap_cmim.
The lowest S21 of both ranges is at ``ss_hot_low``, which the rows ``s21_min_a_slow_hot`` and
``s21_min_b_slow_hot`` hold in every sign-off run. The largest Vce, 1.429 V at ``ss_cold_high``, and the smallest
ring-down margin, -22.0 dB at ``fast_passives``, are far from their limits.

Range A S21 at ss, 1.9 V and 105 C
   The first run read -6.23 dB of Range A S21 at ``ss_hot_low``, below the -6 dB of the specification, and -6.62 dB
   for Range B, which has no S21 row. The wcs npn13G2 has about half the typical beta and 27 % more RE, and every
   1/gm grows with temperature, so the full-scale tap gain falls to 0.82 of 1.05 and the output buffer to 1.43 dB
   of 2.87 dB. The fast corner is hot as well but takes bcs bipolars, so no locked corner shows it, and the centred
   codes, whose largest weights are 14 and 10, cost another 0.4 dB against the earlier set. The output pair's
   degeneration was halved to 2 ohm (rppd w = 100 um), which adds 0.54 dB to the buffer at typical (3.41 dB) and
   0.45 dB at ``ss_hot_low``, with the same tail currents and Vcb. Range A S21 at ``ss_hot_low`` now reads
   -5.80 dB. The case is kept as the project's row ``s21_min_a_slow_hot``, which runs ``line_a`` at the slow corner
   taken to 105 C in every sign-off run. Its margin is thin (0.2 dB), and Range B reads -6.17 dB there. The
   base-line damping (see Ring-down with fast passives and slow transistors) takes another 0.08 dB, so the row
   reads -5.88 dB at slow and 105 C.

Largest Vce with fast passives and slow transistors
   ``fast_passives_cold`` reads 1.593 V and ``fast_passives`` 1.589 V at 2.1 V, against 1.6 V, while the locked
   ``vce_max`` row reads 1.564 V at the fast corner. A confirming run of the ``codes`` deck on the schematic, before
   the tap cell was drawn, placed the peak 0.4 ns after the MAG 7 to 8 carry of tap 0, when the tap tails lose
   current for about half a nanosecond and the collector line rises, on top of bcs rppd, which lowers both the
   collector terminations' drop and the tap emitters (0.300 V). At DC the line read 1.508 V there. A steering drive
   in which the switch that turns on leads the one that turns off would remove the carry transient. It was not
   made, because no row is missed and it needs a transient of the tap cell across a carry first.

   VBB now follows VCC (see Tap Vce growing with VCC), so the tap Vce is Vcb + Vbe at every supply. The same
   ``make crossed BENCHES=codes JOBS=2`` run on commit 50c3aba reads 1.316 V at ``fast_passives_cold`` and
   1.266 V at ``fast_passives``, and 1.200 to 1.363 V over the seven crossings, the highest at ``ss_cold_high``.
   The locked ``vce_max`` row reads 1.313 V at fast, 1.367 V at slow and 1.345 V at typical, each at -40 C. The
   deck of the ``ss_cold_high`` run, rerun by ngspice with each device's peak and operating-point Vce printed,
   shows that the output follower now sets the figure (1.363 V, 1.317 V at the operating point). The taps peak at
   1.323 V on 1.219 V, so the carry transient still adds about 0.1 V, on a lower DC Vce. The steering drive was
   not made. With the input follower and the two output pairs the whole ``make crossed`` run on commit 30634b8
   reads 1.252 to 1.429 V, the highest again at ``ss_cold_high``. The device that sets it there was not printed.

Ring-down with fast passives and slow transistors
   ``fast_passives_cold`` read -5.2 dB against the -6 dB of the project's ``ring_down`` row, while the locked fast
   corner read -8.3 dB and the other crossings -11.5 to -24.9 dB. Range A set the figure (Range B -7.1 dB, full
   scale -9.2 dB). The deck of one ``stability`` run at that crossing was cut down to Range A alone with the line
   nodes saved, and it read the same -5.2 dB. The late output energy sits at 14.3 GHz, and the energy of the
   second ns already lies above 10 GHz, so the line's own in-band response is over by then. Node 8 of the base
   line rang at 14.6 GHz with 2.6 mV rms in the second ns and 2.9 mV in the sixth, so that mode did not decay at
   all. An AC current into that node showed a resonance at 14.65 GHz with a Q of
   about 150 and a driving-point resistance down to -480 ohm. The same current between node 8 of the two collector
   lines gave a broad peak with a Q of 6, because the 15 ohm rppd of the collector padding caps damps those lines,
   and the output follower only passes the tone on. The mode is the base line's own, just under the cut-off that
   bcs cap_cmim raises to about 14.8 GHz. There the taps' Miller conductance (see Line oscillation at 14 GHz)
   cancels most of the inductor loss, and no resistor damps the base line, so a larger collector damping rppd would
   not reach it.

   Each odd cap of the base line now sits behind a series rppd in ``spice/ddl_core.spice``, outside the drawn tap
   cell, and the cap is trimmed so that the node keeps 450 fF with the rppd's own capacitance. The damping and the
   in-band loss both grow with the resistance, and the loss lands on Range A S21 at the slow corner taken to
   105 C (row ``s21_min_a_slow_hot``, -5.80 dB before). The ring-down figures below are from the ``stability``
   bench on the extracted tap cell and the schematic of the other blocks (``signoff sim
   build/crossed/crossed.toml stability --corner fast_passives_cold`` and ``signoff sim signoff/ddl.toml stability
   --corner fast``, both with ``--samples 0``). The first attempt's ring-down figures come from the decks of the
   second attempt's runs with the 2 ohm values put back, run by ngspice alone. S21 is from ``signoff sim
   signoff/ddl.toml line_a --corner slow --samples 0``.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Series rppd
        - Odd cap side (um)
        - Ring-down, ``fast_passives_cold`` (dB)
        - Ring-down, fast (dB)
        - Range A S21 at slow, 105 C (dB)
        - Result
      * - none
        - none
        - 17.08
        - -5.2
        - -8.3
        - -5.80
        - misses ``ring_down``
      * - 1
        - 2 ohm (w = 100 um, l = 0.5 um)
        - 16.74
        - -24.0
        - -21.7
        - -6.26
        - misses ``s21_min_a_slow_hot``, reverted
      * - 2
        - 0.5 ohm (eight of w = 50 um, l = 0.5 um)
        - 15.68
        - -15.0
        - -17.5
        - -5.88
        - kept

   A 1 ohm rppd, run for S21 alone, read -6.02 dB at slow and 105 C and was dropped as well. With the second
   attempt the other line rows move little (``signoff sim signoff/ddl.toml line_a line_b --corner typical,fast
   --samples 0``). Range A variation reads 402.2 ps at typical and 373.2 ps at fast (402.0 and 372.1 ps before),
   Range B 193.7 and 189.0 ps, Range A ripple 13.1 and 16.5 ps, S21 minimum -0.82 and -2.33 dB (-0.74 and -2.23 dB
   before) and S21 spread 1.35 and 1.25 dB, and S11 and S22 move by under 0.01 dB. At slow Range A reads 428.9 ps
   and Range B 209.9 ps. The 20-sample mismatch run of ``line_a`` at typical gives 394.1 to 412.6 ps with at most
   20.0 ps of ripple, and ``burst`` at fast gives an arrival difference of 253.1 ps. The cost is the margin of
   ``s21_min_a_slow_hot``, which falls from 0.20 to 0.12 dB. After the change the ``make crossed`` run of
   ``stability`` reads -15.0 to -24.3 dB at the seven crossings, with mu unchanged. The locked typical and slow
   corners read -24.8 and -19.1 dB (-14.4 and -19.7 dB before) in ``signoff sim signoff/ddl.toml stability
   --corner typical,slow --samples 0``, with mu at 5.98 and 6.07. The rppd is now 2 ohm (see Base-line mode at
   the fast corner taken to -40 C).

Base-line mode at the fast corner taken to -40 C
   With every tap at +15 at ff, 2.1 V and -40 C with bcs passives and bipolars, the base line's mode near
   cut-off (see Ring-down with fast passives and slow transistors) sat about 40 ns from the imaginary axis, and
   mismatch pushed it into the right half plane. Neither ``stability`` figure saw it. Terminal mu stays near 6,
   because the mode lies inside the lines, and a pole tens of nanoseconds from the axis hardly changes the
   energy of the sixth ns against the second. The npn13G2 gm, and with it the taps' Miller conductance, is
   highest at fast and -40 C, and the taps sit two sections apart, so at cut-off every tap adds in phase. The
   0.5 ohm rppd behind each odd base-line capacitor was the only loss put on the base line there.

   The ``cutoff_mode`` bench drives an AC current into node 8 of the base line, in the middle, for the Range A,
   Range B and full-scale sets at once, with the ports terminated. It reads the group delay of that node's
   impedance at its peak from 13.5 to 15.5 GHz, which is 1/sigma for a pole at sigma from the axis and negative
   for a pole in the right half plane, and prints the slowest set as a decay rate. The row
   ``cutoff_mode_decay`` asks 1.5 dB/ns, the 6 dB in 4 ns of the ``ring_down`` row, over 10 fixed-seed samples
   at the fast corner taken to -40 C. A first version read S21 at the ports instead. It caught the fault, but a
   copy of the circuit with a 1 ohm rppd read 14 to 17 dB/ns there against about 4.5 dB/ns at node 8, because a
   damped mode hides behind the line's own response near cut-off, so the node is probed.

   The 0.5 ohm line read -0.39 to 0.68 dB/ns over the 10 samples, and samples 5 and 6 with full-scale codes read
   -37.6 and -22.3 ns of group delay at 14.55 GHz. The damping grows with the rppd, and so does the in-band loss,
   which lands on the S21 rows at slow and 105 C. The attempts below were drawn, trimmed to 450 fF at B
   (``signoff sim signoff/line_caps.toml line_caps --corner typical``) and run with the codes of the 0.5 ohm line.
   The decay is from ``signoff sim signoff/ddl.toml cutoff_mode --corner fast --at temp=-40 --samples 10``, except
   for the 1 ohm cell, which was run only at nominal by a copy of the bench with 1 MHz steps. S21 is from
   ``signoff sim signoff/ddl.toml line_a line_b --corner slow --at temp=105 --samples 0`` and the same of
   ``line_a16``, all extracted, except for the 0.5 ohm line, whose S21 is from the CI run of commit 5b07407.

   .. list-table::
      :header-rows: 1

      * - Damping rppd
        - Base cap side (um)
        - Decay at node 8 (dB/ns)
        - Range A and B S21 at slow, 105 C (dB)
        - Range A16 S21 at slow, 105 C (dB)
        - Result
      * - 0.5 ohm (eight stripes of w = 50 um, l = 0.5 um)
        - 13.64
        - -0.39 to 0.68
        - -3.80 and -3.34
        - -4.55
        - misses ``cutoff_mode_decay``
      * - 1 ohm (four stripes)
        - 15.385
        - 4.2 to 4.8 at nominal
        - -3.94 and -3.46
        - -4.79
        - damped, 3 times the rate asked
      * - 1.33 ohm (three stripes)
        - 15.8
        - 5.99 to 7.48
        - not run
        - not run
        - damped, 4 times the rate asked
      * - 2 ohm (two stripes)
        - 16.2
        - 14.11 to 15.42
        - -4.19 and -3.66
        - -5.21
        - kept

   The 2 ohm cell leaves the mode with a Q of about 26 at node 8 and spreads the 10 samples over only 1.3 dB/ns,
   at about 0.4 dB of S21 at slow and 105 C with the same codes. The line model tables follow the cell, so the
   synthesis was run again (``make regenerate``) and chose new Range A, Range B, A16 and B16 sets, which cost more
   S21 at that crossing than the cell did. In the CI run of commit ea2dc2d Range A reads -4.39 dB and Range B
   -5.53 dB at slow and 105 C, 3.2 and 3.8 dB below the model's smallest response over the three corners (see
   Centres from the typical corner alone), and Range A16 reads -5.84 dB. Every row still holds, and the cut-off
   mode row reads 14.49 to 16.09 dB/ns.

Slow settling after a carry at VDIG = 1.08 V
   With ss MOS and VDIG at 1.08 V the ``codes`` power dips in the windows after the MAG 7 to 8 carries (101.6 to
   113.6 mW over the codes at ``ss_hot_low``). The DC tap current moved by under 20 uA over the codes in the
   schematic run, so the dip is settling. The power row is read at typical and takes the
   largest code window, 108.1 mW against 130 mW in the sign-off run of commit b584fda (96.0 mW in the least).

VBB load at ss and 105 C
   The wcs npn13G2 at 105 C draws 86.5 uA of base current from VBB in the ``bias_tree`` bench, against 14 to 53 uA
   at the other crossings, so the VBB source resistance rises to 409 ohm. VBB still holds the tap emitters at
   0.355 V, and no line figure moves. With VBB following VCC (see Tap Vce growing with VCC) the load at
   ``ss_hot_low`` is 87.6 uA and leaves the shunt about 110 uA, and the source resistance at 1 MHz is 100.8 ohm
   (26.9 to 51.8 ohm at the other crossings). A 20 uA step then dips VBB by 6.6 mV with no overshoot
   (``make crossed BENCHES=bias_tree JOBS=2``, commit 50c3aba).

Model
-----

The Verilog-A model in ``veriloga/`` has one module for each of ``tap_cell``, ``input_buffer`` and
``output_buffer``, with the ports of the transistor cells, so the model line is ``ddl_core`` and ``ddl`` with the
model cells in place of the transistor ones. The bias tree and the line terminations stay transistor cells in the
model line, and the lumped lines and the testbench are those of ``line_a``.

.. list-table:: Model parameters and where they come from
   :header-rows: 1

   * - Block
     - Parameters
     - Taken from
   * - ``tap_cell``
     - ``gm_zero``, ``gm_bit0`` to ``gm_bit3`` for each sign, ``gm_bend``
     - (OUTP - OUTN)/BASE of all 32 codes at 3 GHz into 25 ohm on each side, divided by the load with the port
       admittance, then fitted as a sum of bit terms with one quadratic bend
   * - ``tap_cell``
     - ``tau_gm``, ``c_feed``
     - the common phase lag and the code-independent feedthrough of those 32 transconductances
   * - ``tap_cell``
     - ``c_base``, ``g_base``, ``c_out``, ``g_out``, ``c_vbb``
     - port admittances at 3 GHz, OUTP and OUTN driven apart
   * - ``tap_cell``
     - ``v_sat``
     - 1 dB compression point of the full-scale tap at 3 GHz
   * - ``tap_cell``
     - ``i_tail``, ``r_bias``, ``v_out``
     - operating point at zero and full scale
   * - ``input_buffer``
     - ``g_in``, ``c_in``, ``gm``, ``tau_gm``, ``r_source``, ``c_source``, ``c_couple``, ``v_sat``
     - input admittance, gain into 48 ohm and output impedance at 3 GHz, output impedance at 100 MHz for the
       coupling capacitor, 1 dB compression point at 3 GHz. The follower and its series match are a Norton source
       behind the coupling capacitor.
   * - ``output_buffer``
     - ``r_term``, ``c_in``, ``gain``, ``tau_gain``, ``r_out``, ``c_out``, ``v_out``, ``v_sat``
     - input admittance with the inputs driven apart, gain into 50 ohm and output impedance at 3 GHz, 1 dB
       compression point at 3 GHz

The ``model`` bench runs ``scripts/model.tcl`` at the corner it is given. It characterises the three blocks on the
transistors through decks that include the corner's models and the bench's netlist, in which the tap cell is the
extracted one. Each buffer is biased by a bias tree of its own, and the tap takes the tree's VBB. The tap is
stepped through the codes in one instance. The script fits the parameters, writes them to
``model_parameters.txt``, compiles the modules with ``openvaf`` and writes ``model_cells.spice``, all in the run
folder. It then runs ``line_a`` twice, once with the model cells and its S-parameter sweep replaced by one that
probes no transistor node, and once as it is, and reads both sweeps with ``scripts/group_delay.tcl``. It writes
``model_line.dat`` (frequency, group delay and S21 of both lines) for the datasheet, and exits non-zero when a
simulation reports an error or a figure is missing. You run it with
``signoff sim signoff/ddl.toml model --corner typical``.

The figures below are from ``signoff sim signoff/ddl.toml model --corner typical,slow,fast --samples 0`` on commit
e775e15. The transistor line is extracted (tap cell), and the model line is model blocks with the schematic bias
tree and terminations.

.. list-table:: Model against the transistors, Range A
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Unit
   * - Group-delay variation, model
     - 407.75
     - 429.21
     - 370.28
     - ps
   * - Group-delay variation, transistors
     - 401.99
     - 429.16
     - 372.06
     - ps
   * - Difference (``model_agreement_a``, 8 % at most)
     - 1.43
     - 0.01
     - 0.48
     - %
   * - Ripple, model and transistors
     - 9.3 and 13.1
     - 15.8 and 14.2
     - 12.2 and 16.6
     - ps
   * - S21 minimum, model and transistors
     - -0.39 and -0.74
     - 0.30 and -0.30
     - -1.99 and -2.23
     - dB
   * - Run time (one thread)
     - 53
     - 49
     - 68
     - s

With the typical parameters the operating point of the model line is within 25 mV of the transistor line at
RFIN, the base line, VBB, the collector lines and RFOUT. The buffers' own supply currents are not modelled, so the
model line draws 33 mA from VCC against 53 mA. About a third of the run time is the transistor line, a quarter the 32 tap codes and a third the compression
transient. The model's own Range A variation is held to 340 to 460 ps by the project's row
``model_gd_variation_a``.

Model line without signal
   The first model line read 560 ps of variation, 618 ps of ripple and -32 dB of S21. A tap model alone, driven on
   BASE, gave OUTP and OUTN that were not in antiphase, and the common part went away with ``c_out`` at zero. The
   port charges had been written as ``c_out * ddt(V(OUTP, VSS))`` in the same contribution as the output
   conductance. Written as ``ddt(c_out * V(OUTP, VSS))``, each in a contribution of its own, the outputs are in
   antiphase and the model line reads 410.6 ps against 402.0 ps. Every charge in the three modules is written that
   way.

Tap codes in one circuit
   The first tap deck placed 32 extracted tap cells in one circuit, each with its own code. Its operating point
   took 59 s and the whole deck 5 minutes. The deck now steps one instance through the codes. Every operating
   point of the extracted cell went through gmin stepping, so the deck sets ``noopiter``, and it solves the
   operating point alone only at zero and full scale, because each AC analysis finds its own. The deck takes 11 to
   22 s.

Output buffer compression
   With a linear output buffer the model line read an input 1 dB compression of -11.5 dBm at 3 GHz, against
   -12.8 dBm from the ``compression`` bench on the transistors. The output pair, with 2 ohm between its emitters
   and 3 mA tails, compresses 1 dB at 84 mV peak between its inputs at typical, against 57 mV peak on the base of
   the full-scale tap. The output buffer model got its own tanh, and the model line now reads -13.1 dBm.

Compression fitted over all levels
   A least-squares tanh fit over all seven levels gave the tap a ``v_sat`` of 77.8 mV at typical, 2.5 % below the
   79.8 mV that matches its 1 dB point, because the blocks do not compress exactly like a tanh. The model line
   then read -13.5 dBm at 3 GHz. Each ``v_sat`` now matches its block's 1 dB point.

Input follower in the model
   The input buffer module was written for the collector-driven pair, a transconductance into a collector load
   behind the coupling capacitor. The follower with its series match is the same circuit seen as a Norton source,
   so the module keeps its form with the node and parameters renamed (``r_source``, ``c_source``, ``i_source``),
   the fitted ``gm`` negative, and the source biased at the follower's emitter level. The compression step then
   failed with "gain falls by only 0.08 dB up to the largest level", because the follower stays linear to 0.5 V
   peak of source voltage, the largest step. The input steps now run from 0.03 to 1.5 V, through the follower's
   clipping at its 6 mA sink. The output buffer module needed no change, since it models the differential gain,
   port impedances and compression that its bench measures. ``signoff sim signoff/ddl.toml model --corner
   typical --samples 0`` on commit d720e85 reads 408.2 ps on the model line against 416.4 ps on the transistors
   (``model_agreement_a`` 1.97 %), with 9.2 and 9.9 ps of ripple and S21 minima of 1.25 and 1.28 dB. The model has
   no common-mode path (see Common mode of the collector lines), and with the single output pair it read 5.8 ps
   above the transistors at typical.

Fits found short by their tests
   The tests of ``tests/run.tcl`` found the alternating fit of the tap bend 0.05 % of full scale off a known table,
   so the bend is searched, with exact least squares of the bit terms for each bend tried. They also found that
   counting both rising and falling zero crossings of a chirp read a 300 ps shift as 345 ps when the signal had an
   offset, so the chirp frequency is taken from rising crossings alone.

Planted fault
   ``tests/faults/dac_msb_half_width.patch`` sizes the side A half units of MAG bit 3 (``MSINKA3``) at 27 um in
   the schematic and in the layout script, so LVS still matches. Side A of bit 3 then sinks 0.4 mA where side B
   sinks 0.8 mA. Run on a patched copy (``make netlists layout``, then ``signoff sim signoff/ddl.toml model
   --corner typical,slow,fast --samples 0``), the model line reads 475.5, 527.8 and 385.1 ps at typical, slow and
   fast, against 475.6, 531.7 and 391.9 ps on the transistors, so ``model_gd_variation_a`` is missed at typical and
   slow while the model still agrees with the transistors (1.7 % at most). The fault entry holds that row.

Model records
-------------

These records run the model line at typical and are too long for CI. ``make model-compression`` and ``make chirp``
first run the ``model`` bench at typical into ``build/records/model``, then run ``scripts/model_records.tcl`` on its
model cells and write their sweeps to ``build/records``. The figures below are from the run of commit e775e15.

Input compression across the band
   ``make model-compression`` steps a tone from -30 to -5 dBm available power in ten 4 ns steps through Range A at
   seven frequencies, with the ``compression`` bench's 30 ps edges and 50 ohm source, and finds the input 1 dB
   compression point against the gain of the smallest step. ``build/records/compression_band.dat`` has the
   frequency, the small-signal gain and the compression point.

   .. list-table:: Input 1 dB compression of the model line, Range A, typical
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
        - -13.71
        - -13.57
        - -13.36
        - -13.09
        - -12.85
        - -12.43
        - -12.37
      * - Transistors, extracted tap cell (dBm)
        - -13.27
        -
        -
        - -12.67
        -
        -
        - -11.59

   ``make compression-band-transistors`` runs the same steps on the transistor line at the band edges and the
   centre into ``build/records/compression_band_transistors.dat``, in about 15 minutes (run on commit 3159252).
   The model reads 0.44, 0.41
   and 0.78 dB low at 1.5, 3.0 and 4.5 GHz, and it follows the transistors' rise of about 1.7 dB across the band.
   At 4.5 GHz the model's small-signal gain is 0.6 dB above the transistors' (-0.75 against -1.35 dB). The
   ``compression`` bench, with its coarser steps, reads -12.76 dBm at 3 GHz on the transistors
   (``signoff sim signoff/ddl.toml compression --corner typical`` on the same circuit). On the transistors the stretch row
   (-12 dBm) is missed at 1.5 and 3.0 GHz and met at 4.5 GHz, and in the model it is missed across the band.

Chirp through both ranges
   ``make chirp`` drives each range with a 20 ns linear chirp from 1.5 to 4.5 GHz at -25 dBm available power, with
   1 ns raised-cosine ends. The instantaneous frequency of the source and of the output is counted from rising
   zero crossings over 1 ns windows, and the delay at each frequency is the time at which the output reaches it
   less the time at which the source did. The same model line's S-parameter sweep gives the group delay that it
   is compared with. Both are fitted from 1.7 to 4.3 GHz, inside the chirp's ends, and the slope is scaled to the
   3 GHz span. ``build/records/chirp_a.dat`` and ``chirp_b.dat`` have the frequency, both crossing times, the chirp
   delay and the group delay.

   .. list-table:: Chirp delay against the group delay of the model line, typical
      :header-rows: 1

      * - Figure
        - Range A
        - Range B
        - Unit
      * - Variation from the chirp, 1.7 to 4.3 GHz
        - 425.5
        - 208.7
        - ps
      * - Variation from the group delay, 1.7 to 4.3 GHz
        - 424.6
        - 213.3
        - ps
      * - Mean difference, chirp less group delay
        - -1.3
        - -1.8
        - ps
      * - Rms difference about that mean
        - 3.7
        - 2.5
        - ps
      * - Variation from the group delay, 1.5 to 4.5 GHz
        - 407.7
        - 200.1
        - ps

   The up-chirp leaves the line stretched by the variation, and the delay that a radar would read from it follows
   the group delay within 4 ps rms in both ranges. The chirp was not run on the transistors. ``make chirp`` was run
   again on commit af98cad, with the codes from the weight bank after reset and the damped base line, and read
   425.7 against 424.8 ps for Range A and 208.8 against 213.3 ps for Range B, with the same rms differences.

16-tap line
-----------

The budgets of the 16-tap line were settled on paper and with a block run before the line was built. Unless a
figure names another view, it is from the extracted drawn cells with the schematic of ``bias16``.

Tap interval
   The core is now one tap interval placed eight or sixteen times (``spice/tap_interval.spice``): half a
   section, the tap node, a whole section, the odd node and half a section on each of the three lines. Two half
   inductors meet at each junction, so ``line_inductor_half`` now carries exactly half of the 2.07 ohm (1.035
   instead of 1.04 ohm). The 8-tap line reads the same: ``line_a`` at typical gives 403.56 ps, as in the CI run
   of fba2720, and ``stability`` and ``burst`` at typical read a mu of 6.021, a ring-down of -24.74 dB and an
   arrival difference of 270.66 ps, as before. The planted fault ``tap3_collectors_swapped`` now places tap 3's
   interval with its collector-line ports in the wrong order, which swaps that tap's collectors and no other.

Collector DC of sixteen taps
   Sixteen taps put 24 mA on each collector line at 3 mA a tap. A DC solve of the ladder (two 52.8 ohm ends at
   slow, 31 inductors of 2.07 ohm, VBB 1.226 V) gives the middle collectors 1.068 V, a forward-biased Vcb of
   -0.16 V, and 12.1 mA in each end. At the 16-tap line's tap current (0.98 mA on each line a tap) the ends still
   carry 8.0 mA and the middle Vcb is 0.13 V. A choke from VCC halfway along each collector line
   (``line_choke``, 20 nH with 40 ohm, a Q of 9.4 at 3 GHz, outside the drawn core) takes the rest. The ladder then
   gives 4.6 mA in each end and a Vcb of 0.386 V or more. Its 40 ohm drops the feed about as far as the ends
   drop theirs, so the middle taps keep the Vce of the end taps. The operating point of ``ddl16`` confirms it:
   at slow and -40 C the near end drops 0.233 V (4.4 mA), the choke carries 6.2 mA and the smallest tap Vcb is
   0.370 V, and ``codes16`` reads a smallest tap Vcb over all codes of 0.350 and 0.339 V at slow, -40 and
   105 C.

Supply power of sixteen taps
   Sixteen taps at the 8-tap line's 3.2 mA would draw about 160 mW. The taps of ``ddl16`` take their bias from
   their own leaf, ``bias16`` (schematic only), which mirrors IREF into each tap at 62.5 uA instead of 100 uA, so
   each tap draws about 2.1 mA. The bias tree's own tap and buffer outputs stay open, where a PMOS mirror output
   carries no current. With 70 uA into the input follower and 120 uA into the output buffer the operating point
   drew 129.5 mW at code 0, and ``codes16`` read 129.86 mW at its largest code, 0.14 mW under the limit, because
   the carry transient of the tail DACs adds 2 to 3 mW to the mean of some codes. The follower was cut to 50 uA
   (3 mA), which costs about 0.15 dB of line gain for 2.4 mW, and the largest code read 127.58 mW. With the
   output buffer at 110 uA (see below) ``codes16`` reads 123.85 mW.

Gain of sixteen taps at slow and 105 C
   The ``tap_gain`` bench at slow and 105 C gives a full-scale gain (real part, 3 GHz) of -0.815 at 100 uA,
   -0.614 at 70 uA (-2.5 dB) and -0.578 at 65 uA. Runs of the 8-tap ``line_a`` at slow and 105 C with the buffers
   fed from ideal sources gave -3.49 dB as built, -3.74 dB with the follower at 67 uA, -2.19 dB with the output
   buffer at 120 uA and -1.15 dB at 140 uA. More output current is the cheapest gain, but it lowers the second
   pair's collectors and raises the output follower's Vce. With the output buffer at 120 uA, Range A16 read
   -4.34 dB and Range B16 -2.47 dB at slow and 105 C, and the output follower's Vce reached 1.584 V at slow, -40 C
   and 2.1 V, 16 mV under its limit. At 110 uA Range A16 read -4.98 dB and the follower 1.533 V. The 16-tap sets
   are chosen for their smallest response as well as their slope and ripple, which gave back most of the 0.3 to
   1.8 dB that the longer line was expected to lose, and the sets synthesized for this bias read -4.55 dB
   (Range A16) and -2.54 dB (Range B16) at slow and 105 C.

Run time of the 16-tap benches
   Measured alone on this machine at typical: ``line_a16`` 42 s (the 8-tap ``line_a`` about 25 s in the CI log),
   ``codes16`` 300 s (``codes`` 149 s), ``burst16`` 983 s and ``stability16`` 1023 s with six other runs beside them (``burst`` 511 s and
   ``stability`` 490 s). CI used 174.8 of its 180 CPU-minutes on fba2720 with a model record beside it. With
   the operating points below, CI on commit c8d583f took 26 minutes and 142.2 CPU-minutes with ``line_a16`` and
   ``line_b16`` at typical and at slow and 105 C (43 and 98 s a run). Adding both lines at slow and fast and
   ``codes16`` at typical for the power row (commit 8c7faaf) took CI to 30.5 minutes and 162.6 CPU-minutes, past
   its 30 minutes on 8 cores, because those runs came last and ``codes16`` alone ran 2.7 minutes after the rest.
   CI therefore keeps ``line_a16`` and ``line_b16`` at typical and at slow and 105 C. Slow and fast, mismatch,
   ``codes16``, ``burst16`` and ``stability16`` (about 200 CPU-minutes) run by ``make ddl16-records``, whose
   results the datasheet quotes with their commit.

Operating points from gmin stepping
   ``codes``, ``burst``, ``stability`` and ``compression`` now start their operating point at gmin stepping, as the
   line sweep does. ``codes`` at typical took 124 s instead of 149 s with the same figures, and ``burst`` and
   ``stability`` at typical read the same arrival difference, mu and ring-down (to 0.003 dB).

16-tap weight bank
   ``rtl/weight_bank.sv`` takes TAPS and its two reset sets as parameters, and ``rtl/weight_bank16.sv`` sets
   them for sixteen taps. Including ``weight_defaults.svh`` ahead of the module gave an Icarus warning that the
   compilation unit has no time unit in every 8-tap run, so the include sits inside the module and the ports are
   declared after the parameters. Icarus 13 refuses subroutine ports with unpacked dimensions, so the
   testbench packs its codes from a module-level list of sixteen, of which the 8-tap bank takes the first eight.
   The 16-tap bank first had a testbench and a reset test of its own, copies of the 8-tap ones. They are now one
   testbench and one reset test with the tap count as a parameter (``-P`` in ``scripts/logic_bench.tcl``), and
   the 8-tap bank also runs the loads into each tap (8,649 checks instead of 8,521). Icarus crashed compiling
   that testbench at sixteen taps while the range names were built with ``$sformatf`` into a string, so they are
   chosen by a conditional on the tap count. ngspice cannot test whether a ``.csparam`` vector exists,
   so the bench includes take the tap count from the variable ``bank_taps``, which
   ``weight_bank_levels16.spice`` sets to 16. The co-simulated bank of ``burst16`` splits WEIGHT into four
   ports and MAG into two, because the ngspice shim maps at most 32 bits a port.

Hold repair of the 16-tap bank
   ``make flow16`` stopped at CTS with RSZ-0060 after 155 hold buffers. The bank has 160 register loops and the
   resizer's default cap is 20 % of the instances. The flow has no setting for the cap, so
   ``flow/weight_bank16/pre_cts.tcl`` raises it to 40 %, which places 160 delay cells.

Mismatch samples drawn again
   Placing the core as tap intervals renumbered its instances, and the fixed seeds of the mismatch rows now give
   each device another draw. In CI on commit 5b07407, Range A reads 414.3 to 430.5 ps at slow and 361.6 to
   378.7 ps at fast (29.5 and 21.6 ps inside its window) and Range B 200.9 to 223.5 and 179.3 to 194.6 ps (16.5
   and 19.3 ps), where the draw of commit fba2720 gave 24.2 and 23.8 ps and 21.0 and 18.2 ps. Range A's two
   margins now differ by 7.9 ps against the 5 ps that the sets were centred for. The nominal figures did not move,
   so the sets were kept, and the difference is the spread between two draws of 20 samples.

Cells that a run does not place
   signoff supplies every cell of the library to every run, so once ``bias16`` joined the library the curve titles
   of the 8-tap line would have named it as schematic. The view of a run now names only the cells that its deck
   places.

16-tap synthesis
   The 16-tap sets come from the same procedures as the 8-tap sets, with a line description of their own in
   ``scripts/weights.tcl`` (``--line ddl16``). ``make tap-table16`` runs ``tap_gain16`` and ``line_model16`` at
   the three corners with the currents that ``bias16`` sets, and ``make weights`` writes the sets of both lines.
   CI builds the 16-tap sets from the committed 16-tap tables, because it has no CPU time to rebuild the tables;
   ``make regenerate`` rebuilds them first. Against the 8-tap tables the full-scale tap gain is 3.2 dB lower at
   typical (-0.722 + j0.167 against -1.051 + j0.242).

   Each collector line carries its choke halfway along the section from tap 7's odd node to tap 8's node. The
   model treats it as a shunt to an AC ground across the line's image impedance there. Taps 8 to 15 and the
   far-end echo pass through its transmission, and taps 0 to 7 gain the echo of their forward waves, which the
   choke reflects back to node 0 (0.12 of the wave at 1.5 GHz, 0.04 at 4.5 GHz). On a lumped line of 450 fF
   sections with 48 ohm ends, the response with the choke over the response without it agreed with the model
   within 0.008 in magnitude and 0.2 degrees for taps 0, 4, 7, 8 and 12 from 1.5 to 4.5 GHz.

   The model ripple is aimed at 14 ps (Range A16) and 10 ps (Range B16), inside the line rows of 20 and 15 ps,
   and a set whose model ripple reaches its row is refused. Inside the aim a set is scored by the worst of its
   corner margin, the balance of its slow and fast margins, and the shortfall of its smallest in-band response
   from 3 dB. Both ranges are centred on their targets, because ``ddl16`` has no mismatch spread measured at its
   ends.

Fits ranked by the power they explain
   The first synthesis kept the eight best fits of each slope, as the 8-tap line does. On sixteen taps every
   tau0 from 350 to 1000 ps explains its target within 0.5 %, and the best ones (625 to 875 ps) place the chirp
   on the far taps, whose 5 to 11 dB of line loss the fit makes up with a few large weights. Scaled to 15, every
   set responded 4 to 6 dB below one full-scale tap, all fell under the response floor, the floor took over the
   score, and the set chosen (1 1 7 8 6 -6 -7 4 3 -15 14 -14 5 -6 1 -4) read 65 ps of ripple. Among the fits
   within 0.2 % of the best, the one with the smallest largest weight is now ranked first. That places the chirp
   at a tau0 of 450 to 500 ps and raises the response by about 4 dB.

Ripple traded against the response
   Scored by the worst of its margin, its ripple over the aim and its response shortfall, Range A16 stopped at
   the ripple aim with 13.8 ps and -1.71 dB. The response is what holds the line's S21 at slow taken to 105 C,
   so the ripple aim is now a gate, and inside it the response is scored in place of the ripple.

Search held inside the ripple gate
   With the gate, a descent cannot leave the basin it starts in, and Range A16 stayed between -1.3 and -1.7 dB.
   A set found with the aim at 17 ps (14.3 ps, -0.76 dB) had neighbours one LSB away at 11 to 13 ps and -0.9
   to -1.2 dB. The search now runs with the aim relaxed by 1.25, then scores the four leading sets and all of
   their one- and two-LSB neighbours against the aim itself. Sixteen taps also make the 8-tap rounding search
   65536 sets a fit, so only the eight taps nearest a half step take both codes. Both ranges take about 90 s.

Response floor after the bias moved
   The sets above were found with the input follower at 70 uA and the output buffer at 120 uA. With the tables of
   the final bias (50 and 110 uA) every Range A16 set of low ripple fell about 0.7 dB, under the -2 dB floor,
   the floor took over the score again, and the synthesis chose a set with 51 ps of model ripple and refused it.
   The 16-tap floor is now -3 dB. The line's S21 at slow taken to 105 C reads about 2 dB below the model's
   smallest response, and its own row, not the floor, holds it.

DC of the output buffer in the line model bench
   The ``line_model`` bench feeds its 6.24 mA a line into node 0, so the output buffer's inputs sit 0.16 V above
   VCC in that bench, where the line holds them about 0.30 V below it. ``line_model16`` draws its 5.0 mA a line
   out of node 0 through sources of its own. The 8-tap bench was left as it is, since its tables and sets are
   committed and signed off.

Ripple at the slow corner
   The line reads more ripple than the model, most at slow, by an amount that belongs to the set. Four Range A16
   sets with 10.3 to 13.8 ps of model ripple read 14.9 to 22.0 ps at slow, in an order the model does not give.
   The excess repeats about every 0.9 GHz, an echo about 1.1 ns late that no path of the model holds. It is not
   the choke: with the choke made 1 uH one set reads 30.6 ps at slow against 27.1 ps in the model without the
   choke, and 14.9 against 12.2 ps with it. The 8-tap line shows the same excess (17.3 ps at slow against
   11.9 ps). The cause is open. The committed Range A16 set reads 18.5 ps at slow against 11.1 ps in the model,
   and Range B16 14.2 ps at fast against 8.5 ps.

Line for the band above 10 GHz
------------------------------

The hb line reuses ``bias_tree``, ``line_termination`` and the weight bank, and replaces the four other leaves.
``bias_tree`` stays because each hb tap draws the line's 3.0 mA at full scale (3.21 mA with its bleeds), so each
collector line carries the line's 12 mA and drops the same 0.30 V to its ends, which is the drop that the tree's VBB
replica was sized for. ``line_termination`` stays because its 48 ohm ends reflect -30.3 dB or less from 10 to
20 GHz (``line_termination_hb`` at typical, extracted). The weight bank is the same RTL with the hb sets as its
reset parameters (``rtl/weight_bank_hb.sv``). The tap cell, the odd-node capacitors and both buffers are new,
because the line's cells load a node with 450 fF and their buffers were sized for 1.5 to 4.5 GHz. Figures in this
section are from ``signoff sim signoff/ddl_hb.toml`` runs on the schematic view with estimated wire loads.

Ring-up near the sections' cut-off
   The first hb line rang up after a 5 ps kick: the output energy from 1.25 to 1.5 ns stood 4.8 dB above that
   from 0.25 to 0.5 ns for Range H2 and -2.7 dB for Range H, although mu to 60 GHz read 3.29 at the ports. The
   late energy sat at 52 to 53 GHz, just under the 55 GHz cut-off of the 0.29 nH and 115 fF sections, and was
   largest on the three lines at the middle taps, a mode that the taps keep up through their base-collector
   capacitance. ``hb_line_caps`` now puts its base-line capacitor behind a 5 ohm rppd, as the line's odd node
   does with its 0.5 ohm one. With it the ring-down reads -29.1, -31.0 and -18.1 dB at typical for Range H,
   H2 and full scale, and -14.6 dB at worst over the three corners. Runs of the same deck with ideal resistors
   read -34.3, -23.1, -13.8 and -7.3 dB for 5, 10, 15 and 20 ohm, and a 10 ohm resistor on all three odd-node
   capacitors read +0.8 dB, so only the base line is damped. The capacitor was trimmed to 104 fF for the rppd's
   own 7 fF.

Output follower Vce at a code step
   With the output follower's base at 0.8 VCC the codes bench read a largest Vce of 1.619 V at typical and
   1.612 V at fast, both at 2.1 V and -40 C, against 1.37 V settled. The excess comes where all eight taps step
   together and the pairs drive the follower off, which lets RFOUT fall by up to its 5.4 mA into 50 ohm. The
   follower's base divider now sets 0.83 VCC (2.55 and 12.45 kohm), which reads 1.555 and 1.550 V there, and
   leaves the follower 0.36 V of Vcb at 2.1 V. The output buffer's gain at 20 GHz at slow taken to 105 C stays
   2.66.

Tap Vcb at a code step
   The codes bench reads a smallest tap Vcb of 0.281 V at slow and 105 C, under the 0.30 V of its row, where
   the same codes settled read 0.306 V (``power_hb``). The dip comes at the code edges, where every tap's tail
   moves at once. It stands in the pending list as unmet, with the settled figure beside it.

Power bench
   The codes bench steps all 32 codes in a 32 ns transient, as the line's does, and took about 300 s at typical
   on the hb line. ``power_hb`` sweeps the same codes at DC and reads the supply power at each operating point
   (112.38 mW at typical, against 113.39 mW in the transient, whose windows still hold the edges' tails) in
   about 120 s, so CI judges the power row with it. The codes bench stays for Vce and tap Vcb, which include the
   edges, and runs by ``make hb-records``. ngspice's KLU solver cut the sweep to 36 s but lost convergence at the
   third code, so the benches keep the default solver.

Synthesis of the hb sets
   ``scripts/weights.tcl`` takes each line's band, sweep, sections and tables from its line description. For the
   hb line the delay scales 0.949 and 1.049 count as corners of their own at typical, so each set is chosen by
   its worst slope and ripple over the scales as well as the corners, and Range H's model slope spans 96.5 to
   104.1 ps over them (a first fit on ideal sections spanned 88.0 to 108.1 ps). The sets are scored with a response floor of
   -1 dB and their margins balanced within 3 ps, with eight descents. ``--provisional`` writes gain tables and
   ideal line models under build/provisional for work before the cells exist, and refuses to write into data/.
   The hb tables are named ``hb_tap_gain`` and ``hb_line_model`` so that the 8-tap line's generated-file
   pattern ``tap_gain_*.tsv`` keeps to its own three tables.

Line model bench of the hb line
   ``line_model_hb`` first fed its 6.24 mA a line into node 0, as the 8-tap bench does. It now draws the current
   out through sources of its own, as ``line_model16`` does. The hb codes did not change.

Burst steps
   At 1 ps trapezoidal steps the burst reads an arrival difference of 49.72 ps at typical against 49.43 ps at
   0.5 ps steps, in 115 s against about 200 s, so the bench runs at 1 ps rather than 0.5 ps, to fit CI.

CI time with the hb configuration
   The first CI run with the hb configuration (commit 9337c69) took 28.3 minutes, with the hb line run on 6
   cores after the drawn blocks and before the line. Its ring-down rows also ran at slow and fast, because the
   edit that was to keep them at typical matched their bench entries instead of their rows. ``make signoff``
   now starts the line at once and runs the drawn blocks and then the hb line niced beside it on 3 cores, in
   the cores that the line's long transients leave idle, and the ring-down rows run at typical. CI on commit
   63cb39b took 25.5 minutes and 156.1 CPU-minutes, and on commit a975d1b, with the hb planted fault, 24.6
   minutes and 149.8 CPU-minutes. There the side runs ended 9 s after the line, so a further hb bench in CI
   would lengthen CI by its own time. The same benches on commit 52f963f took 27.6 minutes and 166.7
   CPU-minutes (the line's rows 1092 s against 989 s), so CI keeps about 2.5 minutes in hand, not 5.
