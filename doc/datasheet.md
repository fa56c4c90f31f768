# xo32k datasheet

xo32k is a 32.768 kHz Pierce crystal oscillator for the always-on sleep timer of a low-power SoC, on SKY130 with 1.8 V devices. A current-starved CMOS inverter in weak inversion drives an off-chip crystal between XIN and XOUT. Its starved rail VS is decoupled to VSS, so the NMOS and PMOS transconductances add and a given transconductance costs half the current of a single-device Pierce. A 5-bit binary-weighted mirror DAC sets the inverter current in steps of the 15 nA bias current. The load capacitors C1 and C2 (22 pF each, cap_mim_m3_1), the bias pseudo-resistor and a servo that holds the XOUT bias are on chip.

After reset the calibration logic holds each code for 16384 CLK cycles, starting at the top code. A source-follower peak detector beside a replica of the XIN mean, and a clocked StrongARM comparator, report whether the XIN swing stays above the amplitude at which the detector reads 60 mV above the replica (A_th, about 115 mV peak). The logic steps down to the lowest code that keeps amplitude-OK, adds two codes, confirms that code and locks. The oscillator then runs near twice its critical current instead of at a worst-case setting, and the detector and comparator are switched off. A self-biased, current-starved squarer fed from XIN makes CLK_OUT.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.8 V |
| VSS | ground | substrate and return |
| XIN, XOUT | analog | crystal pins |
| IBIAS | analog input | 15 nA drawn out of the pin by the SoC bias, into a diode-connected pfet_01v8 to VDD |
| VREF | analog input | 60 mV threshold reference against VSS, gate load only |
| CLK | input | 32.768 kHz logic clock, full swing |
| RST_N | input | asynchronous active-low reset of the calibration, which also closes the bias reset switches |
| CLK_OUT | output | squared crystal clock, full swing into 50 fF, held low until the first amplitude-OK after reset and while FAIL is set. Into a much lighter load, such as a single gate, the duty exceeds 60%. |
| AMP_OK | output | synchronised comparator decision while calibrating, held at 1 after the lock |
| LOCKED | output | calibration done, code held |
| FAIL | output | no amplitude-OK at the top code at the end of a dwell, cleared by the next passing dwell |
| CODE[4:0] | output | DAC code, for test |

RST_N must stay low for at least 1 ms after VDD and IBIAS are up, because VS needs about 0.4 ms to charge at the top code.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | 0 | 27 | 70 | C |
| IBIAS | | 15 | | nA |
| VREF | | 60 | | mV |
| CLK | | 32.768 | | kHz |
| Crystal (ABS07W motional model) | Rm 70 kOhm, Cm 3.4 fF, Lm 6.94 kH, C0 1.3 pF | | | |
| Stray across the pins, off chip | | 1.5 | | pF |
| CLK_OUT load, at which the duty row holds | | 50 | | fF |
| DC leakage into or out of XIN or XOUT | | | 100 | pA |

With C1 = C2 = 22 pF and the stray, the load capacitance is 12.5 pF, the critical transconductance is about 2.3 uS and the peak of |Rneg| is about 690 kOhm. Bias of XIN and XOUT gives what leakage at the pins does to the bias.

## Bias of XIN and XOUT

A back-to-back pair of gate-to-source-tied pfet_01v8 (w = 1 um, l = 1 um) between XIN and XOUT biases the inverter. In DC the inverter's loop fixes XIN where MN carries the DAC current, and the pair, whose channel passes only femtoamperes, cannot fix XOUT. A servo (xout_servo) therefore holds the XOUT mean at the middle of XOUT's range between VSS and VS, where both devices stay farthest from triode at the lock code's swing. A follower-integrator low-passes XOUT, and its output settles on XOUT's median with about 20 mV of 32.768 kHz ripple. Two nfet stacks divide VS in two, and an OTA compares the two and injects the difference into XIN. Current into XOUT could not do it, because MN holds XIN with microsiemens. The loop closes through the pins' C0 and stray as a Miller integrator and crosses unity between 125 and 241 Hz over codes 3, 8 and 31, with the crystal in place and open, at the three corners (servo_stability bench on commit 4af4b07). Small errors settle within a few milliseconds. A large swing needs the XIN mean to fall by n UT ln I0(A / n UT), about 0.1 V at the top code, and the OTA's range of about 0.18 nA moves that charge slowly. In a 12 ms run of the extracted core and crystal after reset at the top code, made with the netlists of the CI run of commit 7afb89d outside the benches, the low-passed XOUT rose by about 10 mV/ms and was still 69 mV under VS / 2 at tt and 3 mV under it at ff_hot 11.5 ms after the release. The reset switches across the pair and from the detector's low-pass node to XIN have their isolated p-well on their own middle node, so that no junction rectifies the swing into XIN.

| Servo figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| supply current, nA | 0.59 | 0.55 | 0.64 | schematic, operating point |
| XOUT mean against VS / 2, mV | 5.9 | 11.0 | 4.5 | extracted, pin_leakage bench (largest over codes 6 to 10 and 31) |
| XOUT move with 100 pA into or out of XIN, mV | 41.9 | 44.2 | 41.4 | extracted, pin_leakage bench (row pin_leakage) |
| current into or out of XIN that moves the XOUT mean by 100 mV, pA | 176 / 173 | 167 / 141 | 182 / 180 | extracted, pin_leakage bench at code 8 |
| phase margin, worst of codes 3, 8 and 31, crystal in place and open | 68.3 | 67.4 | 69.3 | schematic of the core's blocks, AC (row servo_stability) |

Current into XOUT moves the XOUT mean by under 0.1 mV, because the inverter absorbs it. Beyond the range in the table the OTA's output saturates at about 0.18 nA, and further leakage into XIN moves XOUT as the pair alone would.

Held for one whole dwell on the extracted core with the crystal, the lock code (k_s + 2) ends at 171.3, 158.1 and 204.3 mV peak and the top code at 376.7, 385.7 and 328.1 mV at tt, ss_cold and ff_hot, against trip amplitudes of 112.5, 111.1 and 117.2 mV (`make hold` on commit 4af4b07, record Hold for one dwell at the lock code and the top code).

## Start-up and calibration

While RST_N is low the calibration logic holds the top code (31) with the detector enabled, and transistor switches across the bias pseudo-resistors set XIN, XOUT, the replica node and the squarer's input at their operating points. After RST_N rises the crystal starts from its own noise at the top code. From a motional current of 1 nA (0.22 mV peak at XIN), growth at the small-signal rate (|Rneg| - Rm) / (2 Lm) with the rneg bench's top-code |Rneg| of 422.9, 395.6 and 431.1 kOhm needs 245, 265 and 241 ms at tt, ss_cold and ff_hot to reach the trip amplitude of 112.5, 111.1 and 117.2 mV, and the fall of gm at large swing adds to that (figures of the CI run of commit 7afb89d). The envelope model reaches amplitude-OK in 195.8, 219.8 and 178.7 ms, sooner, because its fit, made near k_s, overstates |Rneg| at the top code (Results). Whether the 300 ms stretch goal is met is therefore not shown. CLK_OUT stays low until the first synchronised amplitude-OK, so no edge is given before the crystal runs.

Each code is held for 16384 CLK cycles (0.5 s). A code keeps amplitude-OK when the synchronised comparator flag is high in every one of the dwell's last 256 cycles. The code steps down by one after every such dwell. At the first failing code the code above it is dwelt again from the decayed amplitude, and the code steps up until one keeps amplitude-OK. That code plus two is confirmed by one more dwell, then LOCKED rises, DET_EN falls while CLK is low, AMP_OK holds 1 and the code is frozen. A search from the top code takes 29 to 30 dwells, 14.5 to 15.0 s on the model. If the top code fails its dwell, FAIL is set, CLK_OUT is held low and the top code is dwelt again, and the search resumes at the first passing dwell.

The lock lands near twice the critical current. In weak inversion each code changes the steady amplitude by about 25 mV, so the 60 mV threshold leaves the locked code's amplitude between about 175 and 205 mV peak, inside the 50 to 250 mV window of the design.

## Envelope model

The model (model/xo_envelope.va, compiled by OpenVAF) is continuous in time and has four states. The first is the natural log of the XIN peak amplitude A, with

    dA/dt = A (|Rneg(A, k)| - Rm) / (2 Lm)

where |Rneg| follows Vittoz's relation with the pins' C0, C1 and C2, and the large-signal transconductance of both devices at code k is

    Gm(A, k) = k I_u (2 I1(A / n_n UT) / (A I0(A / n_n UT)) + 2 I1(A / n_p UT) / (A I0(A / n_p UT)))

The XIN mean follows its large-signal level, n_n UT ln I0(A / n_n UT) below the small-signal bias, with a first-order lag. The replica node follows the XIN mean through the mean follower. The detector's split VREP - VDET rises quickly with A and falls at the hold release rate I_b / C_h, and amplitude-OK is a smooth step of that split against its value at the comparator's trip amplitude.

The model bench fits the model at each corner from transistor runs made in the same command. The unit current I_u and a common scale of the slopes n_n UT and n_p UT (which start from the core's own bias at a doubling of the current) are fitted by least squares to the envelope change of the extracted core over 400 cycles at A_th at k_s - 1 and k_s, and at 50 and 250 mV at k_s + 2. The detector slope is fitted to the detector's split at five held amplitudes, the trip amplitude is the threshold deck's worst-phase figure on transistors, and the time constant of the XIN mean is fitted from a core run with its mean preset 30 mV high against the settled run. Two further runs near the envelope zero at k_s + 2 find the zero on transistors and are not used by the fit. The replica node's time constant (0.4 ms) is the mean follower's design value.

The code-step runs on the extracted core at tt and ss_cold, one dwell at k_s + 1 after a reset at the top code (record Code step from the reset bias against the envelope model), end 2.9% and 12.9% below the model's amplitude. Nearly all of the difference arises in the first 31 ms, while the servo brings the XOUT mean up to VS / 2 and the transistor's swing dips, which the model, with no XOUT state, does not do. From then on the two grow at the same rate within 2%. On transistors the XIN mean falls by 98 to 112 mV within 16 ms of the release, because a large step is slewed by the servo's output range, where the model's mean follows its fitted 0.80 to 0.95 ms, the servo's small-signal settling. The lag of the mean moves the amplitude by less than 1% on transistors from 23 ms after the release on and not at all in the model, so the model carries the mean and the replica node without their reaching the envelope.

## Results

Every figure below was printed by `signoff run signoff/xo32k.toml` in the `.ci/run` of commit 7afb89d on a clean clone, unless the table says otherwise. The Source column says what was simulated: "extracted" is the drawn xo_core from its layout, with the other blocks as schematics; "schematic" is the schematic with estimated wire loads; "model" is the envelope model with the calibration logic in d_cosim. Every run used fixed seeds and one ngspice thread.

| Row | Limit | tt | ss_cold | ff_hot | Source | Bench |
|---|---|---|---|---|---|---|
| rneg_top, top code | at least 350 kOhm | 422.9 | 395.6 | 431.1 | extracted, AC | rneg |
| gm_top_70c, top code at 70 C | at least 6 x gm_crit | 7.89 | 6.57 | 9.51 | extracted, AC | rneg |
| bias_resistor | at least 1 GOhm | 967 (1) | 983 (1) | 308.5 | schematic | bias_resistor |
| bias_resistor_mismatch, 30 samples | at least 1 GOhm | | | 308.6 to 309.9 | schematic | bias_resistor |
| main_tt, main (5) | at most 100 ppm | 39.7 | 24.4 | 45.2 | extracted | top |
| startup | at most 100 ms | 1.63 | 1.73 | 1.63 | extracted | startup |
| duty at 100 / 600 mV peak | 40 to 60% | 55.4 / 52.8 | 56.4 / 53.5 | 53.6 / 50.9 | schematic | duty |
| threshold_sigma, 30 samples | at most 8 mV | 3.88 | | | schematic | threshold |
| follower_stability | at least 45 deg | 87.1 | 86.6 | 87.1 | schematic, AC | stability |
| servo_stability | at least 45 deg | 68.3 | 67.4 | 69.3 | schematic, AC | servo_stability |
| pin_leakage, 100 pA into or out of either pin | at most 50 mV | 41.9 | 44.2 | 41.4 | extracted | pin_leakage |
| envelope_grow at k_s + 2, 100 mVpp | above 0% | 6.69 | 6.44 | 7.99 | extracted | envelope |
| envelope_decay at k_s + 2, 500 mVpp | above 0% | 1.38 | 1.31 | 2.30 | extracted | envelope |
| calibration_lock | at most 1 code | 0 | 0 | 0 | model | model |
| model_agreement | at most 15% | 1.58 | 1.63 | 4.57 | model against extracted | model |
| i_locked | at most 300 nA | 149.6 | (2) | (2) | extracted | model |
| i_locked_stretch | at most 150 nA | 149.6 | | | extracted | model |
| t_ok_stretch (6) | at most 300 ms | 245 or more | 265 or more | 241 or more | extracted, AC, small-signal bound | rneg, model |
| clk_hold, crystal open | 0 edges | 0 | 0 | 0 | extracted | clk_hold |
| logic_bench | 0 failures | 0 | | | RTL | logic |
| flow_route | 0 violations | 0 | | | routed logic | flow |
| flow_slack, 5% derate | at least 0 ns | 0.104 (3) | | | routed logic | flow |
| rneg_core (xo_core alone) | at least 350 kOhm (4) | 422.9 | 395.6 | 431.1 | extracted, AC | rneg |

(1) At tt and ss_cold the pair's conductance is below the simulator's minimum junction conductance (1 pS), so the figure is that floor.
(2) Held to the limit at tt only, as the specification gives it, and the model bench takes the locked current at tt alone. See Supply current for the other corners.
(3) Hold slack at the fast corner (ff, -40 C, 1.95 V). Setup slack is 9153 ns at the slow corner, because every path has most of a 30.5 us period.
(4) From `signoff run signoff/xo_core.toml` in the same CI run, which ended SIGNOFF PASS with DRC clean, LVS matched and the layout fault caught. The core measures 217 x 146.86 um (31,868 um^2).
(5) Read over 30 CLK_OUT periods from 1 ms after RST_N rises, at the top code. There XOUT swings from VSS to VS, so both inverter devices leave saturation at the ends of the swing and pull the crystal high. XIN itself reads 40.8, 25.0 and 67.6 ppm high over the same window, and the figure lies above the design's own aim of 30 ppm at tt and ff_hot.
(6) Worked out from row rneg_top and the trip amplitude of the same run, which does not print it. It is a lower bound from the top code's small-signal growth, not a start-up time. Start-up and calibration gives its figures and the model's.

The model bench's figures behind these rows, from the same run:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| A_th, mV peak (transistors) | 114.7 | 112.8 | 118.8 |
| trip amplitude, mV peak (transistors, worst phase) | 112.5 | 111.1 | 117.2 |
| k_s (predicted from the core's bias at code 6) | 6 (6) | 7 (6) | 6 (6) |
| envelope zero at k_s + 2, mV peak (extracted) | 182.2 | 185.6 | 192.1 |
| steady amplitude at k_s + 2, mV peak (model) | 185.0 | 188.6 | 183.3 |
| fitted unit current, nA | 15.06 | 13.75 | 14.50 |
| fitted slopes n_n UT / n_p UT, mV | 43.2 / 45.3 | 44.2 / 50.1 | 36.5 / 35.6 |
| rms fit residual of abs(Rneg), % of Rm | 0.2 | 0.4 | 9.1 |
| time constant of the XIN mean, ms | 0.80 | 0.95 | 0.79 |
| locked code (model) | 8 | 9 | 8 |
| time to lock from reset, s (model) | 14.50 | 15.00 | 14.50 |

![abs(Rneg) against code](rneg_code.png)

![envelope growth and decay at k_s + 2 at tt](envelope.png)

![calibration on the model](search.png)

The three plots are made by doc/plots.py from the run folder of the CI run above (build/signoff/xo32k/spec), as each plot's footer says. The dashed model curves in the envelope plot integrate the fitted |Rneg| from the extracted core's amplitude at cycle 20. The points in the |Rneg| plot are the rneg bench's AC figures on the extracted core at the top code. The fit is made at codes k_s - 1 to k_s + 2, and at the top code the fitted model overstates |Rneg| by 22 to 37% against the AC figures. The model uses the nominal C0, C1 and C2, while the drawn pins carry more capacitance, and at the top code the VS decoupling keeps less of the PMOS transconductance. Neither effect is seen near k_s. The calibration's figures come from codes near k_s.

## Phase noise (estimate from .noise)

ngspice has no periodic noise analysis and its devices are silent in transient, so the clock's phase noise is an estimate from .noise at the locked code (8), made by bench/noise.sp. The open-circuit noise voltage of the core between XIN and XOUT, with the crystal's own 4kTRm added, drives the motional branch, and Leeson's relation in its series form with the crystal's Q of 20,400 and the motional current of a 180 mV peak swing gives the core's part. The flicker corner comes from the drain noise of a core with both pins shorted for AC, at 10 Hz, 100 Hz and 32.768 kHz. The floor adds XIN's own noise over the carrier, and the squarer's edge jitter, taken as the first stage's integrated noise over its slower slew at the trip level. The motional branch is left out of the .noise run, because above critical transconductance the linearised loop with it has a pole pair in the right half plane at the oscillation frequency.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| port noise voltage, nV/sqrt(Hz) | 62.8 | 56.4 | 70.0 |
| noise factor against 4kTRm | 4.40 | 4.01 | 4.70 |
| flicker corner, kHz | 3.1 | 3.4 | 2.6 |
| core alone at 100 Hz offset, dBc/Hz | -147.1 | -148.3 | -146.1 |
| squarer jitter, ns rms an edge | 4.35 | 4.15 | 5.33 |
| L(10 Hz), dBc/Hz | -105.8 | -106.3 | -104.1 |
| L(100 Hz) and L(1 kHz), dBc/Hz | -106.1 | -106.5 | -104.3 |

The figures were printed by `make noise` on commit 7bfee13, the core with its XOUT servo (`signoff sim signoff/xo32k.toml noise --corner C`), outside CI. The squarer's jitter sets the clock's phase noise at every offset shown, about 40 dB above the core's own contribution at 100 Hz. A hand estimate of the same quantities agrees: two devices at 2qI with 120 nA each give 61 nV/sqrt(Hz) across C2, and the squarer's first-stage noise lies between sqrt(kT/C) on its 15 fF node (0.53 mV) and the 1.37 mV from .noise, which puts the floor between -114 and -106 dBc/Hz.

## Supply current

| Condition | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| locked at k_s + 2, detector off, 15 nA bias included (i_locked) | 149.6 | 162.2 | 159.9 | extracted, model bench at tt, locked-current deck at ss_cold and ff_hot |
| top code, detector and comparator on, 1.0 to 1.96 ms after reset (top bench) | 506.9 | 504.9 | 517.8 | extracted, top bench |
| core alone at the top code (rneg bench operating point) | 479.8 | 478.1 | 481.2 | extracted, rneg bench |
| XOUT servo, included in the core's figures | 0.59 | 0.55 | 0.64 | schematic, operating point |
| squarer at 100 / 600 mV peak into 50 fF (duty bench) | 14.3 / 13.0 | 12.1 / 9.7 | 24.5 / 23.2 | schematic, duty bench |

All currents are in nA. During the first dwell the DAC sits at the top code, so the macro draws about 0.5 uA. While RST_N is low the detector's hold precharge conducts against its followers, and the macro draws several microamperes. Over the search the current falls by about 15 nA a code, and after the lock the detector and comparator are off. The logic is not included, and is estimated apart from the flow's power report.

The model bench takes the locked current at tt alone. At ss_cold and ff_hot the same locked-current deck (xo32k.transistor.locked_current) was run outside the benches at the model's lock code, 9 and 8, with the cells that `signoff sim signoff/xo32k.toml model` wrote on commit 4af4b07, and the corner's header and ngspice settings of that commit's bench runs.

## Layout

![xo_core layout](xo_core_layout.png)

xo_core is drawn by layout/xo_core.py (klayout.db) and rendered by layout/render.py. It holds C1 and C2 as rows of cap_mim_m3_1 units with their bottom plates on VSS, the VS decoupling capacitor, the DAC's unit sources in a common-centroid array with dummies, the inverter, the pseudo-resistor with its reset switch, and the XOUT servo below the right half of the decoupling field. DRC is clean in KLayout and Magic, and LVS matches 175 devices and 12 ports (CI run of commit 7afb89d).
