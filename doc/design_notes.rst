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
   ``let``. The loop state is kept in the const plot. The bench exits non-zero if the VBB search misses or fewer
   than 32 codes ran.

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
   separate 3 mA tails, so it drops no DC. The cost is pair Vcb, 0.26 V at typical and 0.21 V at fast.

VBB generator headroom
   A replica buffered by an npn follower needs VBB + Vbe = 2.25 V, which does not fit at 1.9 V and -40 C, and a
   plain diode with a resistor has about 375 ohm of source impedance. VBB is held by an Nx = 1 npn13G2 shunt whose
   base is fed through a 3.5 kohm rppd carrying 100 uA, so it acts as a diode shifted up by 0.35 V with about
   220 ohm of source impedance. It is fed 300 uA from the PMOS mirror.

Bench load replica in avalanche
   With its collector at VCC (Vcb 0.85 V) the VBB load replica in the bias bench showed 4.4 times less base current
   through avalanche. The replica collector now sits at VCC - 0.3 V, where the collector line sits.

Sink current lost at low Vds (open)
   The L = 0.45 um sg13_hv sinks lose about 10 % of their current at the slow corner (5.43 mA instead of 6 in the
   first input follower and 2.68 mA instead of 3 in the output pair). The input pair tails sit at the same emitter
   level and give 10.8 mA instead of 12 (``input_buffer`` bench at slow). No row is at risk at the slow corner yet,
   so this is left as drawn.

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
   which left 9.8 ps to the 460 ps limit at slow. The centres are now the middles of the windows, 400 and 200 ps.
   Range A reads 406.4, 439.9 and 369.3 ps and Range B 196.2, 211.1 and 191.1 ps, so Range A keeps 20 ps at slow
   and 29 ps at fast, and Range B keeps 29 and 31 ps.

Delay scales do not act alike
   With fixed codes a delay scale of 1.049 raises the Range A slope by 6 to 8 % while 0.949 lowers it by 11 %, so
   the short-delay corner sets the margin (359.5 ps against 340 ps in the synthesis model).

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
   with 1 ns per code, in under a minute. The compression bench likewise runs at reltol 1e-3 with a 4 ps step
   (220 s at typical against 1100 s).
