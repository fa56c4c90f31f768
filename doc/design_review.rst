Design review
=============

The plan was reviewed before design by working concrete cases through it: headroom, range, stability and start-up at the worst corner with real loads, the calibration sequences, and the CPU time of the longest runs. Every finding that could be shown was fixed in the plan, and no limit of the specification was eased. A later review of the plan added cases C1 to C3, each checked by the shortest run that could show it. The table gives each case, its severity, the fix or the reason for none, and the test or run that covers it. A cover marked *pending* has its own row in signoff/pending until that part is built.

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
     - The core's pair is sized near the bottom of its range (1.57 GOhm at ff_hot). The replica low-pass settles within a quarter dwell. The envelope model carries the XIN mean and the replica node as slow states.
     - Row bias_resistor. Row calibration_lock and the recorded code-step runs at tt and ss_cold (*pending*).
   * - R4
     - An unstarved output inverter driven by a nanoamp stage draws 110 to 240 nA of crowbar current, which takes the locked total to 285 to 390 nA.
     - serious
     - Every squarer stage is current-starved, with the output legs mirrored from VBP and sized for equal edges into 50 fF.
     - Row duty. The duty bench prints the squarer's mean supply current, and row i_locked takes the whole macro's current.
   * - R5
     - After a normal lock the last dwell failed, DET_EN stops the comparator clock, and AMP_OK stays at the latched 0 while LOCKED is 1.
     - serious
     - The lock code is confirmed by one more dwell with DET_EN high and stepped up if it fails. DET_EN then falls while CLK is low, and AMP_OK is held at 1 once LOCKED is set.
     - Row main on the top bench. Row logic_bench with a check of AMP_OK when DET_EN falls (*pending*).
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
     - The STEP_UP state of the calibration logic. Row calibration_lock and the logic bench with a slowly moving amplitude (*pending*).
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
     - None. At four release phases at tt, ss_cold and ff_hot the oscillation kept running. The worst phase leaves the XOUT mean near VS, where the PMOS is in triode, and the envelope stalls for some ms before it grows again, as recorded in Reset while the crystal rings.
     - Bench reset_ringing, which prints the least growth over the four phases.
   * - C2
     - At ss_cold the XIN mean lags the code steps of the search, because the pseudo-resistor slews only a few mV/s, so the NMOS is too strong near k_s and the search can stop one or two codes high. A code-step run from the previous code's settled state misses it.
     - serious
     - The recorded code-step runs start from the reset bias, and the envelope model keeps its slow states whatever those runs show.
     - Row calibration_lock and the recorded code-step runs (*pending*).
   * - C3
     - With a dead core the crystal alone stays above the amplitude threshold for tens of ms from a preset near the threshold, and for hundreds of ms from a preset near the top-code amplitude, so rows main and startup could pass with no drive.
     - serious
     - The top bench presets the crystal at 200 mV peak, well below the top-code amplitude, the startup bench at 150 mV, and both decks print their figure only when the XIN swing grows between an early and a late window after reset.
     - Rows main_tt, main and startup.

Changes since the review
------------------------

Three blocks depart from the reviewed plan, for the reasons given in Design failures. The replica low-pass in amp_det is a unity-gain follower-integrator instead of series pseudo-resistor pairs, so R10's rectification term is replaced by the follower's own offset, which the threshold bench's mismatch run includes. The squarer's input is held by a duty servo instead of a pseudo-resistor around its first stage, and the servo oscillates near 10 kHz when XOUT is quiet. The detector's hold nodes are lifted towards VDD during reset. These changes have not had a review of their own, which is listed in signoff/pending.
