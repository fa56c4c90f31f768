# Design failures

Each entry is a failure met while the macro was designed, with its cause and the fix that was taken. Figures in these notes come from exploratory block decks at tt, ss_cold and ff_hot that were not kept, unless a bench is named.

## Crystal preset dragged the XIN bias

An initial condition on the motional nodes was used to start envelope runs at a given amplitude. The operating point then held those nodes, and through Lm and Rm at DC it pulled XIN away from its bias point. The preset is now a 1 us current pulse across Cm, which leaves the motional capacitor charged as at the wanted amplitude and needs no initial condition on the crystal.

## Calibration logic ignored a reset held from time zero

In d_cosim, a reset that is low from the first time point gave the Verilator model no falling edge, so the asynchronous reset never acted and the outputs stayed unknown. The model is built with `--x-initial-edge`, so that a reset low at time zero acts as it does in silicon.

## Pseudo-resistor far above its range

A long-channel gate-to-source-tied pfet_01v8 leaks so little that the pair measured hundreds of GOhm at ff_hot, and the XIN mean could not follow a code step within a dwell. The first cut therefore used minimum-length devices (w = 1 um, l = 0.18 um), which gave 1.57 GOhm at ff_hot, at the bottom of the intended 1 to 2 GOhm. That pair failed under mismatch (next entry).

## Short pseudo-resistor pair failed under mismatch

The minimum-length pair leaks through the short channel's threshold roll-off, so its current follows every millivolt of threshold mismatch, and 30 mismatch samples at ff_hot spread from 0.87 to 2.33 GOhm. The pair is now w = 1 um, l = 1 um. At that length the channel leaks only femtoamperes, and the drain junctions and the open reset switch set the conductance at 86.4 GOhm at ff_hot, with samples from 86.36 to 86.44 GOhm. A wider pair lowers it only through junction area (11.7 GOhm at w = 100 um, 3.0 GOhm at w = 400 um), while tt and ss_cold stay at the simulator's minimum junction conductance near 610 and 660 GOhm at every width. The XIN mean still follows a step down within milliseconds, through the diode that the switch's p-well on XIN forms with XOUT (recorded in XIN mean lag after a code step).

## Reset switch leaked out of XIN

With the bulk of the nfet reset switch on VSS, the simulator's minimum junction conductance from each source and drain to bulk drew picoamperes out of XIN, more than the open pseudo-resistor can return at tt and ss_cold. Each switch device sits in an isolated p-well tied to XIN.

## Replica low-pass of pseudo-resistor pairs

Three series pseudo-resistor pairs with a capacitor on each node could not meet both of their limits. One pair measured 229 GOhm at tt, 1.8 TOhm at ss_cold and 2.0 GOhm at ff_hot, a spread of 900 rather than the hundred that was planned. With 5 fF a node the 32.768 kHz ripple at ff_hot was 3.8 mV against 1 mV, and with 20 fF the settling after a 25 mV step at ss_cold took 646 ms against 125 ms. The low-pass is now a unity-gain follower-integrator: a weak-inversion pfet pair with a 2.5 nA tail and an nfet mirror load drives 14 pF, which gives 0.37 ms at tt, 0.43 mV of ripple and 1.2 ms to settle within 1 mV.

## Detector follower length

Followers of l = 2 and l = 4 um gave only 44 to 51 mV between replica and detector at 110 mV peak, because the slope factor n rises with channel length (1.65 at l = 4 um). The followers are l = 1 um, where n is about 1.35 and the 60 mV crossing falls at 113 mV peak at tt.

## Narrow mirror fractions

Narrow pfet mirrors from the w = 4 um, l = 8 um bias diode carry far more than their W/L suggests (w = 1 um, l = 8 um gave 11.5 nA instead of 3.75 nA, and w = 0.5 um, l = 16 um gave 6.1 nA), because of narrow-width effects. Fractions of the bias current are made by series stacks of whole units.

## Mean follower pulled low by its wells

With the wells of the mean follower's input pair on the tail node, the gate-to-well capacitance coupled the XIN swing into the tail and the low-pass node sat 8.4 mV low. The wells are tied to VDD.

## Squarer self-bias through a pseudo-resistor

A pseudo-resistor from the squarer's input to its first-stage output pulled the long-term duty towards 60%, because at tt and ss it is set by the simulator's minimum conductance and at ff_hot it carries 40 to 235 pA with strong drain-induced barrier lowering. A replica trip point with a reset clamp failed too: the reset freezes the input at whatever phase XOUT has at release, which gave 25 to 28% duty at 100 mV peak for tens of ms. The input is now held by a duty servo, a 1.3 nA charge pump switched by CLK_OUT into the input node behind a 1 pF coupling capacitor, which settles where the duty is 50%. The pump's down limiter is l = 9.5 um against l = 8 um on its diode, because an equal-geometry pump gave 60 to 68% duty. With XOUT quiet the servo loop oscillates near 10 kHz, which is listed as open.

## Detector too slow after reset

The hold nodes VDET and VREP are charged by the 0.73 nA follower bias into 18 pF, so after a power-up they took over 10 ms to reach their level, and the top bench saw no amplitude-OK in its 5.5 ms. Two long pfet switches lift both hold nodes towards VDD while RST_N is low, so that at release the followers pull them down within a few ms.

## Reset released before the core was biased

The top bench first released RST_N 100 us after power-up. C_dec takes about 0.4 ms to charge to VS at the top code, so at release XIN still sat far below its bias. XOUT then rose to VS, the PMOS went into triode, and the envelope did not grow. The decks now hold RST_N low for 1 ms, and the port table gives that as a requirement.

## Floating nodes in the disabled comparator bias

With DET_EN low the comparator's tail bias is pulled to VSS, which turns off every device of its three-high diode stack, and the two inner nodes were left floating. At ff_hot ngspice let one of them run away from VSS, growing about twofold every 100 us, and the time step fell until the locked-current run of the model bench, 3.5 ms long, did not finish in over 25 minutes where it takes half a minute at tt. Two nfets now hold the inner nodes at VSS while DET_EN is low, and the same run takes 33 s.

## Crystal preset lifted the XIN mean

The 1 us preset pulse across Cm leaves the motional capacitor charged with no charge on the pins, so the oscillation centres on a pin offset as large as its amplitude. On passive 22 pF loads the XIN mean rose by 109.8 mV at a 110 mV preset and XOUT fell by as much, and every preset run began with a bias transient of that size. The crystal model now takes the same charge across the pins in the same microsecond, which leaves 0.06 mV.

## Magic counted the MIM coupling twice

A full metal4 sheet over each MIM field was read by Magic's extraction as metal4-to-metal3 coupling on top of the MIM device, so XIN and XOUT each gained 1.0 pF of wiring to VSS. The top plates are joined by metal4 strips over the via3 rows only, which gives 0.29 pF a side.

## Layout rule slips in the first drawing

The first drawing of xo_core failed DRC in three places. A DAC row pitch of 5.3 um put an n-tap 0.20 um from the row below (difftap.3), so the pitch is 5.4 um. The deep n-well spacing was measured from the wrong edge of the XOUT well (nwell.7). The reset switch's gates stopped 0.04 um short of their poly bar (poly.2).

## Mean follower trimmed for the wrong input level

The mean follower's output mirror device was 2.3% narrower to cancel the drain-voltage difference of its two sides with XIN at 0.45 V, the level that the threshold bench drove. In the macro the XIN mean at the trip amplitude is 0.36 V at tt, 0.41 V at ss_cold and 0.30 V at ff_hot, where the trim left about 0.7 mV of offset at every corner. The mirror's diode side sits at an nfet gate voltage close to the Pierce nfet's, 0.34, 0.40 and 0.28 V, so it tracks the XIN mean over the corners. The mirror devices are now equal, which leaves under 0.3 mV, and the input pair is l = 2 um for loop gain. The threshold bench drives XIN at the core's own mean at each corner.

## Count of CLK_OUT edges lost to a redirect

The first clk_hold deck compared vectors with `>` inside `let`, which ngspice's control language reads as an output redirect, so it wrote files named after the operands and printed a fraction of an edge. The comparisons use `gt`.

## Oscillation lost at the locked code after one second

In a two-second run of the extracted core at code 8 at tt, the XOUT mean climbed from 0.21 V to 0.66 V over the first second and then jumped to VS, which left the PMOS in triode and let the oscillation decay (Long run at the locked code). The pseudo-resistor pair conducts so little at tt that it does not hold the XOUT mean to the XIN mean within the envelope's time scale, so the XOUT mean is set by the balance of two saturated currents and drifts with picoampere differences. The collapse itself turned out to be a repeated crystal preset (see Crystal preset fired again after one second), and the run now settles, but the XOUT mean still settles close to VS.

## Squarer free-running and drifting with amplitude

With XIN quiet, the squarer's duty servo ramped its input until the output flipped and then reversed, so CLK_OUT toggled near 8.6 kHz with no crystal (89 edges in 5 ms at tt on bench clk_hold). Its starved first stage needed its input to move a few n UT before its current switched, so its delay fell as the amplitude grew and CLK_OUT read 46 to 90 ppm high on the top bench. The squarer is now fed from XIN through 75 fF into an unstarved-nfet first stage whose edge hardly moves with amplitude, CLK_EN from the logic is retimed by a master-slave latch pair clocked by the squarer's own stages and gates the output stage, and the squarer draws 14.3 nA at tt instead of 21.1 nA.

## Model search slowed by its clock source

The first model deck fed CLK to the logic from a pulse source through an adc_bridge, like the transistor decks. Each pulse puts four breakpoints in every cycle, and ngspice restarts with a small step after each, so a 16 s search took 21 million time points and 11 minutes. The clock is now made in the event domain by a d_osc, which sets no analog breakpoints. The same search locked at the same code at the same time (14.501 s at tt) in under a second.

## XIN mean modelled as slew-limited

The envelope model first moved the XIN mean at the pseudo-resistor's saturated current into the pin capacitance, about 6 mV/s at tt. The recorded code step at ss_cold (XIN mean lag after a code step) shows the mean 50 mV off at 8 ms and within 9 mV of its large-signal level by 31 ms, far faster than the pair can carry. The mean moves with XOUT through C0 and the gate capacitances, not through the pair alone. The model now takes a first-order lag towards n UT ln I0(A / n UT) below the small-signal bias, with a time constant fitted from a core run whose mean is preset 30 mV high against the settled run.

## DAC fault lost behind the extracted core

Once xo_core was simulated from its layout, the planted DAC polarity slip, which edited only the schematic, no longer reached the rneg bench, and the fault went uncaught. The slip is now made in both the schematic and the layout script (the MSB switch gated from D4 instead of D4B), and the fault rebuilds the layout before the bench runs. LVS still matches, as it should for a slip drawn in both views, and gm_top_70c falls to 3.5 to 5.0 times gm_crit.

## Comparator faults that the search absorbed

The first model fault swapped the gates of the two reference followers in amp_cmp, so that pair B saw -VREF and amplitude-OK was flagged at any amplitude. The threshold deck then read the bottom of its search range (80.5 mV with the old 80 to 160 mV range, 10.6 mV after it was widened), and the search on the model still locked at k_s + 2 at tt. With the trip at 10.6 mV the search stepped down to code 1, where the swing decayed below the trip, then stepped up from a few millivolts until code 6 grew past the trip within one dwell, and locked two codes above that. A tail B stack drawn at twice its width raised the threshold beyond 250 mV, so the deck found no trip at all. The planted fault is now the VREP input device of pair A drawn at w = 1 um, which raises the trip amplitude to 159.8, 156.1 and 169.2 mV at tt, ss_cold and ff_hot and makes the search lock two codes high at every corner. The threshold deck searches 10 to 250 mV in nine steps and prints no threshold when amp_ok never flips in that range.

## Crystal preset fired again after one second

The crystal model's preset and balancing current pulses had a period of 1 s, so in the two-second run at the locked code the 150 mV preset fired again at 1.001 s at an arbitrary phase of the running swing. That second kick, not the bias, was what threw XOUT to VS and let the oscillation decay (Long run at the locked code). Every other bench ends well before 1 s. The pulse period is now 1000 s, and the two-second run settles at 155.4 mV peak with 0.40% spread over its last 500 ms. Lowering the simulator's minimum junction conductance to 1e-15 S did not change the collapse, and as a global option it breaks the operating point of the rneg bench, so it was not adopted.

## Start-up figure missing at ss_cold in one CI run

One `.ci/run` of commit 57cc092 on another machine printed growth but no ready_ms for the startup bench at ss_cold, so the startup post-processing found the XIN envelope no larger at 5.5 to 6 ms than at 1.5 to 2 ms. The same commit passed `.ci/run` here, and thirteen runs of the same ss_cold deck here all gave growth = 1.0757 (the two made through `signoff sim` also printed ready_ms = 1.6301). Besides the unchanged deck, they ran with gmin at 1e-13, with reltol at 8e-5, with a 40 ns step limit, with the kick, the clock phase or the supply ramp moved by a few microseconds, from a long path, with an empty environment, and with glibc's AVX2 and FMA code paths turned off. The cause was not found. The startup deck now also prints the DAC code at both envelope windows (code_early, code_late) and the post-processing prints both envelope amplitudes, and `.ci/run` prints those figures of every corner when the check fails, so that a repeat shows which part of the start-up went wrong.

Comparing two windows of a nearly settled envelope was fragile, and it was what made the run 6 ms long. The startup bench now reads the drive ratio 1 + (Lm / Rm) d ln E / dt from the crystal's mean motional energy E over eight cycles at 1.10 to 1.35 ms and at 1.70 to 1.95 ms, and prints ready_ms only when the drive exceeds 1. At ss_cold, where the old envelope grew by 7.6%, the drive reads 3.4, while a copy of the deck with the core's DAC held at code 0 reads 0.003 at tt and 0.001 at ss_cold and prints no ready_ms. The run now ends at 2.5 ms.

## Crossed reset-switch wells (attempt 1 at the XOUT mean, not adopted)

Both reset switch devices sit in one isolated p-well tied to XIN, so the well is a diode from XIN to the n+ diffusion on XOUT. At the swing's peaks, with XIN high and XOUT low, it conducts picoamperes one way, more than the open pair returns, which is a likely part of what pumps the XOUT mean above the XIN mean in the long run at the locked code (C5). The first attempt put the two devices in two isolated p-wells in one deep n-well, the XIN-to-T device on XOUT and the T-to-XOUT device on XIN, so that the wells are diodes in both directions. The change, xsw1's bulk on XOUT in a second isolated p-well of the same deep n-well, was made on a side branch and not merged.

Bench settle_long was cut to 0.5 s and run at code 8 with `signoff sim signoff/xo32k.toml settle_long --schematic` at tt and ss_cold, on commit b8eecf6 and on the same tree with the wells crossed. At 455 ms the XOUT mean read 484.6 mV against an XIN mean of 313.2 mV at tt with one well, and 314.5 against 316.1 mV with the crossed wells (445.3 against 386.6 mV, and 375.7 against 387.6 mV at ss_cold). The same cut run on the extracted core with the wells crossed read, at tt, 320.2 against 321.3 mV. The whole two-second run (`signoff sim signoff/xo32k.toml settle_long --corner tt`) on the extracted core with the wells crossed settled at 178.6 mV peak with 0.03% spread over its last 500 ms, where one well settles at 155.4 mV, and at 1955 ms the XOUT mean read 318.2 mV against an XIN mean of 316.2 mV, where one well leaves it at 673.8 mV. So the crossed wells hold the XOUT mean to the XIN mean, and the locked code's amplitude settles within 2% of the 182.2 mV envelope zero of the 400-cycle runs.

The `.ci/run` of that branch on a clean clone ended SIGNOFF FAIL on row main at ff_hot. On the top bench at the top code the XIN envelope stayed at about 186 mV peak from 1.5 to 5 ms (growth 0.996), so no frequency was printed, and XIN ran 72.5 ppm high. At tt the frequency error rose from 14.6 to 38.6 ppm. At ff_hot the envelope zero at k_s + 2 fell from 205.4 to 187.3 mV, envelope_decay rose from 1.54% to 3.36%, the model's fit residual rose from 4.1% to 16.4% of Rm and model_agreement from 4.73% to 9.74%, and bias_resistor fell from 86.4 to 69.0 GOhm. The other rows were met, and those that moved by more than 1% were bias_resistor at tt and ss_cold (316.6 and 331.1 GOhm, the simulator's floor with two more junction paths, against 610.1 and 662.2), envelope_decay at tt and ss_cold (1.59% and 1.37% against 1.95% and 1.76%), model_agreement at tt and ss_cold (0.33% and 1.03% against 3.82% and 2.60%) and t_ok_stretch (192.8, 214.9 and 173.8 ms against 190.8, 212.8 and 180.7). The top bench was then run at ff_hot and tt with its measures extended by hand (not committed) to print the extremes of XOUT and of XIN - XOUT and the mean of VS over 4 to 5 ms. At the top code XOUT swings nearly rail to rail. With one well on XIN, at ff_hot, the XOUT mean sits at 0.61 V against an XIN mean of 0.29 V, XOUT spans 0.10 to 0.86 V under a VS of 0.86 V, and XIN - XOUT spans -0.79 to +0.35 V, so the one-way junction has pumped the XOUT mean up until it conducts only at +0.35 V. With the wells crossed the two means are equal (0.39 and 0.40 V), XOUT reaches 0 V, so the NMOS leaves saturation at the bottom of the swing, and XIN - XOUT spans -0.60 to +0.59 V, where both junctions conduct. A third variant on the schematic, both devices in one p-well tied to their middle node, left the XOUT mean 123 mV (tt) and 23 mV (ff_hot) below the XIN mean, XOUT again reached 0 V, and the frequency errors were 40.8 and 67.0 ppm, against 26.6 ppm for one well on XIN on the schematic at ff_hot. So at the top code the swing is clipped at XOUT, and where the XOUT mean sits sets the clipping and the frequency pull. The junction that pumps the XOUT mean up helps the top code and harms the locked code. The envelope model has no term for the clipping, so a fix must either keep the top code's XOUT swing inside both devices' saturation or be carried into the model and the top bench.

## Threshold deck cuts that moved the figure

The threshold deck cost 4 to 5 CPU minutes a mismatch sample, 122 minutes for the row's 30 samples. Three cuts were adopted. Each bisection step now has a clock source of its own that pulses only in its burst, so that no clock breakpoints fall in the settling periods, and a burst's clock stops after its first low decision. VDET then settles about 0.02 mV higher than before, and 11 of 30 mismatch samples at tt and the nominal ss_cold trip moved by one 0.47 mV grid step (8 up, 3 down), while the sigma went from 3.96 to 4.03 mV. The core's bias was then taken from decks of its own, so that the bisection's transient no longer carries the core's 167 devices, which cut the time a Newton iteration by about a third. ngspice draws the kit's mismatch in the order in which it expands the instances, so without the core every sample draws other values for the detector and the comparator, and the 30 samples are a new fixed-seed set. Their sigma is 3.93 mV, and the nominal trips, which carry no draw, are 112.53, 111.12 and 117.21 mV at tt, ss_cold and ff_hot as with the clock change alone. Last, the bisection now starts over 85 to 145 mV on the same 0.47 mV grid, which its first three steps reached for every trip seen, and searches the whole range only when the trip lies outside. On the new set 28 of 30 samples read the same and two moved by one grid step (sigma 3.89 mV), and the nominal trips did not move. A copy of the tt deck with the first bracket moved to 130 to 190 mV, off the trip, fell back to the whole range and read 111.59 mV against 112.53 mV, two grid steps apart, because the detector arrives at each step with another history.

Four further cuts were tried at tt and not kept. Deciding the six wide steps on every fourth phase, with the high end confirmed on 16 phases afterwards, read sample 3 at 115.34 mV against 114.87 mV, because the confirmation burst followed another history than step 3 and the trip lay within tens of microvolts of that step's amplitude. A 3 us step limit in place of 1 us moved the nominal trip from 112.53 to 113.46 mV. `.option bypass=1` took more iterations and moved the comparator's input split by millivolts. Bursts of 8 phases with XIN 4096 Hz above CLK took 13% less CPU over the 30 samples, but read 0.33 mV higher on average (12 samples the same, 14 one grid step up, 4 two steps up), because the detector's trough tracking depends on the frequency and XIN moved further from the crystal's.

## Oscillation lost within one dwell at ff_hot

Bench hold showed that at ff_hot the core could not hold its swing for one dwell, at the lock code (k_s + 2) and at the top code (record Hold for one dwell at the lock code and the top code). The swing grew for tens of milliseconds, then the XOUT mean ran up to VS, MP went into triode, VS rose towards VDD and the crystal rang down, to 103.6 mV at the lock code and 87.4 mV at the top code against a trip amplitude of 117.2 mV. The pseudo-resistor pair passes only femtoamperes, because one of its devices always sits at Vgs = 0, and the only other DC path at XIN was the reset switch's isolated p-well, tied to XIN, which is a diode to the switch's n+ diffusion on XOUT. As the swing grows, MN's rectified current pulls the XOUT mean down, the diode conducts at every peak of XIN - XOUT, and it takes charge out of XIN. At 70 C on fast silicon it pulled the XIN mean below the level at which MN carries the DAC current, and nothing could lift it again. The detector's reset switch had the same diode from XIN to the replica low-pass node. None of the CI benches saw it: the envelope runs last 400 cycles from preset slow nodes, the whole-macro runs end within a few milliseconds, the long run at the locked code was made at tt alone, and the envelope model's first-order lag of the XIN mean can rise as well as fall.

The fix holds the bias in both directions. An XOUT servo (low-passed XOUT against VS / 2, by an OTA of about 0.18 nA into XIN) sets the XIN mean, and the reset switches' p-wells in the pseudo-resistor and in the detector are tied to their middle nodes, so no junction rectifies the swing into XIN. The back-to-back pfet pair stays as it was. On the extracted core the same bench then ended the lock-code dwell at 171.3, 158.1 and 204.3 mV and the top-code dwell at 376.7, 385.7 and 328.1 mV at tt, ss_cold and ff_hot, every one above its corner's trip amplitude (`make hold` on commit 4af4b07). The two-second run at the lock code at tt settled at 178.3 mV peak with the XOUT mean within 3 mV of VS / 2 (`make settle-long` on the same commit). Rows servo_stability and pin_leakage hold the servo's loop and its tolerance of leakage at the pins in CI. A copy of the hold deck with a dead core ended the dwell 103.9 mV under the trip amplitude, and a copy of the pin-leakage bench on the schematic with the servo's transconductor tail cut printed no figure.

## Servo layout rule slips

The first drawing of the XOUT servo failed DRC in three places. The upper divider stack was 41 um long in an isolated p-well with a single p-tap at one end, so the far diffusion lay more than 15 um from a tap (Magic's LU.2.1), and the tap was run along the whole stack. The two n-tap rows of the servo's well overlapped, so their contacts collided (licon.2). Two li joins, from the reset switch's p-tap to its middle node and between those two tap rows, stopped 0.03 and 0.12 um short of the tap's own li (li.3). The divider has since moved to the substrate (Isolated p-well on the servo's mid-rail node).

## Servo mid-rail reference from pfet diodes

The first mid-rail reference was two equal diode-connected pfet_01v8 in series from VS, each in its own well. At VS / 2, 0.3 to 0.6 V, a pfet_01v8 is far below threshold, and the pair carried 0.4 pA at tt, which was the simulator's junction conductance and not the channels. On silicon the well leakage at VMID would have set the reference. The divider is made of nfets, which carry 3 pA (ss_cold, VS of 0.55 V) to 4 nA (ff_hot, 0.95 V) there.

## XOUT servo over the locked-current budget

The first servo had a folded transconductor with 8-unit tails and four-device output stacks for a quarter of each side's current. It drew 2.0 nA and raised the locked current at tt from 149.0 to 150.47 nA (model bench on commit 5a12467), over the 150 nA stretch row that it had met. A plain OTA from a 32-unit tail (about 0.18 nA) gives the same transconductance and range without the fold, and with a 16-unit low-pass tail the servo draws 0.55 to 0.64 nA. The locked current is 149.59 nA in the CI run of commit 7afb89d.

## Servo loop gain lost in solver noise

The servo's stability deck first broke the loop at XOUT with the usual 1e12 H and 1e6 F from 0.1 Hz. At ff_hot ngspice's AC solution was noise (unity crossings at 1 to 2 Hz, margins of 0 or -360 degrees), and it changed when an operating point was printed first. The break is now 1e10 H and 1e-3 F from 10 Hz, the deck uses KLU, whose pivoting gives a clean solution, and it sweeps only to 10 kHz, below the crystal's resonance, where the loop runs through the oscillator itself. It prints no margin when XOUT sits more than 50 mV from VS / 2 in DC or when the loop gain does not cross unity exactly once. Copies with the transconductor's inputs swapped and with both tails cut printed no margin, and a copy with a 100-fold low-pass capacitor printed 30.3 degrees.

## Isolated p-well on the servo's mid-rail node

The upper divider stack was first drawn in an isolated p-well tied to VMID, so that both stacks matched without body effect. While VS charged after power-up, the junctions of that p-well on a picoampere node held ngspice to steps of a few nanoseconds with about 25 iterations each, and the top bench at ff_hot did not finish within 30 minutes (`make signoff` on commit 6773f60). The upper stack now sits in the substrate at eight times the width, which puts VMID within 13 mV of VS / 2 for VS of 0.55 to 1.1 V at every corner, and the top bench at ff_hot took 203 CPU seconds on the schematic.

## Datasheet claims wider than the runs

Four statements of the datasheet said more than the runs behind them. The start-up sentence took the envelope model's 179 to 220 ms from 1 nA as the circuit's, but the model's fit overstates the top code's |Rneg|. Growth at the rneg bench's AC figures of the CI run of commit 7afb89d alone needs 245, 265 and 241 ms to reach the trip amplitude, so the stretch goal is not shown. The supply paragraph gave about 0.5 uA during reset, while the top bench's netlist of the CI run of commit c2ba53b, run outside the benches to 0.95 ms with RST_N low, averaged 4.47, 1.73 and 8.18 uA at tt, ss_cold and ff_hot over its last 0.25 ms, because the detector's hold precharge conducts against the followers. The CLK_OUT load was given only as a maximum of 50 fF, while a copy of that run's duty deck with 1 fF loads read 63.7 / 61.1, 63.5 / 60.6 and 62.8 / 60.3% at 100 / 600 mV peak, because the slow rising edge into 50 fF is what brings the duty down. No tolerance of pin leakage was given at all. The datasheet now states the small-signal bound, the reset current, 50 fF as the load at which the duty row holds, and 100 pA of leakage at either pin as row pin_leakage holds it.
