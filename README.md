# Munas

Munas is a hard macro for an industrial inductive-proximity sensor chip on SKY130. It digitises the amplitude of a 15 to 20 MHz sensor tone to 10 bits, with two more bits below the LSB after the stored offset is taken off. It runs from 1.62 to 1.98 V and -40 to 125 C.

The tone at `vin` is squared, delayed by a trimmed current-starved line and turned into two sampling edges, one on the positive peak and one on the negative peak. Two sampling capacitors behind a high-pass network take the peak and the trough of one tone cycle and transfer them into a switched-capacitor integrator in the next cycle, N times (N = 1, 2, 4 or 8). A 10-bit top-plate-sampled capacitor DAC and a StrongARM comparator then convert the integrator output against the 1.0 V reference, and the control logic subtracts the stored offset code.

```
          +-- Chp --X-- Csp / Csn --[ integrator, OTA ]-- vout --[ CDAC ]-- top --[ comparator ]-- cmp
          |         |   peak / trough           ^                 ^ bits            ^ cmp_clk      |
          |        Rhp -- vref             phases|                 |                 |              |
  vin ----+                          [ phase generator ]    [ munas_ctrl, SystemVerilog ] <--------+
          |                              ^       ^     |          ^          ^
          +--[ squarer ]-- mux -- sq --[ delay line ]-- dl    step_clk    clk_sar
                           ^                ^ trim[4:0]
                        clk_off          ibias --[ bias ]
```

## 1 Results

The datasheet, `doc/datasheet.rst`, gives the pins, the operation, the trim procedure and every figure with its corner and run.

The table gives every row of the specification with the figure measured so far. The integrator and its OTA are simulated from their extracted layout (capacitance only) in every bench, and the other blocks from their xschem netlists with junction areas and estimated wire loads. A row marked pending stands in `signoff/pending` with its reason.

Every figure below comes from the fourth `.ci/run` on a clean clone on 2026-12-21, started at 21:52 (the `signoff run` of `signoff/munas.toml`, SIGNOFF OPEN, and of `signoff/integrator.toml`, SIGNOFF PASS, inside it; 100.5 minutes of wall time on 8 cores), and is the worst over the row's corners, with the margin to the limit. Only the edge bench's decks changed since the third run (16:17); every other figure equals that run's.

| Row | Limit | Value | Margin | Where | Source | Status |
|---|---|---|---|---|---|---|
| `code_typical` | at most 1 % | 0.71 % | 0.29 % | tt | extracted integrator | met |
| `code_100mv_20mhz` | at most 3 % | 1.97 % | 1.03 % | ss_cold | extracted integrator | met (0.34 to 1.97 %) |
| `code_500mv_15mhz` | at most 3 % | 1.03 % | 1.97 % | ss_hot | extracted integrator | met (0.09 to 1.03 %) |
| `untrimmed_100mv_20mhz` | printed | 20.0 % | | ss_cold | extracted integrator | stretch (0.15 to 20.0 %) |
| `untrimmed_500mv_15mhz` | printed | 1.74 % | | ff_cold | extracted integrator | stretch (0.00 to 1.74 %) |
| `single_trim_27c` | printed | 0.88 % | | ss_cold | model | stretch (0.05 to 0.88 %) |
| `mismatch_yield` | at least 0.95 | 0.95 | | ss_cold, 20 seeds | model on block runs | unmet: 19 of 20 on the CI draw, 14 of 20 on a redraw of the same seeds (pending) |
| `integrator_settling` | at most 30 ns | 29.2 ns | 0.8 ns | ss_hot, N = 1, step with vin held | extracted integrator, CDAC schematic | met (12.2 to 29.2 ns) |
| `integrator_settling_extracted` | at most 30 ns | 29.3 ns | 0.7 ns | ss_hot, N = 1, step with vin held | extracted integrator, CDAC schematic | met (12.16 to 29.33 ns; `signoff/integrator.toml` signed off, SIGNOFF PASS) |
| `sampling_edge` | at most 1 ns | 0.57 ns | 0.43 ns | tt, 15 MHz | extracted integrator | met (0.32 to 0.57 ns) |
| `comparator_noise` | at most 0.4 mV | 0.26 mV | 0.14 mV | ss_hot | schematic, `.noise` estimate | met (0.15 to 0.26 mV) |
| `adc_enob` | at least 8.7 bit | 9.54 bit | 0.84 bit | ss_hot, 20 seeds | model on block runs, comparator noise a `.noise` estimate | met (9.54 to 9.83 bit) |
| `supply_power` | at most 6 mW | 0.83 mW | 5.17 mW | tt, 20 MHz | extracted integrator, logic as kit gates | met |
| `ota_stability` | at least 60 deg | 63.5 deg | 3.5 deg | ff_cold, N = 8 | OTA schematic without wire loads | met (63.5 to 74.0 deg) |
| `gain_stage_stability` | at least 60 deg | 73.4 deg | 13.4 deg | ss_cold | schematic | met (73.4 to 87.6 deg) |
| `startup` | at most 20 us | 7.8 us | 12.2 us | ss_hot | extracted integrator | met (4.3 to 7.8 us) |
| `model_agreement` | at most 1.5 % | 0.98 % | 0.52 % | ss_hot | model against one conversion with the extracted integrator | met (0.07 to 0.98 %) |
| `logic_bench`, `logic_reset`, `logic_routed` | 0 failures, 0 unknowns, 0 violations | 0, 0, 0 | | | Icarus (36 cases, 832 output bits), OpenROAD flow | met |
| `logic_setup_slow`, `logic_hold_slow`, `logic_setup_fast`, `logic_hold_fast` | at least 0 ns | 6.37, 1.07, 8.73, 0.17 ns | 0.17 ns | `ss_n40C_1v60`, `ff_n40C_1v95`, 5 % derate | OpenROAD flow, OpenSTA | met |
| `phi2_count` (project) | 0 | 0 | | every corner, N = 8 | extracted integrator | met |
| `x_offset_100mv` (project) | at most 2 mV | 2.61 mV | | ff_cold | extracted integrator | missed (1.05 to 2.61 mV), pending |
| `x_offset_500mv` (project) | at most 2 mV | 2.82 mV | | ss_cold | extracted integrator | missed (2.01 to 2.82 mV), pending |
| `x_offset_edge` (project) | at most 2 mV | 7.64 mV | | ss_cold, 20 MHz | extracted integrator | missed (0.10 to 7.64 mV, over 2 mV only at ss_cold), pending |
| `cdac_slope` (project, stretch) | printed | 1.50 % | | ff_cold | schematic | printed (0.78 to 1.50 %) |
| `cdac_dnl` (project, stretch) | at most 0.5 LSB | 0.14 LSB | | ff_cold, 20 seeds | schematic, mismatch | met (0.03 to 0.14 LSB) |
| `squarer_spread` (project, stretch) | printed | 0.97 ns | | ss_cold, 20 MHz | schematic | printed, over the 0.5 ns of the plan at the ss corners and at ff_cold at 15 MHz |
| `integrator_hold_noise_n1`, `_n8` (project, stretch) | printed | 0.088 and 0.085 mV | | ss_hot | extracted integrator, `.noise` estimate | printed |
| `delay_d0`, `delay_d31`, `delay_lsb` (project, stretch) | printed | 4.87 to 5.58, 20.6 to 24.8, 0.51 to 0.62 ns | | every corner | schematic | printed |
| `delay_rise_fall`, `delay_nonlinearity` (project, stretch) | printed | 0.085 and 0.027 ns | | ff_cold, ss_cold | schematic | printed |
| `mismatch_*` (project, stretch) | printed | integrator gain +1.71 to +2.65 % against the drawn `Cs/Ci`, integrator offset -15.6 to +35.5 mV | | ss_cold, 20 seeds | extracted integrator, mismatch | printed |

The channel rows are met at every corner, and the channel model agrees with the transistors within 0.98 % of reading at every corner. Each X-side drive of the phase generator is a latch held by its vref-side drive, in place of three delay gates (design failure notes, 4.11): the sampling order holds by construction, the X side tracks from the start of its pulse, and the slow corners read 100 mV at 20 MHz about 0.6 % closer to `tt` than before (`ss_cold` -1.97 % against -2.61 %). `mismatch_yield` is unmet: 19 of 20 samples read within 3 % (-1.38 to -3.24 %) on the CI run's draw, and when a bench change redrew the front end's devices for the same 20 seeds, 14 of 20 read within 3 % (-4.53 to +0.84 %; channel model on block runs with the extracted integrator, `signoff sim` of 2026-12-21; design failure notes, 5.24; `mismatch-yield-redraw`). The slow corners still read lower than `tt` (+0.34 %), because the X-side sampling gates track slowly at `ss_cold` and wider gates would take the integrator's settling over 30 ns (`signoff/pending`, rows `slow-corner-loss` and `settling-margin`). The mean of X misses its 2 mV rows at up to 7.6 mV at `ss_cold` after three attempts, and CI takes 100 minutes against the 70 that the plan allows (`channel-cost`).

The output `code[11:0]` carries the code in quarter LSBs: the raw code times four minus the stored `offset_code`, clipped at 0.

## 2 Set-up

The project needs the tools of the `chip` machine: ngspice 45 with its XSPICE code models and `ivlng`, xschem, Magic, Icarus Verilog, Yosys with `read_slang`, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with NumPy, SciPy, Matplotlib and pytest (`requirements.txt`), the sky130A kit under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every check. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure stands in `signoff/pending`.

Convert a 300 mV tone at 17.5 MHz at the typical corner and print the code:

    make demo

The demo runs the channel bench at `tt`: the trim search on the front end, one offset conversion with the tone off and one transient with an untrimmed and a trimmed conversion. It takes about 25 CPU minutes and prints, among its figures, `code_trimmed` (in LSB, after the offset), `ideal_code` from the amplitude measured at `vin`, and `error_pct`.

The integrator and its OTA are drawn by `layout/munas_integrator.tcl` in Magic (`make layout` writes `build/layout/munas_integrator.gds`, `make layout-plot` redraws `doc/munas_integrator_layout.png`). Every bench of `signoff/munas.toml` simulates the integrator from its extracted layout (capacitance only): `make layout` also takes Magic's extraction as `signoff extract` writes it and merges the fingers of each device into one device with its total width and `nf` (`tools/merge_fingers.py`, `build/layout/munas_integrator_merged.spice`), which signoff matches against the schematic before the benches use it. `signoff/integrator.toml` checks the layout itself (DRC, LVS, extraction, settling) on Magic's own netlist. Each block's shortest bench at the crossed corners runs with `make crossed-corners`, outside CI (`doc/crossed_corners.rst`).

The channel model is `model/`, and its bench `model` runs the blocks at a corner, builds the model from them, runs the tester's trim procedure on it and sets its code against one conversion of the whole macro on transistors (`signoff sim signoff/munas.toml model --corner tt`, about 15 CPU minutes). The control logic's self-checking testbench and reset test run with `make logic-bench`, and its OpenROAD flow with `make logic-flow` (about 3 minutes on 2 cores). `make datasheet-plots` redraws the datasheet's plots from a sign-off run's folders.

Each simulation saving that the channel benches rely on is checked by `make saving-check` (`benches/saving_check.py`), which at 100 mV and 20 MHz at `tt` and `ss_cold` runs one conversion of the whole macro and one front-end transient at the trimmed code with and without the saving and prints how far `vout`, the `vin` amplitude, the edges and the held X difference moved. The savings are `xtrtol = 7`, the merged fingers, one ngspice session for each trim search, a relative tolerance of 1e-3 for the edge bench's trim search, a charge tolerance of 2e-14 C for the other trim searches and the integrating runs, the macro's output pins driven by the logic bridge without kit buffers, and DC sources on the static pins of the edge bench's decks; device bypass, DC pins through 1 kOhm, DC sources on the static pins of the other benches, the macro's controls without kit buffers, a relative tolerance of 1e-3 for the other trim searches, the integrating runs or the macro, the charge tolerance for the macro and a larger step for the trim searches and integrating runs are in the check too, and are not used (CPU budget, sections 2 and 3).

Build everything from source and run the checks, as CI does:

    make test

`make test` netlists the leaf cells, compiles the control logic for `d_cosim`, maps it to kit gates for the power bench, runs the unit tests of the benches' measures and then `signoff run` on every configuration in `signoff/`.

## 3 Tree

The tree below holds every source. Generated netlists and reports go to `build/`.

| Folder | Contents |
|---|---|
| `xschem/` | the eight leaf cells, `NAME.sch` and `NAME.sym` |
| `layout/` | the Magic script that draws `munas_integrator` with its OTA, and the plot script |
| `spice/` | `munas_analog`, `munas` (logic in `d_cosim`) and `munas_gl` (logic as kit gates) |
| `rtl/` | `munas_ctrl.sv` |
| `model/` | the channel model (`channel.py`), the CDAC and comparator (`adc.py`) and the tester's trim procedure (`trim.py`), on NumPy and SciPy |
| `flow/` | the Yosys script that maps the logic to `sky130_fd_sc_hd`, and the OpenROAD flow of `munas_ctrl` (`logic_flow.py`, settings in `munas_ctrl/`) |
| `benches/` | ngspice decks, command benches and the shared tank |
| `tools/` | the gate-netlist writer, the finger merger of the extracted integrator and the datasheet's plot script |
| `signoff/` | the locked limits, the configurations (`munas.toml`, and `integrator.toml` for the drawn integrator) and `pending` |
| `tests/` | unit tests of the measures and the gate writer, test inputs in `cases/`, planted faults |
| `doc/` | datasheet with its plots, design review record, CPU budget, design failure notes, crossed-corner record |
