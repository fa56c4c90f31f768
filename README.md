# xo32k

xo32k is a 32.768 kHz Pierce crystal oscillator macro on SKY130 for the always-on sleep timer of a low-power SoC. A current-starved CMOS inverter in weak inversion drives an off-chip crystal between XIN and XOUT. Its starved rail (VS) is decoupled by about 170 pF, so the NMOS and PMOS transconductances add and a given gm costs half the current of a single-device Pierce. A 5-bit binary-weighted mirror DAC sets the inverter current in 15 nA steps. After reset the calibration logic starts at the top code and steps down to the lowest code whose amplitude stays above the detector threshold, adds two codes, confirms that code and locks, so the oscillator runs near twice its critical current. The specification's main figure is the supply current after calibration, at most 300 nA.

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
  |  C1 = C2 = 22 pF cap_mim_m3_1    |  detector,      reference followers,
  +----+-------------------------+---+  replica,       dual-pair StrongARM,
       | XIN                XOUT |      mean follower  SR latch
       +--- crystal, C0 ---------+                     squarer (XOUT, AC-coupled) --> CLK_OUT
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
| CLK_OUT | output | squared crystal clock, full swing into 50 fF; valid once AMP_OK is high |
| AMP_OK | output | comparator decision while calibrating, held at 1 after the lock |
| LOCKED, FAIL | output | calibration done, and no amplitude-OK at the top code after a dwell |
| CODE[4:0] | output | DAC code, for test |

The analog top level (ip/xo32k.spice) takes CODE[4:0], DET_EN and RST_N as inputs, and the testbenches close the loop through the calibration logic (rtl/xo_cal.sv), which runs in ngspice through d_cosim and Verilator.

## Results

Every figure below was printed by `signoff run signoff/xo32k.toml` in the `.ci/run` of commit a5f01e3 on a clean clone (wall time 587 s). All come from the schematic with estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout, and the envelope model is not built, so no figure comes from the model. The run ends SIGNOFF OPEN, and its open rows are listed in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| rneg_top | at least 350 kOhm | 427.7 | 402.8 | 434.2 | rneg |
| gm_top_70c | at least 6 x gm_crit at 70 C | 8.04 | 6.69 | 9.70 | rneg |
| bias_resistor | at least 1 GOhm | 182 | 639 | 1.57 | bias_resistor |
| main_tt, main | at most 100 ppm | 89.9 | 68.4 | 9.1 | top |
| startup | at most 100 ms | 1.53 | 1.81 | 1.72 | startup |
| duty, 100 mV peak | 40 to 60% | 49.6 | 49.9 | 49.4 | duty |
| duty, 600 mV peak | 40 to 60% | 50.7 | 50.0 | 49.3 | duty |
| threshold_sigma, 30 samples | at most 8 mV | 4.03 | | | threshold |
| envelope_grow at k_s + 2 | above 0% | 7.82 | 7.00 | 6.87 | envelope |
| envelope_decay at k_s + 2 | above 0% | 0.90 | 0.75 | 2.10 | envelope |
| i_locked at k_s + 2 | at most 300 nA | 155.3 | | | model |
| calibration_lock, model_agreement | | open | open | open | model |
| logic_bench, flow_route, flow_slack | | open | | | |

The top bench measures CLK_OUT over 30 periods from 3 ms after reset, while the squarer's input and the XIN and XOUT means still settle. That drift moves the CLK_OUT edges by up to about 100 ppm over such a window, so the figure at tt is a settling figure. The load-pulled frequency of the crystal with 12.5 pF is 32768.3 Hz, 10 ppm above nominal, which the top bench reads at ff_hot.

The model bench, in its transistor part, found the figures below in the same run. i_locked is the whole macro's supply current with the code held at k_s + 2 and DET_EN low. It misses the stretch goal of 150 nA at tt.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| A_th, mV peak | 111.9 | 109.8 | 115.9 |
| trip amplitude, mV peak | 110.5 | 108.0 | 115.5 |
| k_s (predicted) | 6 (6) | 7 (6) | 5 (6) |
| locked code k_s + 2 | 8 | 9 | 7 |
| supply current at that code, nA | 155.3 | 167.2 | 144.9 |

In the same run the envelope bench printed a numerical loss of the uncoupled crystal of at most 0.027% per 400 cycles, and the duty bench printed 21.1 nA for the squarer at tt at 100 mV peak.

## Use

The project needs ngspice 45 with Verilator for d_cosim, Python 3.11 with the packages in requirements.txt, and `signoff`, the sign-off command installed on the design machine. Only a run whose last line reads SIGNOFF PASS is signed off. Until every row is met, `signoff run` ends with SIGNOFF OPEN, and the open items are those in signoff/pending.

```
make        # builds the logic for d_cosim and runs the whole macro at tt (bench top)
make test   # pytest, then signoff run on each configuration in signoff/
```

`.ci/run` installs the Python packages, prints signoff/pending, runs `make test` and prints the wall time.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip | one SPICE subcircuit a block, and the analog top level xo32k.spice |
| rtl | calibration logic and its d_cosim wrapper |
| bench | ngspice testbenches, the crystal model and the logic wrapper for d_cosim |
| xo32k | measurement code and the command benches (envelope, model, startup post-processing) |
| tests | pytest tests of the measurement code, and planted faults |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design review, design failures and recorded runs outside CI |
