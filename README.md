# Arisegrom

Arisegrom is a 16 Kb via-programmed microcode ROM for IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, 0 to 105 C). It holds 1024 words of 16 bits in a 128 x 128 array of one-transistor cells, reads one word a clock through an 8:1 column mux, and senses each bitline with a StrongARM latch against a reference VREF from outside. What sets it apart is content-aware hybrid bitline segmentation: the ROM compiler `romc` looks at the code image and programs each column either as eight switched 16-cell segments or as one strapped line, and places dummy switch loads, so that every global bitline swings inside a narrow band and crosstalk from two discharging neighbours can't flip a victim that holds a 1.

## Block diagram

```
 CLK CE RST_N A[9:0]
   |     |
   |   sequencer (input latches, read and sense latches, column select)
   |     | SEL_EN, HOLD                    | RA               | YSEL
   v     v                                 v                  |
 pulse_gen (timing block) --PRE_N--> precharge (128)          |
   |  |  \--PCH, WLP--> row_predecoder --PA/PB/PCW--> wl_driver x128 --WL--> array 128 x 128
   |  |                       |  \--RPCW--> replica wl_driver --RWL--> replica cells --RPL, RBL--+
   |  |                       +--SS[7:0]--> seg_switch / strap --> GBL x128 --col_mux 8:1--+--> sense_amp x16 --> out_latch --> DOUT[15:0]
   |  +--<-- RPL (ends WLP), RBL (fires SAE), replica segment (READY)                         ^ VREF    ^ SAE            | TAKEN
   +--SAE (local driver) -------------------------------------------------------------------------------+                |
   +--<-- TAKEN (cuts HOLD and SAE) <-------------------------------------------------------------------------------------+
```

## Results

The five-column strip is drawn in Magic and extracted (capacitance only); every whole-circuit bench simulates the extracted strip of its image inside the slice, whose other blocks are schematics with junction areas and wire estimates from the kit's Magic rules, and whose sequencer is the stock flow's routed netlist with each net's extracted capacitance. signoff labels these rows "met on the schematic", because only the strip is extracted. The real-number model is fitted at each corner to block runs of the schematic periphery and the extracted strip, and compared with that slice. The table comes from the whole `signoff run signoff/arisegrom.toml` of CI on a clean clone of commit cf76041 (`.ci/run` with an empty HOME, 317 tests passed), which ended SIGNOFF PASS, in a CI wall time of 2022 s on 8 cores (`signoff/pending`, R10_run_budget), with 12015 s of ngspice analysis time summed over its 223 runs.

| Row | Corners | Value | Limit |
|---|---|---|---|
| function_typical, readback wrong reads (8 reads and one CE-low cycle, 5 ns clock) | tt | 0 | 0 |
| function_corners | tt, slow, fast, sf, fs | 0 at each | 0 |
| access_time, clock to DOUT | slow 1.08 V | 2.204 ns | at most 4 ns |
| x1_reads to x9_reads | all five, 1.08 and 1.32 V | 0 in each of 90 runs | 0 |
| x1_margin to x9_margin, min(SM0, SM1) | slow 1.08 V 0 C | 157.1 mV (X3) to 161.2 mV (X1) | at least 60 mV |
| mismatch_reads | slow, 40 samples | 0 | 0 |
| mismatch_spread, sigma/mean of margin_mv with the amplifier's offset | slow, 40 samples | 0.082 | at most 0.25 |
| read_power, scaled from the column bench | tt | 1.127 mW | at most 1.2 mW |
| standby_leakage, scaled from the column bench | fast 1.32 V 105 C | 11.59 uA | at most 12 uA |
| model_agreement, model minus slice at the model's worst image and the worst column (model) | tt, slow, fast, sf, fs | 2.2, 2.4, 3.5, 2.9, 3.4 mV | at most 15 mV |
| logic_bench and logic_reset (RTL in Icarus) | no corner | 0 and 0 | 0 |
| flow_setup_slack, flow_hold_slack, flow_violations (routed sequencer) | slow and fast, 5% derate | 0.148 ns, 0.093 ns, 0 | at least 0, at least 0, 0 |
| standby_dummies (project row), X7 image, scaled | fast 1.32 V 105 C | 10.16 uA | at most 12 uA |
| short_clock_reads and short_clock_capture (project rows), X6 with 1.8 ns of clock high | slow 1.08 V | 0 reads, 1.385 ns | 0, at least 0 |
| first_read_margin (project row), first read after 3 us of standby at the datasheet's setups | fast, tt | 157.0 mV, 163.4 mV | at least 60 mV |
| powerup_read_errors, powerup_read_access and powerup_read_margin (project rows), X3, first read at the datasheet's power-up wait and three more on the shortest cycle | slow 1.08 V | 0, 3.078 ns, 161.1 mV | 0, at most 4 ns, at least 60 mV |
| standby_read_errors, standby_read_access and standby_read_margin (project rows), X3, first read from fully leaked segments with CE at its setup and three more on the shortest cycle | slow 1.08 V | 0, 3.489 ns, 157.0 mV | 0, at most 4 ns, at least 60 mV |
| lead_read_errors, lead_read_slowdown and lead_read_margin (project rows), X3, first read from fully leaked segments with CE at the first-read lead, against the same word's ordinary read, and three more on the shortest cycle | slow 1.08 V | 0, 4.32 ps, 155.7 mV | 0, at most 10 ps, at least 60 mV |
| sense_history_agreement (project row) | tt, slow, fast | 0.178 mV | at most 1 mV |
| access_stretch (stretch goal) | slow | 2.204 ns, met | at most 2.5 ns |
| x1_low_supply to x9_low_supply (stretch goal), on a 10 ns cycle | slow 0.96 V | 0 in each of 9 runs | 0 |
| X4 detail: SM0, SM1, aggressor_mv, window_ns, capture_ns | slow 1.08 V | 180.3 mV, 161.2 mV, 555.1 mV, 0.779 ns, 1.38 ns | |

The read is timed in parallel by a timing block beside the decoder, with a replica bitline for SAE and a pulse replica line that ends the wordline (note in `doc/`: Faster read), and VOFF is 0.155 V, centred on the extracted slow margins. After a standby long enough for the segments to leak, every segment is charged from CE's rise at the pin, and through a reset with CE high, until a replica segment says they are (notes: First read after standby, Wake-up charge inside the first read). The X benches and readback read on a 5 ns cycle (10 ns at 0.96 V). The strip's own configuration, `signoff run signoff/strip.toml`, ends SIGNOFF PASS: KLayout DRC clean and LVS matched on all thirteen strips, and its planted layout fault caught by LVS (note: Drawn strip). The crossings of the ranges (`make crossings`) in `doc/crossings.rst` and the 200-sample mismatch record (`make mismatch-long`) in `doc/mismatch_long.csv` were taken on the earlier serial read and not run again. The model, its fit and its attempts are in `doc/model.rst`, the sequencer's bench, reset test and flow in `doc/sequencer.rst`, and the pin timing (`make characterise`) in `doc/timing.rst`. Rows and parts not met or not built yet are listed in `signoff/pending`.

The datasheet for integrators is `doc/datasheet.rst`, written by `make datasheet` from the figures that `make datasheet-data RUN=build/signoff/arisegrom` takes from a whole signoff run; the committed one comes from the CI run above.

## Set-up

Two commands do all the set-up on a machine with the tools below:

| Command | What it does |
|---|---|
| `make` | compiles the built-in default image (`tests/cases/default.hex`) and the test images, draws their strips in Magic, builds the slice and sequencer netlists, and reads the default image back at the typical corner |
| `make test` | builds the same, installs the Python packages that the tests import when they are missing, and runs the tests (compiler, stimulus, slice generator, layout script, measurements, sequencer against its transistor netlist) |

The project needs ngspice, Magic, Netgen, KLayout, Yosys (with `read_slang`), Icarus Verilog, Python 3, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `make signoff` runs `signoff run signoff/arisegrom.toml`. `make crossings`, outside CI, runs the shortest bench of each block at the crossings of the specified ranges (`crossings/crossings.toml`) and writes their figures into `doc/crossings.rst`. `make reference`, outside CI, runs xcase4, xcase6, mismatch and readback at slow on the full slice with gear integration, the reference for the slice's stand-ins and the read benches' solver. `make element-table`, outside CI, runs the model bench at slow and writes the fitted values that the compiler reads (`romc/fitted_slow.txt`); `make logic-fit` does the same at the typical corner for the logic bench (`tests/cases/model_fit_tt.txt`). `make characterise`, outside CI, runs the pin timing searches and writes `doc/datasheet/timing.csv`. `make logic` and `make flow` run the sequencer's Icarus benches and its stock OpenROAD flow, which signoff runs as the benches `logic` and `flow`. `.ci/run` prints its wall time and the ngspice analysis time summed over every run of the sign-off. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means every miss is on the pending list `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `layout/` | the hand-drawn unit cells of the strip and the Magic script that tiles them from the via map |
| `cells/` | leaf blocks, one SPICE subcircuit a file, with the reason for each size beside the device |
| `romc/` | the ROM compiler (image check, segmentation, dummies, via map, column report, strip netlist, read plans) |
| `rtl/`, `flow/` | the sequencer in SystemVerilog, its Yosys script, the gate-to-SPICE converter, and the script, configuration and constraints of the kit's stock OpenROAD flow |
| `model/` | the real-number SystemVerilog model (swing, coupled drop, sense decision, the macro as the sequencer sees it) and the model bench's block decks and fit |
| `tb/` | the sequencer's Icarus reset test and its self-checking bench around the model |
| `timing/` | the pin timing searches' configuration, outside CI, and the script that tabulates them |
| `netlist/` | the generator of `rom_slice`, the critical-column netlist, and the Magic script behind its wire estimates |
| `benches/` | ngspice decks (`readback`, `xcase1` to `xcase9`, `xshort`, `first_read`, `powerup_read`, `standby_read`, `lead_read`, `mismatch`, `column`, `column_dummies`, `coupling`, `sense_offset`, `sense_history`, `idle_gate`, and the pin timing searches), their shared includes, the stimulus generators and the measurement scripts |
| `signoff/` | the configuration, the cells and solver options it shares with the crossings (`signoff/include/cells.toml`), the locked limits and the pending list |
| `crossings/` | the configuration of the crossings, outside CI, and the script that tabulates its run |
| `tests/` | pytest tests, generated images and the model's typical fit in `tests/cases/`, the planted faults in `tests/faults/` |
| `doc/` | design notes, the design review table and the datasheet with its scripts and plots (`doc/datasheet/`) |
