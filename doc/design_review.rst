Design review
=============

The plan was reviewed before design by working concrete cases through it: headroom, range, stability and start-up at the worst corner with real loads, the calibration sequences, and the CPU time of the longest runs. Every finding that could be shown was fixed in the plan, and no limit of the specification was eased. A later review of the plan added cases C1 to C3, each checked by the shortest run that could show it. The review of the first cut added R11 to R16, its runs found C4 and C5, and bench hold found C6. The review of the signed-off macro found R17 to R28, of which R23 is in the table and the others are open for the work that follows. The table gives each case, its severity, the fix or the reason for none, and the test or run that covers it. A cover marked *pending* has its own row in signoff/pending until that part is built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A VS decoupling capacitor of a few pF keeps only 1% of gm_p at the top code, because gm_p / w is 57 to 71 pF. The inverter falls to gm_n alone, abs(Rneg) to about 326 kOhm at 70 C, and the locked current rises.
     - serious
     - C_dec of 26 thin-oxide nfet capacitors (w = 40 um, l = 20 um) in inversion, about 170 pF. gm is measured as Re(Y21) at 32.768 kHz by AC analysis.
     - Rows rneg_top and gm_top_70c on the rneg bench.
   * - R2
     - After a supply ramp XIN is coupled far from its bias and must climb through a pseudo-resistor that passes about 1 pA, so the first top-code dwells fail and FAIL is set on a good crystal. The replica low-pass and the squarer's bias have the same limit.
     - serious
     - Reset switches across the core's pseudo-resistor, from the replica low-pass node to XIN, and across the squarer's bias element, closed while RST_N is low. The switches are stacked long nfets in a p-well tied to their own node.
     - Row startup (supply ramp, RST_N low for 1 ms, 150 mV preset). Row bias_resistor measures the pair with its switch open.
   * - R3
     - The XIN mean and the replica node must move about 24 mV a code, but the pseudo-resistors slew only a few mV to a few tens of mV a dwell, so the search can stop high. A one-state model with preset nodes cannot show it.
     - serious
     - The XOUT servo (C6) moves the XIN mean either way, and a step of about 100 mV settles within about 23 ms. The replica low-pass settles within a quarter dwell. The envelope model carries the XIN mean and the replica node as states.
     - Rows bias_resistor and servo_stability. Row calibration_lock and the recorded code-step runs at tt and ss_cold.
   * - R4
     - An unstarved output inverter driven by a nanoamp stage draws 110 to 240 nA of crowbar current, which takes the locked total to 285 to 390 nA.
     - serious
     - Every squarer stage is current-starved, with the output legs mirrored from VBP and sized for equal edges into 50 fF.
     - Row duty. The duty bench prints the squarer's mean supply current, and row i_locked takes the whole macro's current.
   * - R5
     - After a normal lock the last dwell failed, DET_EN stops the comparator clock, and AMP_OK stays at the latched 0 while LOCKED is 1.
     - serious
     - The lock code is confirmed by one more dwell with DET_EN high and stepped up if it fails. DET_EN then falls while CLK is low, and AMP_OK is held at 1 once LOCKED is set.
     - Row main on the top bench. Row logic_bench with a check of AMP_OK when DET_EN falls.
   * - R6
     - The plan's runs add to about 222 CPU minutes, and a model fault would rerun the whole calibration bench at three corners.
     - serious
     - Calibration is split into an envelope bench and a model bench, k_s is predicted from a fit and confirmed by envelope runs, and the model fault is planted in the comparator's path.
     - The CI wall time printed by .ci/run, aimed under 30 minutes and required under 60.
   * - R7
     - The decay at 500 mVpp is only 1.3% over 400 cycles, and Gear-2 integration at a few hundred steps a cycle loses as much numerically.
     - moderate
     - Trapezoidal integration with a fixed maximum step, and an uncoupled copy of the crystal in the same deck whose decay is compared with exp(-Rm t / 2 Lm).
     - The envelope bench prints numerical_loss_pct, held below 0.08% per 400 cycles.
   * - R8
     - A dwell that ends before the amplitude settles near the threshold lets code k_s - 1 pass, so the lock lands at k_s + 1.
     - moderate
     - At the first failing code k, code k + 1 is dwelt again from the decayed amplitude and kept only if it passes, otherwise the code steps up.
     - The STEP_UP state of the calibration logic. Row calibration_lock and the logic bench with a slowly moving amplitude.
   * - R9
     - Hold ripple of about 3 mV is sampled at one phase for a whole dwell, because the crystal and CLK differ by under 1 Hz, and a bench coherent with CLK sees only that phase.
     - moderate
     - C_h of at least 16 pF per nA of follower current. The threshold bench runs XIN off the CLK frequency so that the sampling phase sweeps.
     - Row threshold_sigma.
   * - R10
     - The replica low-pass rectifies its own mismatch, about 1.5 mV per mV of delta VT under a 110 mV swing, and a fast amplitude ramp misses it.
     - moderate
     - Three or more series pseudo-resistor pairs in the low-pass. The threshold bench holds each amplitude long enough for the low-pass to settle.
     - Row threshold_sigma.
   * - C1
     - A reset pulse while the oscillator runs at 190 mV peak releases the crystal's current into C1 and C2 at an arbitrary phase, which could leave the XIN mean far from its bias, collapse the oscillation and stop the clock for seconds.
     - not shown
     - None. At four release phases at tt, ss_cold and ff_hot the oscillation kept running. Releases at a quarter and three quarters of a cycle leave the XOUT mean near a rail, and the swing falls until the XOUT servo brings the mean back within about 30 ms, then grows, as recorded in Reset while the crystal rings.
     - Bench reset_ringing, which prints the least growth over the four phases.
   * - C2
     - At ss_cold the XIN mean lags the code steps of the search, because the pseudo-resistor slews only a few mV/s, so the NMOS is too strong near k_s and the search can stop one or two codes high. A code-step run from the previous code's settled state misses it.
     - serious
     - The recorded code-step runs start from the reset bias. The XOUT servo (C6) moves the XIN mean either way, slewed at about 7 mV/ms by its output range. A dwell at code k_s + 1 from the code-31 reset bias at ss_cold ended within 0.1 mV (XIN mean) and 0.07% (peak) of the settled case. Steps up were not run.
     - XIN mean lag after a code step (`make mean-lag`). Row calibration_lock and the code-step runs against the model.
   * - C3
     - With a dead core the crystal alone stays above the amplitude threshold for tens of ms from a preset near the threshold, and for hundreds of ms from a preset near the top-code amplitude, so rows main and startup could pass with no drive.
     - serious
     - The top bench presets the crystal at 200 mV peak, well below the top-code amplitude, and the startup bench at 150 mV. Both print their figure only when the crystal's motional energy E grows between two windows of a few cycles after the preset, read as the drive ratio 1 + (Lm / Rm) d ln E / dt, which is 0 for a crystal left alone, 1 for a settled oscillator and must exceed 1. A working core reads 2.1 to 3.8 at every corner, and copies of the decks with a dead core read 0.003 or less and print no figure.
     - Rows main_tt, main and startup.
   * - R11
     - With the crystal removed, CLK_OUT toggles near 8.6 kHz after reset at tt, from the squarer's duty servo, and keeps running when FAIL is set, so an SoC would count a clock that does not exist.
     - serious
     - The calibration logic gives CLK_EN, low in reset, set at the first synchronised amplitude-OK and cleared while FAIL is set. The squarer retimes it through a master-slave latch pair clocked by its own stages and gates the output stage, so CLK_OUT is held low until the crystal runs and starts and stops with whole pulses.
     - Row clk_hold on bench clk_hold, crystal open, at most 0 edges at every corner.
   * - R12
     - The main figure is the squarer's settling. XIN is within a few ppm of the crystal while CLK_OUT reads 46 to 92 ppm high, because the squarer's delay moves with the amplitude and with the XOUT mean.
     - serious
     - The squarer is coupled from XIN through 75 fF, whose phase is the motional current's and whose mean moves less. Its first stage has an unstarved nfet, so the edge that sets the clock hardly moves with amplitude, and the crystal preset no longer shifts the pin means (C4). The top bench prints XIN's own frequency over the same window from mid-points of its mean crossings.
     - Rows main_tt and main, with xin_error_ppm printed beside them. The top bench reads the frequency 1 ms after RST_N rises, at the top code, where XOUT swings from VSS to VS and both devices pull the crystal high. Row main reads 39.7, 24.4 and 45.2 ppm (XIN 40.8, 25.0 and 67.6 ppm), above the 30 ppm aim at tt and ff_hot.
   * - R13
     - The pseudo-resistor pair is minimum length, where the specification asks for long-channel devices.
     - moderate
     - The pair is w = 1 um, l = 1 um. Its channel then leaks only femtoamperes, and the junctions and the open reset switch set 309 GOhm at ff_hot. The XIN mean is set by the XOUT servo (C6). Stepped from the code-31 reset bias to code 8 (k_s + 1) at ss_cold, the dwell ended at 136.7 mV peak against 136.8 mV from the settled bias.
     - Row bias_resistor. Recorded in XIN mean lag after a code step (`make mean-lag`).
   * - R14
     - The mean follower in amp_det is a feedback amplifier with no stability figure.
     - moderate
     - None needed. The loop, broken at the follower's feedback gate by AC analysis, crosses unity near 400 Hz with 86.6 to 87.3 degrees of margin at every corner and crossing, because the mirror pole lies near 14 kHz.
     - Row follower_stability on bench stability.
   * - R15
     - The minimum-length pair falls under 1 GOhm for a device about 18.5 mV low, about one mismatch sample in four at ff_hot.
     - serious
     - The long-channel pair of R13. Its 30 mismatch samples at ff_hot lie between 308.56 and 309.85 GOhm, where the short pair spread from 0.87 to 2.33 GOhm.
     - Row bias_resistor_mismatch (30 fixed-seed samples at ff_hot).
   * - R16
     - The threshold bench drives XIN's mean at 0.45 V, where the mean follower's mirror was trimmed, while the macro's XIN mean at the trip amplitude is 0.30 to 0.41 V, which leaves about 0.7 mV of follower offset that the bench never sees.
     - moderate
     - The threshold deck takes the XIN mean from a core at code 7 in the same deck, lowered by n UT ln I0(A / n UT) at 110 mV (0.362 V at tt, 0.408 V at ss_cold, 0.299 V at ff_hot). The mirror devices are equal, because the mirror's diode side is an nfet gate voltage that tracks the XIN mean within about 20 mV at every corner, and the follower's offset is under 0.3 mV over that range.
     - Row threshold_sigma.
   * - C4
     - The crystal preset charges the motional capacitor with no charge on the pins, so the oscillation centres on a pin offset as large as the amplitude. Every preset run then starts with a jump of the XIN mean by the preset amplitude (109.8 mV at a 110 mV preset on passive loads), which the pseudo-resistor takes seconds to remove.
     - serious
     - The crystal model takes the same charge across the pins in the same microsecond, which leaves 0.06 mV on passive loads.
     - Every bench that presets the crystal (top, startup, envelope, model, mean_lag, settle_long, reset_ringing).
   * - C5
     - At the locked code the XOUT mean is held only by the balance of two saturated device currents, because the pseudo-resistor pair (610 GOhm at tt, the simulator's floor) ties it to the XIN mean only through picoampere currents. In a two-second run at code 8 at tt the XOUT mean climbed from 0.21 V to 0.66 V, then jumped to VS near 1 s, and the oscillation decayed to under 1 mV.
     - serious
     - The jump at 1 s was the crystal model's preset firing a second time (its pulse period was 1 s), not the bias. The XOUT servo (C6) holds the XOUT mean at VS / 2. In the same two-second run it reaches VS / 2 within 55 ms and stays within 3 mV of it, and the swing settles at 178.3 mV peak with 0.035% spread over the last 500 ms.
     - Bench settle_long, recorded in Long run at the locked code.
   * - C6
     - At ff_hot both codes collapsed within one dwell, because a switch p-well diode pulled XIN down and nothing lifted it.
     - serious
     - An XOUT servo into XIN, and switch p-wells on their middle node.
     - `make hold`, rows servo_stability and pin_leakage.
   * - R23
     - CI took 1329 to 2960 s on eight cores, and its runs added up to about 247 CPU minutes (threshold 122, startup 31, top 25, clk_hold 22, model 21, envelope 10). CI must land within 120 minutes on a machine with two cores, where it would not have.
     - serious
     - Each bench is sized to what its row measures, with no check eased. The threshold deck takes the core's bias from decks of its own, clocks the comparator only in its bursts, stops a failing burst at its first low decision and starts its bisection over 85 to 145 mV on the same grid. The startup deck tests the core's drive from the crystal's motional energy and ends at 2.5 ms with a 200 ns step limit. Top reads its 30 periods from 1 ms after RST_N, clk_hold counts edges over the 1 ms after RST_N, both with KLU. The model bench takes the locked current once, at its lock and at typical alone where its rows hold it, over 32 cycles. The detector's held-amplitude deck runs at the threshold deck's step limit, and the command benches' threads follow the cores.
     - .ci/run prints its wall and CPU time: 84.9 minutes of CPU and 944 s on eight cores in the run of commit c84d18e. Each bench's time a corner, and the figures before and after, are recorded in CPU time of the CI benches and Windows of the top and clk_hold benches.

Changes since the review
------------------------

Three blocks depart from the reviewed plan, for the reasons given in Design failures. The replica low-pass in amp_det is a unity-gain follower-integrator instead of series pseudo-resistor pairs, so R10's rectification term is replaced by the follower's own offset, which the threshold bench's mismatch run includes, and its stability is row follower_stability (R14). The squarer's input is held by a duty servo instead of a pseudo-resistor around its first stage, and the servo oscillates near 8.6 kHz when XIN is quiet (R11). The detector's hold nodes are lifted towards VDD during reset. These changes were reviewed together with the first cut, which gave cases R11 to R16.
