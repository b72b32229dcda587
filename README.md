# kinrange

kinrange is a floating-point sampling front end in IHP SG13G2 for the vibration channel of an industrial condition-monitoring chip. An R-2R ladder splits the input into four taps, four identical gain-of-8 stages turn them into channels of gain 8, 4, 2 and 1, and all four outputs are sampled on one clock edge. The channel of highest gain that stays in range is flipped onto the output by a sample-and-hold amplifier, and a 2-bit exponent goes beside it, so the chip's 10-bit converter gains 18 dB of dynamic range at 500 kS/s. The gain is chosen for every sample, with no loop to catch up after an impact. It runs from 3.0 to 3.6 V and -40 to 125 C with a 2 Vpp full scale. The architecture follows J. Piper, *Floating-Point Analog-to-Digital Converter*, doctoral thesis, Lund University, 2004, section 3.5. The ladder, the feedback dividers and the sampling capacitors are drawn as one matched array by layout/array.py, and every bench of the front end simulates that array's extraction.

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

The table gives every row of the specification and the project's own rows with the worst figure of the CI run of commit 5faf3bf on a clean clone, its corner, its margin to the nearer limit in the row's unit, and its status. All figures come from the schematic, simulated with the kit's devices and estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout, and signoff/pending lists each row that is not met yet with its reason. That run ended SIGNOFF FAIL, because the three rows of the stopped sine93k run were not yet on signoff/pending. The next commit added them and changed no circuit, bench or option, but it has not had a full CI run of its own.

Made by doc/results.py from the report of the CI run of commit 5faf3bf on a clean clone, 2026-12-21.

| Row | Figure | Limit | Margin | Unit | Where | Status |
|---|---|---|---|---|---|---|
| function_typ | 0 | at most 0 | 0 | samples | typ | met on the schematic |
| function | 0 | at most 0 | 0 | samples | typ | met on the schematic |
| held_peak |  | at most 1 |  | FS/2 |  | not measured |
| held_floor |  | at least 0.45 |  | FS/2 |  | not measured |
| gain_ratio | -0.44347 | at least -0.5, at most 0.5 | 0.05653 | % | slow_hot, 3sigma of 30 samples | met on the schematic |
| offset | -2.275 | at least -4, at most 4 | 1.725 | mV | slow_hot, 3sigma of 30 samples | met on the schematic |
| settling | 5.7625e-05 | at most 0.05 | 0.04994 | % | fast_hot | met on the schematic |
| skew | 0.071845 | at most 1 | 0.9282 | ns | slow_hot | met on the schematic |
| noise | 87.625 | at most 100 | 12.38 | uV rms | fast_cold temp=125 | met on the schematic |
| supply_current | 0.80846 | at most 1.6 | 0.7915 | mA | typ | met on the schematic |
| gain_stage_stability | 63.715 | at least 45 | 18.72 | deg | fast_cold | met on the schematic |
| sha_stability | 68.381 | at least 45 | 23.38 | deg | fast_hot | met on the schematic |
| model_agreement |  | at most 2 |  | mV |  | not measured |
| snr |  | at least 55 |  | dB |  | not measured (stretch) |
| offset_stretch | -2.275 | at least -2, at most 2 | -0.275 | mV | slow_hot, 3sigma of 30 samples | missed on the schematic (stretch) |
| logic_bench |  | at most 0 |  | checks |  | not measured |
| logic_reset |  | at most 0 |  | outputs |  | not measured |
| flow_violations |  | at most 0 |  | violations |  | not measured |
| flow_setup_slack |  | at least 0 |  | ns |  | not measured |
| flow_hold_slack |  | at least 0 |  | ns |  | not measured |
| recovery | 0.8798 | at most 2 | 1.12 | mV | slow_hot | met on the schematic |
| hold_drift |  | at most 0.5 |  | mV |  | not measured |
| reset_hold | 0.43319 | at least 0 | 0.4332 | V | slow_cold | met on the schematic |
| reset_marks | 0 | at most 0 | 0 | samples | typ | met on the schematic |

The frontend bench converted all 21 samples at every corner in that run. Its worst sample was the one on the ramp through the gain-8 threshold at fast_hot, held 8.49 mV from its ideal against the 10 mV allowed. The hold carries a systematic error from the flip and the S/H of -2 to -5 mV at the output, which the post script prints beside each sample (doc/failures.rst, section 6.3). The sine93k run at typ stopped on a time step too small at 31.87 us, in hold, so held_peak, held_floor and hold_drift have no figure at typ and stand on signoff/pending (doc/failures.rst, section 5.12). At the other four corners they reach 0.959 FS/2 and 0.485 FS/2 at slow_hot and 0.0069 mV at fast_hot. The offset row, -2.28 mV at 3 sigma at slow_hot, misses its stretch figure of 2 mV there and meets it at typ.

The block benches also ran once at six crossings of transistors against passives, supply and temperature (sweeps/crossed.toml, `make crossed`), in signoff sim runs on the schematic of the circuits of commit 0d2eb79, before the switch and wire-load changes of commits 8adb9b8 and 5faf3bf. Every row was met at every crossing. The next table gives the worst figure of each row there.

| Row | Worst figure | Crossing |
|---|---|---|
| gain_stage_stability | 64.9 deg | ss_bcs_cold |
| sha_stability | 72.2 deg | ff_bcs_hot_low |
| skew | 0.082 ns | ff_wcs_hot_low |
| gain_ratio, nominal | -1.7e-5 % | ff_bcs_hot_low |
| offset, nominal | -0.75 mV | ff_bcs_hot_low |
| noise at 125 C | 84.6 uV | ff_bcs_hot_low |
| recovery | 0.65 mV | ff_bcs_hot_low |

At ff_wcs_hot_low the floor of the gain stage's lower clamp rises to 0.324 V, so at 0.3 V, the bottom of the swing, the loop gain of the stage falls to 19 dB. In-range samples end at vcm - 0.97 V, and from 0.35 V up the gain is normal (doc/failures.rst, section 1.7).

## 3 Simulation time

Every run is signed off at reltol 1e-4 with the KLU solver, and ngspice's other tolerances stay at their defaults (signoff/kinrange.toml). At that reltol a settle run at typ held its two samples within 0.005 mV and 0.007 mV of a run at 1e-5, under the 0.05 mV that the held value allows for the solver, while at 1e-3 one sample moved by 0.53 mV (doc/failures.rst, section 5.10). These were signoff sim runs of settle on the working tree just before commit 8adb9b8, which, with commit 5faf3bf, then added only wire loads on clock nodes.

The table gives the cost of the whole-circuit transients in the CI run of commit 5faf3bf, read from ngspice's rusage in each run's log, with about eight runs sharing eight cores.

| Bench | Corner | Periods | CPU-s | CPU-s per period | Newton iterations per accepted point |
|---|---|---|---|---|---|
| frontend | typ | 21 | 827 | 39.4 | 4.96 |
| frontend | slow_cold | 21 | 827 | 39.4 | 4.97 |
| frontend | slow_hot | 21 | 757 | 36.1 | 4.93 |
| frontend | fast_cold | 21 | 856 | 40.8 | 4.98 |
| frontend | fast_hot | 21 | 775 | 36.9 | 4.91 |
| sine93k | typ | 40 | stopped at 31.87 us | | |
| sine93k | slow_cold | 40 | 1462 | 36.5 | 5.08 |
| sine93k | slow_hot | 40 | 1331 | 33.3 | 5.04 |
| sine93k | fast_cold | 40 | 1440 | 36.0 | 5.07 |
| sine93k | fast_hot | 40 | 1269 | 31.7 | 5.01 |

The budget of 20 CPU-s per period and 4 iterations per accepted point is missed by about a factor of two, and signoff/pending lists it (sim-time). About a quarter of the attempted time points are rejected, and in plain ngspice runs of a four-period frontend cut at typ, on the first cut and on an intermediate design, four fifths of the accepted ones fell within 60 ns of a clock edge. At the default reltol of 1e-3 a four-period cut of frontend cost 15.8 to 23 CPU-s per period and ran through at all five corners on commit 0d2eb79, but on commit 8adb9b8 it stopped at typ and at fast_cold, so the circuit does not yet carry convergence at that tolerance on its own (signoff/pending, convergence). Those were signoff sim runs with the frontend deck cut to 8 us.

The CI run of commit 5faf3bf on a clean clone took 2941 s, or 49 minutes, on eight cores, against the 7200 s that CI is given, the 45 minutes it may take and the 30 it aims at. Its spec check took 2172 s and the planted faults 696 s. The critical path is sine93k, 40 periods at each corner, and the 150 mismatch runs of offset. The CI run of commit 70b4f73 had taken 6082 s.

## 4 Sign-off

kinrange needs the `signoff` command, which judges what the project builds: it runs the benches at every corner and mismatch sample, holds each figure to the locked limits in signoff/kinrange.limits.toml, and plants the faults listed in signoff/kinrange.toml. Only SIGNOFF PASS on its last line is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending with its reason. The CI run of commit 5faf3bf ended SIGNOFF FAIL, because the three rows of the stopped sine93k run were not yet on signoff/pending. The next commit added them and changed no circuit, bench or option, but it has not had a full CI run of its own, so kinrange is not signed off.

The table gives the planted faults and what caught them in that run.

| Fault | Slip | Caught by |
|---|---|---|
| swapped_low_comparator | every cmp_lo wired with its inputs swapped, as cmp_hi is | function_typ, 20 bad samples of 21 at typ |
| gated_reset_select | the gain-1 select and ovr gated by the valid flip-flop like the other selects | reset_marks, 2 bad marks at every corner |

## 5 Building and checking

The table lists the make targets. Each one installs the Python packages it uses into build/venv on a fresh machine.

| Target | Does |
|---|---|
| `make` | Builds the Python environment, the gm/ID tables (build/gmid), the controller for d_cosim (build/expctl.vvp) and the array's layout (build/gds/array.gds) |
| `make layout` | Draws the matched array and prints each divider's link resistance and the cell's area |
| `make plot` | Draws doc/array_layout.png from the array's layout |
| `make size` | Prints the sizes of every block from the gm/ID tables and the first-moment delays |
| `make demo` | Runs the whole front end at typical on the 93 kHz record and prints each held sample and exponent |
| `make unit` | Runs the unit tests of the measurement scripts in post/ and of doc/results.py and doc/simtime.py |
| `make test` | The check that CI runs: `make`, the unit tests, `signoff run signoff/kinrange.toml` and `signoff run signoff/array.toml`, then the open items |
| `make crossed` | Runs the block benches at the six crossed corners of sweeps/crossed.toml, outside CI |
| `make offset-terms` | Runs the bench offset_terms at the five corners on the schematic array (sweeps/offset_terms.toml), outside CI |

`.ci/run` installs the Debian packages it needs where they are missing and runs `make test`. The tools of the machine image (ngspice 45, Icarus Verilog 13, the IHP SG13G2 PDK under PDK_ROOT and signoff) are taken as installed.

## 6 Sources

The repository holds the following.

| Folder | Contents |
|---|---|
| spice/ | One SPICE subcircuit per leaf block, and the parents channel, sha and kinrange that only wire leaves |
| layout/ | array.py, the gdstk script that draws the matched array, and plot.py, which draws its picture |
| rtl/ | expctl.sv, the exponent controller in SystemVerilog |
| gmid/ | The gm/ID sweep of the 3.3 V devices and one sizing script per block |
| benches/ | One ngspice deck per row, with the harness and core fixtures they include |
| post/ | Measurement scripts that turn bench records into figures |
| tests/ | Unit tests of the measurement scripts, their cases, and the planted faults |
| signoff/ | The locked limits, the configurations of the front end (kinrange.toml) and of the drawn array (array.toml), and the open items |
| sweeps/ | The configurations of the crossed corners and of the offset terms, run outside CI |
| doc/ | The design review, the log of design failures, the picture of the array's layout and the generators of the results and simulation-time tables |
