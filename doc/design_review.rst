Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had no part in it and who were given only the
requirements and the plan. They worked concrete cases through it by reading and by arithmetic on the kit's device
cards, and reported only faults they could show with a failing case. A second reading of the plan and the
specification added the cases C1 and C2. The first circuit was then read as at a design review (netlists, benches,
sweeps at each corner, 20-sample mismatch runs at slow and fast, and runs that set one corner parameter back to
typical), which added the cases D1 to D5. Building the weight bank into the line benches and the Verilog-A model
added E1 to E4, and the crossed corners added E5. A review of the signed-off line, aimed at its margins at the
edges (convergence, breakdown, gain and linearity), added F1 to F6. A review of the line after its margins, before
the rest of the core was drawn, added H1 to H4, and a review of the plan for the 16-tap line, before it was
built, added G1 to G4. A review of the plan for the line above 10 GHz, before it was built, added J1 to J4. The
table keeps each finding with its fix and the test or run that covers it. No limit of the specification was
eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Nx = 1 quad devices (RE 28.5 ohm, IKF 2.25 mA) give a full-scale tap of 0.45 instead of 1.45 and S21 near
       -12 dB at typical. The code map bends away from MAG.
     - Blocks S21
     - Quad and input follower at Nx = 8 (RE 3.6 ohm, IKF 18 mA). Output buffer gain 3. The synthesis reads the
       tap's simulated gain against code.
     - ``tap_gain`` bench over all 32 codes at typical, slow and fast; ``line_a`` S21 at every corner.
   * - R2
     - A far-end mismatch returns Gamma x sum(w) after 32 sections for every tap, so a set with a large sum(w) gets
       45 to 67 ps rms of ripple at the slow corner.
     - Blocks ripple
     - The synthesis holds sum(w) = 0 with a heavily weighted row and chooses sets with echoes of Gamma = +/-0.1
       added. Terminations are sized for the mid-band image impedance.
     - Weights test that rejects a set with abs(sum(w))/abs(H) above 0.2; ``weights`` bench with the echo;
       ``line_a`` and ``line_b`` at every corner.
   * - R3
     - Fitted slope x 3 GHz and tau(4.5 GHz) - tau(1.5 GHz) differ by 87 ps for one set, because band-edge ripple
       dominates an endpoint reading.
     - Risks both variation rows
     - The variation is the least-squares slope from 1.5 to 4.5 GHz times 3.0 GHz, computed by one procedure that
       the benches and the synthesis share.
     - Known-answer test: 400 ps of linear variation with 30 ps of sinusoidal ripple reads 400 +/- 1 ps.
   * - R4
     - A 5 pF input coupling cap takes 25 ps off the variation, and with cap_cmim at -10% Range B reads 157 ps.
     - Blocks Range B at fast
     - 20 pF coupling cap, bench DC blocks of 1 nF, coupling networks and the code table inside the fit, set chosen
       at delay scales 0.949, 1 and 1.049, typical slope near 405 ps.
     - ``weights`` bench slope at the three delay scales; ``line_a`` and ``line_b`` at slow and fast.
   * - R5
     - Fitting exp(-j phi) with tau = -d phi/d omega gives a falling delay and a negative burst arrival difference.
     - Inverts every figure
     - phi(f) is 2 pi times the integral of tau(f) df, so d phi/d omega = tau with a positive slope.
     - Fit tests: tap 3's own response returns 15 on tap 3 alone, and a rising chirp gives a positive slope.
   * - R6
     - An output pair whose bases sit on the collector line and whose load gives gain 3 has Vcb of 0.05 V at 1.9 V
       and -40 C before any swing.
     - Blocks the gain fix
     - The pair is AC-coupled from the collector line through cap_cmim and biased from its own VBO = VCC - 0.6 V.
     - ``codes`` bench (every Vce at 2.1 V, both temperature ends); Vcb of every npn13G2 printed in the ``line_a``
       log at every corner.
   * - R7
     - At MAG = 15 the split-unit DAC leaves the other pair at zero current, where npn13G2 self-heating stalls in
       ngspice and the emitter node floats.
     - Convergence at every code bench
     - A keep-alive bleed of 2% of full scale in each pair, equal in both, so it cancels at the output.
     - ``codes`` bench through MAG = 15 with both signs, at every corner.
   * - R8
     - The compression bench needs about 43 ns of transient per run, four minutes rather than one.
     - CPU budget only
     - Bench table and CI estimate corrected to about 40 CPU-minutes.
     - Run time printed in the ``compression`` bench log.
   * - C1
     - The weight-bank reset codes and the bench codes are written separately, so a reset set packed in reverse tap
       order, or with the banks swapped, ships while every line bench passes on its own codes.
     - Would invert the slope
     - RANGE = 0 selects Range A. The line benches are to take SIGN and MAG from the weight bank's simulated outputs
       after reset, at each RANGE level.
     - ``line_a`` and ``line_b`` run the weight-bank RTL out of reset in Icarus at RANGE = 0 and 1 and drive the
       code pins from its outputs, and the rows ``bank_codes_a`` and ``bank_codes_b`` hold the operating point to
       them. ``burst`` co-simulates the bank with d_cosim through reset and its first clock edge
       (``bank_codes_burst``). The planted fault ``taps_reversed`` fails ``logic_bench``.
   * - C2
     - The drawn tap cell has no configuration of kind analog, so a layout with a spacing error or a miswired DAC
       unit would pass every row of a configuration of kind models.
     - Layout escapes DRC and LVS
     - A tap_cell configuration of kind analog with DRC, LVS and extraction, and every row marked extracted run on
       the netlist that it extracts.
     - ``signoff run signoff/tap_cell.toml``: DRC, LVS, extraction and the port capacitance row on the drawn cell,
       with the planted fault ``dac_pair_wrong_bit`` (one pair of DAC units drawn on the wrong bit), which LVS
       refuses. The line benches place the extracted cell.
   * - D1
     - Twenty fixed-seed samples give Range A 427.8 to 480.6 ps at slow (sigma 13.9 ps) and ripple up to 31.3 ps
       at fast, and Range B 182.6 to 246.1 ps at slow. The kit draws one area factor for each npn13G2 instance
       whatever its Nx, so the Nx = 8 quad devices carried sigma 10.9 ps of Range A alone, mostly through the
       clear bits, whose half units cancel only as well as the two pairs match.
     - Fails both variation rows under mismatch at slow
     - Each quad device is eight separate Nx = 1 instances of the common-centroid array, and each DAC bit is made of
       separate unit sinks.
     - Mismatch rows at typical in CI; 20 samples of ``line_a`` and ``line_b`` at slow and at fast, run outside CI
       with ``signoff sim signoff/ddl.toml line_a line_b --corner slow,fast --samples 20``. On the extracted tap
       cell Range A read 419.8 to 433.7 ps at slow and 359.4 to 380.6 ps at fast (sigma 4.4 and 5.1 ps), Range B
       201.0 to 217.8 and 177.6 to 196.0 ps, and the Range A ripple at most 21.6 ps.
   * - D2
     - Range A reads 414.9, 446.8 and 376.5 ps at typical, slow and fast. The spread is the cap_cmim corner, and
       typical sits 10 ps above the middle, so slow keeps 13 ps before any drawn wiring is added.
     - Risks Range A at slow once extracted
     - Typical is centred between slow and fast, the drawn cell's padding caps are trimmed so that it presents
       450 fF after extraction, and about 20 ps is kept for mismatch at each end.
     - ``line_a`` and ``line_b`` at every corner on the extracted tap cell; the tap cell's port capacitance row.
       Range A reads 401.4, 428.9 and 371.7 ps at typical, slow and fast, and Range B 193.1, 210.2 and 188.9 ps,
       about 30 ps from each end of both windows.
   * - D3
     - At fast the far-end rppd of the base line reflects about 7 % and the emitter-follower near end sends it back,
       so every tap sees a copy of the input 712 ps later, which sum(w) = 0 does not cancel. Range A ripple reads
       24.5 ps at fast, 31.3 ps with mismatch.
     - Risks the ripple stretch row and ripple under mismatch
     - The backward wave is absorbed at the near end of the base line, the gain is made up within the power row, and
       the set is chosen by its worst ripple over the three corners' gain tables and delay scales.
     - ``line_a`` ripple at every corner and under mismatch; the printed stretch row. The input stage is now a pair
       whose collector drives the line into a 48 ohm near-end termination. On the extracted tap cell the Range A
       ripple reads 13.4, 14.2 and 16.9 ps at typical, slow and fast, and at most 21.6 ps under mismatch. The pair was
       later replaced by the specification's follower with a series match (F6), which absorbs the wave as well.
   * - D4
     - CI compared the rebuilt generated files with the committed ones by hand, which repeats the sign-off
       ``rebuilt`` check.
     - Duplicated check
     - Generated files are built into ``build/`` and each pair is named in a ``[[rebuilt]]`` entry.
     - The ``rebuilt`` check of ``signoff run``.
   * - D5
     - The burst bench took 3.5 minutes a corner at a 1 ps step, compression 4 minutes, and CI 9 min 42 s on 8 cores
       before the extracted line was added.
     - CPU budget only
     - The burst bench takes the largest step at which arrival_diff_ps moves by less than 1 ps at typical (3 ps
       trapezoidal), compression and the ring-down take trapezoidal steps too, and CI is kept under 20 minutes on
       8 cores.
     - Run times in the CI log. ``.ci/run`` on commit b584fda, in a fresh clone on 8 cores with the extracted line,
       took 19 min 20 s (98 CPU-minutes). The ``stability`` bench at the fast corner is the longest single run.
   * - E1
     - d_cosim starts its outputs at 0 and moves them only as a transient advances Icarus, so an .ac bench that
       co-simulates the bank sees every code pin at 0 in its operating point. The .op also warns that Icarus has no
       ports, which voids the run.
     - Would run the .ac line on zero codes
     - ``line_a`` and ``line_b`` run the bank RTL out of reset in Icarus at their RANGE level
       (``benches/weight_bank_levels.sv``) and set the code pin sources from its outputs. Each prints
       ``code_pin_errors``, the pins more than 50 mV from the bank's levels at the operating point plus any unknown
       bit.
     - Rows ``bank_codes_a`` and ``bank_codes_b`` at every corner. The model bench's two lines take the same codes.
   * - E2
     - The ngspice Icarus shim passes at most 32 bits a port and maps each XSPICE vector onto the ports most
       significant bit first. A 45-bit input port hung the transient, and a descending bus would reverse every
       code.
     - Hangs the burst bench, or reverses the taps
     - The co-simulation wrapper has five ascending ports of at most 32 bits, compiled with ``-s`` because the shim
       takes the first top-level module.
     - Row ``bank_codes_burst``, which compares the co-simulated pins with the bank's levels from Icarus alone,
       before the first burst and at the end of every ``burst`` run.
   * - E3
     - With the bank in the burst bench the code pins step from 0 to the reset codes at time zero, and the step
       response at RFOUT fell inside the first energy window, which read arrival_diff_ps as 518 ps.
     - Would misread the burst rows
     - The bursts start at 2.5 and 8.0 ns and the first window opens at 2 ns.
     - ``burst`` at every corner. At typical it reads 269.7 ps, against 268.8 ps with the former code files.
   * - E4
     - In the first Verilog-A tap model the port charges were written as ``c * ddt(V)`` in the same contribution
       as a conductance, and OpenVAF gave uneven OUTP and OUTN currents. The first model line read 560 ps with S21
       at -32 dB.
     - Model disagrees with the transistors
     - Every charge is written as ``ddt(c * V)`` in a contribution of its own.
     - Row ``model_agreement_a`` at every corner (1.43, 0.01 and 0.48 % at typical, slow and fast in
       ``signoff sim signoff/ddl.toml model``) and the model's own row ``model_gd_variation_a``. The planted fault
       ``dac_msb_half_width`` (half the side-A units of MAG bit 3 drawn at half width) fails that row.
   * - E5
     - At fast passives with slow transistors and -40 C (``make crossed``) the base line rang at 14.6 GHz, just
       under its cut-off, with a Q of about 150, because the taps' Miller conductance cancelled most of the inductor
       loss and no resistor damped the base line. The ring-down read -5.2 dB against the project's -6 dB row.
     - Ring-down row missed at a crossing
     - Each odd cap of the base line sits behind a series rppd, 0.5 ohm then and 2 ohm since K1, and the cap is
       trimmed for the resistor's own capacitance. On the line of that time a 2 ohm and a 1 ohm rppd took Range A
       S21 at slow and 105 C below -6 dB.
     - ``stability`` at every corner (row ``ring_down``) and ``make crossed``. The crossing reads -15.0 dB and the
       fast corner -17.5 dB. Row ``s21_min_a_slow_hot`` keeps 0.12 dB.
   * - F1
     - Sample 15 of ``signoff sim signoff/ddl.toml line_a --corner fast --samples 20`` lost its operating point.
       Dynamic and true gmin stepping and source stepping failed, and the transient operating point had not finished
       after 30 minutes, so the row read "not measured". With ``.option rshunt=1e12`` the same deck converged and read
       370.4 ps.
     - Voids a mismatch row at fast
     - In the tap cell's steering NANDs a clear bit whose SIGN foot was also off left the node between the two series
       nMOS between two off devices, set by leakage alone, and the last step of dynamic gmin stepping failed there.
       The two NANDs of each bit now share a foot on MAG, so that every such node conducts to VSS or to a gate output
       for every code. Schematic and layout changed together, and the logic is unchanged.
     - The rows ``gd_variation_a_mismatch_ends``, ``gd_variation_b_mismatch_ends`` and ``gd_ripple_a_mismatch_ends``
       (80 runs at slow and fast) and the mismatch rows at typical, each run in dynamic gmin stepping without the
       transient fallback. Sample 15 at fast reads 370.4 ps, as the rshunt run did. In the CI run of commit 2ba07e9
       all 80 runs converge, and Range A reads 416.8 to 439.1 ps at slow and 358.1 to 374.3 ps at fast.
   * - F2
     - The largest Vce read 1.564 V at fast taken to -40 C and 2.1 V, and 1.593 V at the crossing of fast passives
       with slow transistors at -40 C. VBB was a Vbe shifted up by 0.35 V, which pinned the tap emitters near 0.35 V,
       so the tap Vce was VCC less about 0.65 V, and the carry transient of the tap tails added about 0.1 V.
     - Thin margin to the Vce row
     - VBB follows VCC. An rppd replica of the collector-line drop carrying 100 uA from IREF sets the reference, and a
       flipped follower of thin-oxide PMOS with an sg13_hv_nmos shunt holds VBB there, with an RC that sets its
       crossover. The tap Vce is then Vcb + Vbe and no longer grows with VCC, while the tap Vcb stays 0.32 V or more
       at slow.
     - Row ``vce_max`` (``codes`` at 2.1 V and both temperature ends of every corner), ``make crossed`` with ``codes``
       at the seven crossings, and the ``bias_tree`` bench's 20 uA load step on VBB alone and with the line's 63 pF,
       held by the rows ``vbb_step_overshoot`` and ``vbb_line_step_overshoot`` (10 % or less, about 60 degrees of
       phase margin). In the CI run of commit 2ba07e9 the largest Vce is 1.412, 1.427 and 1.397 V at typical, slow and fast, and
       ``make crossed`` on commit 30634b8 reads 1.252 to 1.429 V over the seven crossings.
   * - F3
     - Range A S21 at the slow corner taken to 105 C read -5.88 dB (row ``s21_min_a_slow_hot``, 0.12 dB of margin) and
       Range B about -6.2 dB, with no row. Drawing the buffers will add wiring on the signal path.
     - Gain row at a crossing, and an unguarded range
     - The gain is placed after the taps. The output buffer has a second AC-coupled, degenerated pair between the
       first pair and the follower, paid for by the current that the input follower frees (F6), and the first pair's
       loads are cut for headroom. The new row ``s21_min_b_slow_hot`` holds Range B at that crossing.
     - Rows ``s21_min_a_slow_hot`` and ``s21_min_b_slow_hot``, and ``s21_min_a`` at every corner. In the CI run of
       commit 2ba07e9 they read -2.74 and -4.06 dB, 3.26 and 1.94 dB inside the row, and ``make crossed`` finds no
       lower S21 at another crossing.
   * - F4
     - The stretch row ``input_p1db`` read -12.7 dBm at typical and -13.3 dBm at slow against -12 dBm, because the
       taps compressed first.
     - Stretch row missed
     - The input follower puts 0.48 of RFIN on the base line instead of 0.75 (F6), so the taps see 4.2 dB less swing,
       and the gain is made up after them in the output buffer, whose heavily degenerated second pair stays linear at
       that level. The power row is unchanged (108.9 mW at typical).
     - ``compression`` at every corner (stretch row ``input_p1db``). In the CI run of commit 2ba07e9 it reads -10.27,
       -10.80 and -9.14 dBm at typical, slow and fast.
   * - F5
     - CI ran mismatch at typical only, and the slow and fast mismatch figures were from an older commit. On 161a055
       Range A read 418.6 to 438.3 ps at slow and 366.3 to 384.0 ps at fast, so a change that moved the line by 20 ps
       would pass CI and fail at a corner.
     - Unguarded ends of the delay windows
     - Rows of 20 fixed-seed samples at slow and fast for the Range A and Range B variation and the Range A ripple,
       with the specification's limits, in CI. The cheaper ``compression`` bench pays for part of their time.
     - Rows ``gd_variation_a_mismatch_ends``, ``gd_variation_b_mismatch_ends`` and ``gd_ripple_a_mismatch_ends``. In
       the CI run of commit 2ba07e9 Range B reads 212.9 to 232.5 ps at slow and 180.6 to 194.9 ps at fast, and the
       Range A ripple at most 17.4 ps.
   * - F6
     - The specification's input is a 50 ohm rppd shunt termination and an npn13G2 emitter follower. The fix of D3 had
       replaced it by a collector-driven pair into a 48 ohm near-end termination, with two 6 mA tails, which put 0.75
       of RFIN on the line.
     - Differs from the specification
     - The follower is back, on one 6 mA sink, with a 40 ohm rppd in series with its emitter that brings its source
       impedance to the line's, so that the near end still absorbs a wave returning from the line (-22.0 dB or less
       from 1.5 to 4.5 GHz at every corner in the ``input_buffer`` bench). VBIN moved to VCC - 0.4 V to keep the
       follower's Vce at 1.36 V or less.
     - D3's case (Range A ripple at fast and under mismatch), the S21 rows and ``compression``. In the CI run of
       commit 2ba07e9 the Range A ripple reads 10.1, 14.5 and 12.5 ps at typical, slow and fast, and at most 17.4 ps
       under mismatch.
   * - H1
     - Range B read 232.5 ps at slow under mismatch, 7.5 ps inside the window against 20 ps at fast, because the
       sets were centred low for a line that read 5 to 6 % above the synthesis model, and drawing the rest of the
       core adds wiring to every section.
     - Risks Range B at slow once the core is drawn
     - The synthesis takes its sections, node loss and both buffers from a ``line_model`` bench on the extracted
       cells at each corner, scores each set by its corner margins, their balance and its ripple with a response
       floor, and takes the mismatch spread at each end off the margins. Among equal
       sets the one least moved by a one-LSB error is taken.
     - Rows ``gd_variation_a_mismatch_ends`` and ``gd_variation_b_mismatch_ends`` on the drawn core. With 20 samples
       Range A keeps 24.2 and 23.8 ps at slow and fast, and Range B 21.0 and 18.2 ps (``signoff sim`` runs in the
       design notes, and the CI run named in the README). For the committed sets the model reads Range A and Range B
       within 1.5 % of the drawn line at typical, and other Range B sets up to 2.8 % off.
   * - H2
     - The bias tree's locked row read the Vce of its npn13G2, but since F2 the tree holds none.
     - Drawn tree could not be judged
     - The locked row is the overshoot of VBB after a 20 uA load step with the line's decoupling, on the drawn tree.
     - ``signoff run signoff/bias_tree.toml``: 0, 0 and 0.56 % at typical, slow and fast, with DRC, LVS and the
       ``lef`` check.
   * - H3
     - The VBB loop's 65 to 87 degrees of phase margin came from a deck outside the repository.
     - Stability shown by no run
     - The ``bias_tree`` bench opens the loop at the shunt's gate with a double-injection probe that keeps the
       operating point (``scripts/loop_probe.tcl``), for the tree alone and with the line's 63 pF, and prints the
       phase and gain margins. A probe test on a known two-stage loop reads its analytic 22.14 degrees.
     - Own rows ``vbb_loop_phase_margin`` (45 degrees or more) and ``vbb_loop_gain_margin`` (10 dB or more) in
       ``signoff/bias_tree.toml``: 63.2 degrees or more and 39.7 dB or more at every corner on the drawn tree.
   * - H4
     - The model records of compression across the band and of the chirp were made before the follower and the
       two output pairs.
     - Records older than the circuit
     - The records are run again on the drawn core and their results written down, failures too.
     - ``make model-compression`` (commit fc23785), ``make chirp`` and ``make compression-band-transistors``
       (commit fba2720), recorded in the datasheet: input compression -10.98 to -9.91 dBm on the model and -10.33,
       -10.01 and -8.97 dBm on the transistors at 1.5, 3.0 and 4.5 GHz, and the chirp within 5.7 and 2.0 ps of the
       model line's group delay for Range A and Range B.
   * - G1
     - Sixteen taps put 24 mA on each collector line. Through the 48 ohm ends and 31 inductors the middle
       collectors sit at 1.07 V at slow against VBB of 1.23 V (Vcb -0.16 V), and each end carries 12.4 mA.
     - Forward-biases the middle taps at slow
     - The taps run at 62.5 uA of bias (about 2 mA of tail), and a choke of 20 nH and 40 ohm from VCC halfway
       along each collector line, outside the drawn core, takes what the ends do not. A DC solve of the ladder
       gives 4.6 mA in each end and a Vcb of 0.386 V or more at slow.
     - ``codes16`` at slow, -40 and 105 C (``make ddl16-records``, commit ad397cf): smallest tap Vcb over all
       codes 0.350 and 0.339 V; the operating point of ``ddl16`` at slow puts 4.4 mA in the near end and 6.2 mA
       in the choke. ``line_a16`` prints every tap's Vcb at its operating point in CI.
   * - G2
     - The 8-tap line draws 54 mA at typical and each tap adds 3.2 mA, so sixteen taps would draw 160 mW.
     - Breaks the 130 mW row
     - A current bias of its own, ``bias16`` (schematic), gives each tap 62.5 uA, the input follower 50 uA and
       the output buffer 110 uA; the bias tree's own outputs for them stay open.
     - ``codes16`` at typical (``make ddl16-records``, commit ad397cf): 123.85 mW at the largest of the 32
       codes. A first bias with the follower at 70 uA and the output buffer at 120 uA read 129.86 mW.
   * - G3
     - With lossy sections and 2.3 mA a tap, the 16-tap response is 0.3 to 1.8 dB below the 8-tap set's and the
       taps lose 2.5 dB of gain, so S21 would read about -9 dB at slow and 105 C.
     - Risks S21 at slow and hot
     - The synthesis scores each set by its smallest in-band response as well as its slope and ripple, and the
       output buffer takes 110 uA instead of 100 uA, paid for by the follower's current.
     - Rows ``s21_min_a16_slow_hot`` and ``s21_min_b16_slow_hot`` in CI, and ``s21_min_a16`` and
       ``s21_min_b16``: -4.55 and -2.54 dB at slow taken to 105 C and at least -1.92 dB at the
       three corners (``make ddl16-records`` on commit e5ed0f4), where a first bias with the output buffer at
       120 uA read -4.34 dB for Range A16 but left the output follower's Vce 16 mV under its limit.
   * - G4
     - At twice the 8-tap line's run times, the 16-tap stability and burst benches at three corners would add
       74 CPU-minutes, past CI's 30 minutes.
     - Budgets
     - Each 16-tap bench was timed before it landed. CI runs ``line_a16`` and ``line_b16`` at typical and at slow
       and 105 C, and ``make ddl16-records`` runs the rest (both ranges at slow and fast, 20 mismatch samples,
       ``codes16``, ``burst16``, ``stability16``), whose figures the datasheet quotes with their commit. Moving
       slow, fast and power into CI took it to 30.5 minutes (commit 8c7faaf), so they stayed out.
     - The CI log's total time: commit 5b07407 took 28 minutes and 151.0 CPU-minutes on 8 cores with ``line_a16``
       and ``line_b16`` at typical and at slow and 105 C (about 0.7 and 1.6 minutes a run); commit 8c7faaf, with
       both lines at every corner and ``codes16`` at typical, took 30.5 minutes.
   * - J1
     - The hb sets read 88.0, 100.5 and 108.1 ps for Range H at the delay scales 0.949, 1 and 1.049 (the cap_cmim
       corners), because the fold frequency 1/(2T) moves toward the band's top as the line slows. With one area
       factor of sigma 10 % for each npn13G2 instance, Nx = 2 quad devices add 2.6 ps of Range H sigma at fast
       and 3.7 ps at slow, so a 2-sigma part reads 82.7 ps (Range H, fast) or 115.4 ps (slow).
     - Fails Range H and H2 at slow and fast
     - Each quad device of ``hb_tap_cell`` is four separate Nx = 1 instances. The synthesis counts the delay scales
       0.949 and 1.049 as corners and chooses each set by its worst slope over them and the three corners.
     - ``make hb-records`` on commit d88040e (schematic): 20 mismatch samples of Range H read 98.3 to 103.0 ps at
       typical (sigma 1.39), 102.6 to 109.8 ps at slow and 94.3 to 99.6 ps at fast, and Range H2 46.0 to 51.0 and
       48.8 to 54.1 ps, within 85 to 115 and 40 to 60 ps. CI judges the variation rows of both ranges at every
       corner.
   * - J2
     - The planned gain table multiplied to -3.7 dB at typical, and the line lost 4.9 dB from typical to slow
       taken to 105 C, which would leave Range H near -8.5 dB there.
     - Breaks S21 at slow and hot
     - The hb taps keep the line's 3.0 mA tail, and the output buffer, sized on its own at slow taken to 105 C,
       has two undegenerated pairs and gives 2.66 at 20 GHz there.
     - Own row ``hb_output_gain_slow_hot`` (2.4 or more) and the rows ``s21_min_h_slow_hot`` and
       ``s21_min_h2_slow_hot`` in CI on commit a975d1b: 0.81 and 1.76 dB at slow taken to 105 C, and 7.51 dB or
       more at the three corners.
   * - J3
     - The bias tree's VBB replica is sized for collector lines that carry 12 mA. Taps of another current would
       move every tap's Vcb and put the largest Vce near 1.60 V.
     - Vce near its limit
     - The hb taps draw the line's 3.0 mA (3.21 mA with the bleeds), so the tree is reused unchanged.
     - ``codes_hb`` at 2.1 V and both temperature ends at the three corners (``make hb-records``, commit d88040e):
       largest Vce 1.555 V, after the output follower's base moved to 0.83 VCC. At slow the settled tap Vcb is
       0.321 and 0.306 V (``power_hb``), but the edges of the codes bench dip to 0.281 V at 105 C, which stands in
       the pending list as unmet.
   * - J4
     - A 5 ps kick and modes near the 55 GHz cut-off need about 1 ps steps, so the line's 6 ns three-set
       ring-down deck would take about 31 CPU-minutes at typical, and bursts over a 14 ns record 13 more.
     - Budgets
     - The hb ring-down is one deck for each code set with a 2 ns record (energy from 1.25 to 1.5 ns against 0.25
       to 0.5 ns), the bursts use a 4 ns record at 1 ps steps, and the settled power comes from a DC sweep of the
       codes. Each hb bench was timed at typical. CI runs the line benches, mu, the leaves and the power at every
       corner they have, and the bursts and ring-downs at typical; ``make hb-records`` runs the rest.
     - The CI log's total time: commit a975d1b took 24.6 minutes and 149.8 CPU-minutes on 8 cores with the hb
       configuration and its planted fault beside the line's, niced with the drawn blocks (63cb39b, without the
       fault, 25.5 minutes and 156.1 CPU-minutes); commit 9337c69, with the hb line run before the line and its
       ring-downs at every corner, took 28.3 minutes and 160.9 CPU-minutes. Times of one run at
       typical: ``line_h`` 7 s of
       ngspice, ``ring_down_h`` 50 s, ``burst_hb`` 115 s, ``power_hb`` 120 s, ``codes_hb`` about 300 s.
   * - K1
     - With every tap at +15 at fast and -40 C, mismatch put the base line's mode at 14.6 GHz in the right half
       plane.
     - Oscillation
     - A 2 ohm rppd behind each odd base-line capacitor.
     - Row ``cutoff_mode_decay``, 10 samples.
   * - L1
     - The input and output buffers' collector straps stood 0.215 um from the npn13G2 emitter pads over 1.2 and
       1.6 um (Mn.e, 0.24 um; 8 and 32 places), and the inner ends of the output buffer's sink fingers lay
       20.8 um from a substrate tie (LU.b, 20 um; 114 active areas). The kit's KLayout deck, as signoff runs it,
       reports neither.
     - Layout rules
     - Collector via bars 0.03 um further out, 0.245 um from the pads, and a third tie strip between the sink
       rows.
     - No check in CI. A space check of each metal at 0.24 um over runs longer than 1 um and a 20 um grow of the
       ties, run with the klayout module outside CI on commit fbb87c6, read none in any of the six blocks.
