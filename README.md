# xo32k

xo32k is a 32.768 kHz Pierce crystal oscillator macro on SKY130 for the always-on sleep timer of a low-power SoC. A current-starved CMOS inverter in weak inversion drives an off-chip crystal between XIN and XOUT. Its starved rail (VS) is decoupled by about 170 pF, so the NMOS and PMOS transconductances add and a given gm costs half the current of a single-device Pierce. A 5-bit binary-weighted mirror DAC sets the inverter current in 15 nA steps. A back-to-back pseudo-resistor pair biases XIN, and a servo holds the XOUT mean at the middle of VSS to VS by injecting current into XIN. After reset the calibration logic starts at the top code and steps down to the lowest code whose amplitude stays above the detector threshold, adds two codes, confirms that code and locks, so the oscillator runs near twice its critical current. The specification's main figure is the supply current after calibration, at most 300 nA.

## Block diagram

```
              IBIAS (15 nA out)     VREF (60 mV)    CLK (32.768 kHz)   RST_N
                   |                     |              |   |            |
  +----------------v-----------------+   |              |   +--> xo_cal (SystemVerilog)
  | xo_core                          |   |              |        | CODE[4:0]  DET_EN
  |  dac5: VBP diode, 31 unit sources|<--+--------------+--------+ LOCKED FAIL AMP_OK
  |        VS decoupled by 170 pF    |   |              |
  |  pierce_inv: MP (well on VS), MN |   v              v
  |  pseudores with reset switch     |  amp_det -----> amp_cmp -----> raw AMP_OK --> xo_cal
  |  xout_servo: XOUT mean to VS / 2 |
  |  C1 = C2 = 22 pF cap_mim_m3_1    |  detector,      reference followers,
  +----+-------------------------+---+  replica,       dual-pair StrongARM,
       | XIN                XOUT |      mean follower  SR latch
       +--- crystal, C0 ---------+                     squarer (XIN, AC-coupled) --> CLK_OUT
            1.5 pF stray (off chip)
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.8 V, 1.62 to 1.98 V |
| VSS | ground | substrate and return |
| XIN, XOUT | analog | crystal pins |
| IBIAS | analog input | 15 nA drawn out of the pin by the SoC bias, into a diode-connected pfet_01v8 to VDD |
| VREF | analog input | 60 mV threshold reference against VSS, gate load only |
| CLK | input | 32.768 kHz logic clock, full swing |
| RST_N | input | active-low reset of the calibration, which also closes the bias reset switches; hold it low for at least 1 ms after VDD and IBIAS are up, because VS needs about 0.4 ms to charge |
| CLK_OUT | output | squared crystal clock, full swing into 50 fF, held low until the first amplitude-OK after reset and while FAIL is set. Into a much lighter load, such as a single gate, the duty exceeds 60%. |
| AMP_OK | output | comparator decision while calibrating, held at 1 after the lock |
| LOCKED, FAIL | output | calibration done, and no amplitude-OK at the top code after a dwell |
| CODE[4:0] | output | DAC code, for test |

The analog top level (ip/xo32k.spice) takes CODE[4:0], DET_EN and RST_N as inputs, and the testbenches close the loop through the calibration logic (rtl/xo_cal.sv), which runs in ngspice through d_cosim and Verilator.

## Results

The figures below were printed by `signoff run signoff/xo32k.toml` in the `.ci/run` of commit 7afb89d on a clean clone with an empty HOME. xo_core is simulated from its extracted layout, the other blocks from their schematics with estimated wire loads, and the calibration rows from the envelope model with the logic in d_cosim. The run ended SIGNOFF PASS for xo32k and for xo_core, and took 1303 s of wall time and 110.6 minutes of CPU on eight cores, with other simulations sharing the machine for part of it. The xo32k datasheet gives every row with its source, the model's fit, the supply currents, the phase-noise estimate and the plots.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| rneg_top | at least 350 kOhm | 422.9 | 395.6 | 431.1 |
| gm_top_70c | at least 6 x gm_crit | 7.89 | 6.57 | 9.51 |
| main_tt, main | at most 100 ppm | 39.7 | 24.4 | 45.2 |
| startup | at most 100 ms | 1.63 | 1.73 | 1.63 |
| duty, 100 / 600 mV peak | 40 to 60% | 55.4 / 52.8 | 56.4 / 53.5 | 53.6 / 50.9 |
| threshold_sigma, 30 samples | at most 8 mV | 3.88 | | |
| servo_stability | at least 45 deg | 68.3 | 67.4 | 69.3 |
| pin_leakage, 100 pA into or out of a pin | at most 50 mV | 41.9 | 44.2 | 41.4 |
| envelope_grow / envelope_decay at k_s + 2 | above 0% | 6.69 / 1.38 | 6.44 / 1.31 | 7.99 / 2.30 |
| calibration_lock (model) | at most 1 code | 0 | 0 | 0 |
| model_agreement | at most 15% | 1.58 | 1.63 | 4.57 |
| i_locked | at most 300 nA (stretch 150) | 149.6 | | |
| t_ok_stretch, small-signal bound | at most 300 ms | 245 or more | 265 or more | 241 or more |
| clk_hold, crystal open | 0 edges | 0 | 0 | 0 |
| logic_bench, flow_route | 0 | 0, 0 | | |
| flow_slack | at least 0 ns | 0.104 | | |

Row main is read over 30 CLK_OUT periods from 1 ms after RST_N rises, at the top code. There XOUT swings from VSS to VS, so both inverter devices leave saturation at the ends of the swing and pull the crystal high (XIN itself reads 40.8, 25.0 and 67.6 ppm high over the same window), and the figure lies above the design's own aim of 30 ppm at tt and ff_hot. The core held for a whole dwell at the lock code and at the top code keeps its swing at every corner (`make hold`, record Hold for one dwell at the lock code and the top code).

For row t_ok_stretch the run prints the envelope model's 195.8, 219.8 and 178.7 ms. The table gives in their place the time that growth at the small-signal rate (|Rneg| - Rm) / (2 Lm), with row rneg_top's figures, needs from a 1 nA motional current to the trip amplitude, so the start-up takes at least that long. The model is sooner because its fit overstates |Rneg| at the top code, and whether the 300 ms stretch goal is met is not shown.

The planted faults are a DAC polarity slip drawn in both the schematic and the layout (caught by gm_top_70c), a narrow input device in the comparator (the model's search locks two codes high at every corner), a lock offset of one code in the logic (caught by the logic testbench) and an open MIM row in the core's layout (caught by LVS in signoff/xo_core.toml).

## Use

The project needs ngspice 45 with Verilator for d_cosim, OpenVAF for the envelope model, Icarus Verilog for the logic testbenches, the OpenROAD flow scripts in $FLOW_HOME with the sky130hd platform, KLayout, Magic and Netgen for the drawn core, Python 3.11 with the packages in requirements.txt, and `signoff`, the sign-off command installed on the design machine. Only a run whose last line reads SIGNOFF PASS is signed off. Until every row is met, `signoff run` ends with SIGNOFF OPEN, and the open items are those in signoff/pending.

```
make        # builds the logic for d_cosim, the envelope model and the drawn core, then runs bench top at tt
make test   # pytest, then signoff run on each configuration in signoff/
```

`.ci/run` installs the Python packages, checks that the machine's tools are on the path, prints signoff/pending, runs `make test` and prints the wall time and the CPU time of every process it started. CI must land within 120 minutes on a machine with two cores, so the whole run is held to at most 130 minutes of CPU. Each bench's CPU time a corner is in the record CPU time of the CI benches. Runs outside CI are make targets (hold, crossings, threshold-300, settle-long, mean-lag, code-step, reset-ringing, noise), recorded in doc/records.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip | one SPICE subcircuit a block, and the analog top level xo32k.spice |
| rtl | calibration logic and its d_cosim wrapper |
| model | the envelope model in Verilog-A |
| layout | the klayout.db script that draws xo_core, and its renderer |
| flow | the OpenROAD flow settings, constraints and timing script of the logic |
| bench | ngspice testbenches and the templates of the command benches, the crystal model, the logic wrapper for d_cosim, and the logic's SystemVerilog testbenches |
| xo32k | measurement code, the fit, and the command benches (threshold, envelope, model, logic, flow, startup post-processing) |
| tests | pytest tests of the measurement code, and in tests/cases the test inputs written for the project (the planted faults); nothing is taken from elsewhere, so there is no tests/fixtures |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | datasheet and its plots with their generator, design review, design failures and recorded runs outside CI |
