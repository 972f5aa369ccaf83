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
   sign 0 at every corner. The three tables at MAG 1, 8 and 15 (real and imaginary parts) are:

   ========  ===================  ===================  ===================
   MAG       typical              slow                 fast
   ========  ===================  ===================  ===================
   1         -0.0683 + j0.0151    -0.0748 + j0.0184    -0.0598 + j0.0119
   2         -0.1366 + j0.0303    -0.1497 + j0.0367    -0.1196 + j0.0238
   3         -0.2050 + j0.0455    -0.2248 + j0.0551    -0.1795 + j0.0357
   4         -0.2735 + j0.0607    -0.3000 + j0.0736    -0.2394 + j0.0476
   5         -0.3422 + j0.0759    -0.3756 + j0.0921    -0.2993 + j0.0595
   6         -0.4110 + j0.0912    -0.4514 + j0.1107    -0.3594 + j0.0715
   7         -0.4799 + j0.1064    -0.5278 + j0.1294    -0.4195 + j0.0834
   8         -0.5492 + j0.1218    -0.6046 + j0.1482    -0.4798 + j0.0954
   9         -0.6187 + j0.1372    -0.6820 + j0.1672    -0.5402 + j0.1074
   10        -0.6885 + j0.1526    -0.7601 + j0.1862    -0.6007 + j0.1194
   11        -0.7586 + j0.1681    -0.8389 + j0.2055    -0.6615 + j0.1315
   12        -0.8292 + j0.1837    -0.9185 + j0.2249    -0.7224 + j0.1435
   13        -0.9002 + j0.1994    -0.9991 + j0.2445    -0.7836 + j0.1556
   14        -0.9719 + j0.2151    -1.0808 + j0.2643    -0.8452 + j0.1678
   15        -1.0444 + j0.2310    -1.1641 + j0.2844    -0.9074 + j0.1801
   ========  ===================  ===================  ===================

   The code map is close to linear (code 8 reads as 7.9 of 15 at typical), because the Nx = 8 quad keeps RE at
   3.6 ohm. The phase, 12 degrees off the inverting axis, is mostly the 25 ohm load against 450 fF.

Buffers and bias
----------------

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
   input follower and 2.68 mA instead of 3 in the output pair). No row is at risk at the slow corner yet, so this
   is left as drawn.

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

Layout
------

The tap cell is drawn by ``scripts/tap_cell_layout.tcl`` (``make layout``). These entries come from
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
