# kinrange

kinrange is a floating-point sampling front end in IHP SG13G2 for the vibration channel of an industrial condition-monitoring chip. An R-2R ladder splits the input into four taps, four identical gain-of-8 stages turn them into channels of gain 8, 4, 2 and 1, and all four outputs are sampled on one clock edge. The channel of highest gain that stays in range is flipped onto the output by a sample-and-hold amplifier, and a 2-bit exponent goes beside it, so the chip's 10-bit converter gains 18 dB of dynamic range at 500 kS/s. The gain is chosen for every sample, with no loop to catch up after an impact. It runs from 3.0 to 3.6 V and -40 to 125 C with a 2 Vpp full scale. The architecture follows J. Piper, *Floating-Point Analog-to-Digital Converter*, doctoral thesis, Lund University, 2004, section 3.5.

```
            R/16     R-2R ladder, tap series resistors
 vin ──────/\/\──┬───────────┬───────────┬───────────┐
                 t0          t1          t2          t3        (vcm_return)
                 │           │           │           │
              [gain 8]    [gain 8]    [gain 8]    [gain 8]     two-stage Miller, rppd feedback
                 │ 8a        │ 4a        │ 2a        │ a
                 ├─cmp_hi/lo ├─cmp_hi/lo ├─cmp_hi/lo ├─cmp_hi/lo  flags at vcm ± 0.970 V
                 │           │           │           │
                ═╪═ Cs      ═╪═ Cs      ═╪═ Cs      ═╪═ Cs      1 pF, bottom plates open on phi1e
                 │           │           │           │
                 └─────┬─────┴─────┬─────┴───────────┘
                       │  flip the selected Cs (phi2 · sel)
                   [S/H amplifier] ──────────────────────── hold
 clk ─ lvl_up ─ clkgen ─ clk_sel ─ lvl_down ─ expctl (SystemVerilog) ─ exp[1:0], ovr
                                                   └─ sel[3:0] ─ lvl_up ─ swdrv
```

## 1 Ports

The table lists the pins of the top level, spice/kinrange.spice. Each clock period samples vin on the falling edge of clk. From 300 ns after that edge until the next rising edge, hold carries vcm + a 2^(3 - exp) (vin - vcm_return) with a = 32/33, beside exp and ovr, and the converter reads all three there.

| Pin | Direction | Level | Function |
|---|---|---|---|
| vin | input | vcm +/- 1 V full scale | Signal, from a source of 100 Ohm or less |
| vcm | input | 1.5 V | Quiet reference of the S/H amplifier, carries no DC current; source of 10 Ohm or less |
| vcm_return | input | 1.5 V | Return of the ladder and the feedback dividers, and the bottom plates' reference; source of 1 Ohm or less |
| vrefp, vrefn | input | 2.5 V, 0.5 V | Converter references, which also set the comparator thresholds at vcm +/- 0.970 V |
| ibias | input | 10 uA | Bias current into the bias block |
| clk | input | 1.2 V logic | 500 kHz sampling clock, sampling on the falling edge |
| rst_n | input | 1.2 V logic | Asynchronous reset of the exponent controller, asserted low. From reset until the first sample after it, the gain-1 capacitor is held and exp = 3 with ovr = 1 marks the sample as not valid |
| hold | output | vcm +/- 1 V | Held sample, loaded by the converter's 1 pF |
| exp1, exp0 | output | 1.2 V logic | Exponent, 0 for gain 8 up to 3 for gain 1 |
| ovr | output | 1.2 V logic | Input beyond full scale on the gain-1 channel |
| vdd, vddd, vss | supply | 3.3 V, 1.2 V, 0 V | Analog supply, controller supply and ground |

## 2 Results

The table gives every row of the specification and the project's own rows with the worst figure of the CI run of commit 70b4f73 on a clean clone, its corner and its status. All figures come from the schematic, simulated with the kit's devices and estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout, and signoff/pending lists each row that is not met yet with its reason. That run ended SIGNOFF FAIL on one row, settling, whose run at fast_cold stopped on a time step too small (doc/failures.rst, section 5.9).

Made by doc/results.py from the report of the CI run of commit 70b4f73 on a clean clone, 2026-12-21.

| Row | Figure | Limit | Unit | Where | Status |
|---|---|---|---|---|---|
| function_typ | 0 | at most 0 | samples | typ | met on the schematic |
| function | 1 | at most 0 | samples | slow_hot | missed on the schematic |
| held_peak | 0.96081 | at most 1 | FS/2 | slow_hot | met on the schematic |
| held_floor | 0.4821 | at least 0.45 | FS/2 | slow_hot | met on the schematic |
| gain_ratio | -0.44263 | at least -0.5, at most 0.5 | % | slow_hot, 3sigma of 30 samples | met on the schematic |
| offset | -3.6913 | at least -4, at most 4 | mV | fast_hot, 3sigma of 30 samples | met on the schematic |
| settling |  | at most 0.05 | % |  | not measured |
| skew | 0.071843 | at most 1 | ns | slow_hot | met on the schematic |
| noise | 87.084 | at most 100 | uV rms | fast_cold temp=125 | met on the schematic |
| supply_current | 0.74438 | at most 1.6 | mA | typ | met on the schematic |
| gain_stage_stability | 63.3 | at least 45 | deg | fast_cold | met on the schematic |
| sha_stability | 73.572 | at least 45 | deg | fast_hot | met on the schematic |
| model_agreement |  | at most 2 | mV |  | not measured |
| snr |  | at least 55 | dB |  | not measured (stretch) |
| offset_stretch | -3.6913 | at least -2, at most 2 | mV | fast_hot, 3sigma of 30 samples | missed on the schematic (stretch) |
| logic_bench |  | at most 0 | checks |  | not measured |
| logic_reset |  | at most 0 | outputs |  | not measured |
| flow_violations |  | at most 0 | violations |  | not measured |
| flow_setup_slack |  | at least 0 | ns |  | not measured |
| flow_hold_slack |  | at least 0 | ns |  | not measured |
| recovery | 5.9564 | at most 2 | mV | slow_hot | missed on the schematic |
| hold_drift | 0.00064076 | at most 0.5 | mV | fast_hot | met on the schematic |

The settle bench was mended in commit 5d30613. A signoff sim run of settle on that commit finished at all five corners, with a worst settling error of 0.00015 % at fast_hot. The full CI has not been run on that commit.

The frontend bench converts all 21 samples at typ and slow_cold in that run and misses one at each other corner, as the next table shows. The figures are read from the post script's log of each corner.

| Corner | Bad samples | Sample missed |
|---|---|---|
| typ | 0 | |
| slow_cold | 0 | |
| slow_hot | 1 | The sample on the ramp through the gain-8 threshold, held 25.8 mV low |
| fast_cold | 1 | +1.05 FS/2, held at 0.992 V above vcm with ovr = 0 |
| fast_hot | 1 | The sample on the ramp through the gain-8 threshold, held 12.6 mV low |

The AC benches ratio and skew now hold DC supplies and keep the comparators in evaluation, so their operating point converges at fast_cold (doc/failures.rst, section 5.6). The offset bench ran all 150 mismatch runs, with a worst of -3.69 mV at 3 sigma at fast_hot. The planted fault, a swapped input pair of every low-threshold comparator, is listed under section 4.

## 3 Simulation time

The first whole-circuit transient at typical, a signoff sim run of frontend on the schematic with a pulse clock and no step ceiling, took 945 CPU-s for 31 us, or 61 CPU-s per simulated 2 us period, against the budget of 6 CPU-s. It then stopped on a time step too small. A step ceiling of 0.5 ns kept every later run going at about 145 CPU-s per period, and the CI run of commit f4cd71f took 11365 s, more than the 7200 s that CI is given.

The whole-circuit benches now take a pwl clock, trtol = 2 and tighter absolute tolerances, with no step ceiling (doc/failures.rst, sections 5.5 and 5.8). In the CI run of commit 70b4f73, with eight runs sharing eight cores, sine93k took 2482 s to 2957 s for 80 us at the five corners and frontend 1311 s to 1564 s for 42 us. That is 62 to 74 s of wall time per period, so the budget of 6 CPU-s per period is still missed by a factor of about 11. Most of the time goes to the tens of nanoseconds after each clock edge, where the comparators, the clock generator and the controller's bridges switch.

The CI run of commit 70b4f73 on a clean clone took 6082 s, or 101 minutes, on eight cores, against the 7200 s that CI is given and the 30 minutes it aims at. Its spec check took 4782 s. The frontend runs came first, and sine93k at the two fast corners could start only once they had freed their cores. The planted fault then ran frontend at typical once more, alone, in 1228 s. The supply run was the last to finish in that spec check, and commit 5e8bb0f halved it.

## 4 Sign-off

kinrange needs the `signoff` command, which judges what the project builds: it runs the benches at every corner and mismatch sample, holds each figure to the locked limits in signoff/kinrange.limits.toml, and plants the faults listed in signoff/kinrange.toml. Only SIGNOFF PASS on its last line is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending with its reason. The CI run of commit 70b4f73 ended SIGNOFF FAIL on the settling row alone, and no later commit has had a full CI run, so kinrange is not signed off.

The planted fault, a swapped input pair of every low-threshold comparator (tests/faults/swapped_low_comparator.patch), was caught in the CI run of commit 70b4f73, with function_typ at 20 bad samples of 21.

## 5 Building and checking

The table lists the make targets. Each one installs the Python packages it uses into build/venv on a fresh machine.

| Target | Does |
|---|---|
| `make` | Builds the Python environment, the gm/ID tables (build/gmid) and the controller for d_cosim (build/expctl.vvp) |
| `make size` | Prints the sizes of every block from the gm/ID tables and the first-moment delays |
| `make demo` | Runs the whole front end at typical on the 93 kHz record and prints each held sample and exponent |
| `make unit` | Runs the unit tests of the measurement scripts in post/ and of doc/results.py |
| `make test` | The check that CI runs: `make`, the unit tests, `signoff run signoff/kinrange.toml`, then the open items |

`.ci/run` installs the Debian packages it needs where they are missing and runs `make test`. The tools of the machine image (ngspice 45, Icarus Verilog 13, the IHP SG13G2 PDK under PDK_ROOT and signoff) are taken as installed.

## 6 Sources

The repository holds the following.

| Folder | Contents |
|---|---|
| spice/ | One SPICE subcircuit per leaf block, and the parents channel, sha and kinrange that only wire leaves |
| rtl/ | expctl.sv, the exponent controller in SystemVerilog |
| gmid/ | The gm/ID sweep of the 3.3 V devices and one sizing script per block |
| benches/ | One ngspice deck per row, with the harness and core fixtures they include |
| post/ | Measurement scripts that turn bench records into figures |
| tests/ | Unit tests of the measurement scripts, their cases, and the planted faults |
| signoff/ | The locked limits, the project's configuration and the open items |
| doc/ | The design review of the plan, the log of design failures and the generator of the results table |
