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

### 2.1 Front end

The table gives every row of the specification and the project's own rows with the worst figure of the CI run of commit 1d7c797 on a clean clone, its corner, its margin to the nearer limit in the row's unit, and its status. Every bench of the front end simulates the extracted netlist of the drawn array, a capacitance-only extraction made by signoff in that run, with every other block on its schematic, and the rows model_agreement and snr come from the real-number model with parameters from that run's transistor benches. signoff writes "on the schematic" for every transistor row, since the other blocks are not drawn. Every binding row is met, and the run ended SIGNOFF PASS. doc/datasheet.rst gives every row at every corner.

Made by doc/results.py from the report of the CI run of commit 1d7c797 on a clean clone.

| Row | Figure | Limit | Margin | Unit | Where | Status |
|---|---|---|---|---|---|---|
| function_typ | 0 | at most 0 | 0 | samples | typ | met on the schematic |
| function | 0 | at most 0 | 0 | samples | typ | met on the schematic |
| held_peak | 0.95732 | at most 1 | 0.04268 | FS/2 | slow_hot | met on the schematic |
| held_floor | 0.49798 | at least 0.45 | 0.04798 | FS/2 | slow_hot | met on the schematic |
| gain_ratio | -0.44883 | at least -0.5, at most 0.5 | 0.05117 | % | slow_hot, 3sigma of 30 samples | met on the schematic |
| offset | -2.2784 | at least -4, at most 4 | 1.722 | mV | slow_hot, 3sigma of 30 samples | met on the schematic |
| settling | 0.0023284 | at most 0.05 | 0.04767 | % | fast_hot | met on the schematic |
| skew | 0.14493 | at most 1 | 0.8551 | ns | slow_cold | met on the schematic |
| noise | 92.232 | at most 100 | 7.768 | uV rms | fast_cold temp=125 | met on the schematic |
| supply_current | 0.81047 | at most 1.6 | 0.7895 | mA | typ | met on the schematic |
| gain_stage_stability | 60.573 | at least 45 | 15.57 | deg | fast_cold | met on the schematic |
| sha_stability | 68.368 | at least 45 | 23.37 | deg | fast_hot | met on the schematic |
| model_agreement | 0.8435 | at most 2 | 1.156 | mV | fast_hot | met on the schematic |
| snr | 53.29 | at least 55 | -1.71 | dB | fast_cold | missed on the schematic (stretch) |
| offset_stretch | -2.2784 | at least -2, at most 2 | -0.2784 | mV | slow_hot, 3sigma of 30 samples | missed on the schematic (stretch) |
| logic_bench | 0 | at most 0 | 0 | checks | typ | met |
| logic_reset | 0 | at most 0 | 0 | outputs | typ | met |
| flow_violations | 0 | at most 0 | 0 | violations | typ | met |
| flow_setup_slack | 8.2369 | at least 0 | 8.237 | ns | typ | met |
| flow_hold_slack | 0.1205 | at least 0 | 0.1205 | ns | typ | met |
| recovery | 1.0957 | at most 2 | 0.9043 | mV | slow_hot | met on the schematic |
| hold_drift | 0.089285 | at most 0.5 | 0.4107 | mV | slow_hot | met on the schematic |
| reset_hold | 0.43422 | at least 0 | 0.4342 | V | slow_hot | met on the schematic |
| reset_marks | 0 | at most 0 | 0 | samples | typ | met on the schematic |
| sampling_lag | 0.78898 | at most 1 | 0.211 | ns | slow_hot | met on the schematic |

The recovery figures compare against a lower reference inside the clamp, and from the lower rail the row is failing against the stage's linear response (doc/datasheet.rst, section 7).

Against the CI run of commit 389d277 the sampling switches, their dummies and the later top-plate opening of section 6.8 of doc/failures.rst closed the row sampling_lag (0.79 ns at slow_hot against 5.42 ns), and the offset gained 0.14 mV of margin and the gain ratio 0.001 %. The noise figure rose from 88.3 to 92.2 uV at fast_cold, and the gain-stage phase margin fell from 62.1 to 60.6 deg, so against the figures of the CI run of commit 5faf3bf (87.6 uV) the noise lost 4.6 uV of margin. The stretch rows snr and offset_stretch are missed at some corners and gate nothing. At the end of the run's notes signoff reports that the operating points of noise, stab_gain and stab_sha converged only through ngspice's transient fallback. The extracted array holds one floating net for each resistor body, and the figures of those benches were still read.

Over the 30 mismatch draws of that run the mean offset sits +0.06 to +0.08 mV from the nominal offset at every corner. The nominal figures come from the signoff sim runs of sweeps/offset_terms.toml on the same circuit with the schematic array, so the shift holds the kit's draws and the small difference of the two arrays together.

### 2.2 Offset terms

The table gives each systematic offset term of the gain-8 channel on its own, input-referred, from signoff sim runs of the bench offset_terms (sweeps/offset_terms.toml, `make offset-terms`) at each of the five corners on the circuit of commit 1d7c797 with the schematic array, at the worst corner of each. The bench swaps one switch position at a time for an ideal switch. It runs outside CI, since with seven extracted arrays it stops at the first sampling edge (doc/failures.rst, section 5.14).

| Term | Worst figure | Corner | Range over corners | Limit | Status |
|---|---|---|---|---|---|
| Gain stage, opamp_gain | -0.122 mV | fast_hot | -0.035 to -0.122 mV | 0.2 mV | met |
| Bottom-plate switches, with their dummies | -0.304 mV | fast_cold | -0.304 to +0.195 mV | 0.1 mV | missed at slow_cold, fast_cold and fast_hot |
| Top-plate track switch, with its dummy | +0.011 mV | fast_cold | under 0.011 mV | 0.1 mV | met |
| Flip switches, with the flip dummy | +0.0002 mV | fast_hot | under 0.001 mV | 0.1 mV | met |
| S/H reset switch, with its dummy | +0.018 mV | fast_cold | +0.007 to +0.018 mV | 0.1 mV | met |

### 2.3 Matched array

The ladder, the four feedback dividers and the four sampling capacitors are drawn by layout/array.py as one cell of 0.0956 mm2. Each divider is a common-centroid block of its own between dummies and shield lines, and the layout script prints each divider's link resistance from its own coordinates. signoff/array.toml judges the cell alone on its extraction with wire resistance. In the same CI run it ended SIGNOFF PASS, with DRC and LVS passed and its planted layout fault caught, and the next table gives its rows.

| Row | Figure | Limit | Corner | Status |
|---|---|---|---|---|
| divider_gain, gain of each divider against 8 | +0.0118 % | within 0.05 % | fast_cold | met |
| array_skew, delays of the dividers closed by ideal op-amps | 0.129 ns | at most 0.22 ns | slow_hot | met |

![Layout of the matched array](doc/array_layout.png)

### 2.4 Crossed corners

The block benches also ran once at six crossings of transistors against passives, supply and temperature (sweeps/crossed.toml, `make crossed`), in signoff sim runs on the schematic of the circuits of commit 0d2eb79, before the switch and wire-load changes of commits 8adb9b8 and 5faf3bf, before the array was drawn and before the sampling switches, their dummies and the mirror resistor of the gain stage of commit 1d7c797. They were not run again on that circuit, apart from operating points of the gain stage at the crossings (doc/failures.rst, section 1.4). Every row was met at every crossing. The next table gives the worst figure of each row there.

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

Every run is signed off at reltol 1e-4 with the KLU solver, and ngspice's other tolerances stay at their defaults (signoff/kinrange.toml). The reason is the circuit's robustness at 1e-3, not the held value's accuracy. In signoff sim runs of settle at typ on the circuit of commit 389d277, reltol 1e-3 held the two samples within 0.014 mV and 0.004 mV of a run at 1e-4, inside the 0.05 mV that the held value allows for the solver. On the circuit of commit 79fa63d a four-period frontend cut at 1e-3 ran through at all five corners at about 12 CPU-s a period, but sine93k stopped at fast_cold, slow_hot and typ and frontend at fast_cold, where a Newton iterate carried a switch-gate overshoot into the floating sampling plates (doc/failures.rst, section 5.16).

One signoff sim run of frontend at typ on commit 3d6c3fb, alone on the idle machine, took 320 CPU-s for 21 periods, or 15.2 CPU-s per period at 4.98 Newton iterations per accepted point, against 12 CPU-s per period.

The table gives the cost of the whole-circuit transients in the CI run of commit 606656f on a clean clone, made by doc/simtime.py from ngspice's rusage in each run's log, with about eight runs sharing eight cores.

| Bench | Corner | Periods | CPU-s | CPU-s per period | Iterations per accepted point |
|---|---|---|---|---|---|
| frontend | fast_cold | 21 | 353 | 16.8 | 5.01 |
| frontend | fast_hot | 21 | 326 | 15.5 | 4.96 |
| frontend | slow_cold | 21 | 346 | 16.5 | 4.99 |
| frontend | slow_hot | 21 | 304 | 14.5 | 4.95 |
| frontend | typ | 21 | 341 | 16.2 | 4.98 |
| sine93k | fast_cold | 40 | 652 | 16.3 | 5.10 |
| sine93k | fast_hot | 40 | 587 | 14.7 | 5.07 |
| sine93k | slow_cold | 40 | 633 | 15.8 | 5.09 |
| sine93k | slow_hot | 40 | 582 | 14.6 | 5.06 |
| sine93k | typ | 40 | 614 | 15.3 | 5.08 |

The next table gives the time of each bench in that run, summed over its corners and mismatch samples. The AC and noise benches print no rusage, and the command benches model, logic and flow run their own tools, so none of them is counted.

| Bench | Runs | CPU-s | Longest run, s |
|---|---|---|---|
| flow | 1 | not timed | |
| frontend | 5 | 1670 | 353 |
| logic | 1 | not timed | |
| model | 5 | not timed | |
| noise | 5 | not timed | |
| offset | 150 | 1639 | 13 |
| ratio | 150 | not timed | |
| recovery | 5 | 244 | 53 |
| reset | 5 | 311 | 67 |
| settle | 5 | 278 | 63 |
| sine93k | 5 | 3067 | 652 |
| skew | 5 | not timed | |
| stab_gain | 5 | not timed | |
| stab_sha | 5 | not timed | |
| supply | 1 | 99 | 99 |
| all timed | 353 | 7308 | |

In that run `make test` took 2557 s of wall time, or 42.6 minutes, and 13167 CPU-s, or 219 CPU-minutes, as .ci/run reports them for every process that make test waited for. That is within the 45-minute ceiling but over the 30 minutes CI aims at and the 200 CPU-minutes it may take. The spec check took 1447 s and the four planted faults 1078 s. The model fault's bench runs the core's record and four SNR records at each corner. The array's configuration took under a minute. The budgets of 12 CPU-s per period and 4 iterations per accepted point are missed, and signoff/pending lists them (sim-time). A profile of one period at typ puts 322 accepted and 98 rejected points in the 10 ns after the sampling edge, where the eight comparators regenerate, and about 600 points in the 30 ns after the rising edge, and 40 % of all attempted points are rejected, with or without the controller's cosimulation (doc/failures.rst, sections 5.15 and 5.16).

## 4 Sign-off

kinrange needs the `signoff` command, which judges what the project builds: it runs the benches at every corner and mismatch sample, holds each figure to the locked limits in signoff/kinrange.limits.toml, and plants the faults listed in the configurations. Only SIGNOFF PASS on its last line is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending with its reason. In the CI run of commit 606656f both the front end and the array ended SIGNOFF PASS. signoff/pending still lists the budgets of the design plan that are not met (simulation time, robustness at reltol 1e-3 and one offset term) and the own row recovery-lower, which are the project's own items and gate no check.

The table gives the planted faults and what caught them in that run.

| Fault | Slip | Caught by |
|---|---|---|
| swapped_low_comparator | every cmp_lo wired with its inputs swapped, as cmp_hi is | reset_marks, 2 bad marks at every corner |
| gated_reset_select | the gain-1 select and ovr gated by the valid flip-flop like the other selects | reset_marks, 2 bad marks at every corner |
| lead_cap_on_inn | the top-plate via stack of every lead capacitor on the inn spine, which shorts the capacitor | LVS of signoff/array.toml, 4 cap_cmim in the layout against 8 in the schematic |
| swapped_exponent_bits | the two exponent bits decoded from the wrong pair of selects | logic_bench, 100 failed checks over the RTL and the gates |
| raised_clamp_floor | the floor resistor of the gain stages' lower clamp drawn three times too long, which bends the lower part of the swing | model_agreement, 15.7 to 44.8 mV at every corner |

## 5 Building and checking

The table lists the make targets. Each one installs the Python packages it uses into build/venv on a fresh machine.

| Target | Does |
|---|---|
| `make` | Builds the Python environment, the gm/ID tables (build/gmid), the controller for d_cosim (build/expctl.vvp) and the array's layout (build/gds/array.gds) |
| `make layout` | Draws the matched array and prints each divider's link resistance and the cell's area |
| `make plot` | Draws doc/array_layout.png from the array's layout |
| `make size` | Prints the sizes of every block from the gm/ID tables and the first-moment delays |
| `make demo` | Runs the whole front end at typical on seven samples of the exponent staircase (sweeps/demo.toml) and prints each held sample and exponent, in about 5 minutes on one core (296 s in a signoff sim run of commit 1d7c797 on this machine) |
| `make datasheet` | Draws the datasheet's curves into doc/ from a signoff run (SIGNOFF_RUN, named by RUN) and writes its table of every row at every corner to build/corners.rst |
| `make unit` | Runs the unit tests of the measurement scripts in post/, model/, tb/ and flow/ and of doc/results.py and doc/simtime.py |
| `make test` | The check that CI runs: `make`, the unit tests, `signoff run signoff/kinrange.toml` and `signoff run signoff/array.toml`, then the open items |
| `make crossed` | Runs the block benches at the six crossed corners of sweeps/crossed.toml, outside CI |
| `make offset-terms` | Runs the bench offset_terms at the five corners on the schematic array (sweeps/offset_terms.toml), outside CI |

`.ci/run` installs the Debian packages it needs where they are missing and runs `make test`. The tools of the machine image (ngspice 45, Icarus Verilog 13, Yosys, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, KLayout, the IHP SG13G2 PDK under PDK_ROOT and signoff) are taken as installed.

## 6 Sources

The repository holds the following.

| Folder | Contents |
|---|---|
| spice/ | One SPICE subcircuit per leaf block, and the parents channel, sha and kinrange that only wire leaves |
| layout/ | array.py, the gdstk script that draws the matched array, and plot.py, which draws its picture |
| rtl/ | expctl.sv, the exponent controller in SystemVerilog |
| tb/ | The controller's self-checking testbench and reset test, run on the RTL and on its gates from Yosys by logic.py |
| flow/ | The stock OpenROAD flow settings and constraints of the controller, and run.py, which routes it and takes its violations and slack |
| model/ | The real-number SystemVerilog model of the front end, its testbench, the decks that give its parameters at each corner, and bench.py |
| gmid/ | The gm/ID sweep of the 3.3 V devices and one sizing script per block |
| benches/ | One ngspice deck per row, with the harness and core fixtures they include |
| post/ | Measurement scripts that turn bench records into figures |
| tests/ | Unit tests of the measurement scripts, their cases, and the planted faults |
| signoff/ | The locked limits, the configurations of the front end (kinrange.toml) and of the drawn array (array.toml), and the open items |
| sweeps/ | The configurations of the crossed corners, the offset terms and the demo run, run outside CI |
| doc/ | The datasheet with its plots, the design review, the log of design failures, and the generators of the plots and of the results, corner and simulation-time tables |
