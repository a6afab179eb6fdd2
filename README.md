# Balcor

Balcor is a current-programming column driver macro for the source-driver die of
an AMOLED display driver IC, on IHP SG13G2. One instance drives one column of 2T1C
pixels. It programs the addressed pixel to a data current from 10 nA to 1 uA
within one address time, while up to 183 uA of other pixels' current flows on the
same column power line, which is also the sense line. At a pixel mobility of
3 cm2/Vs the 4 us address time leaves the lowest codes of the range and codes
from 512 up outside the function rows' bound (model); the datasheet's Line timing
says which codes each address time programs.

The technique is a pair of decoupled switched loops, after the current-feedback
compensation circuit of T. Charisoulis, "Wide Bandwidth - High Accuracy Control
Loops in the presence of Slow Varying Signals and Applications in Active Matrix
Organic Light Emitting Displays and Sensor Arrays" (dissertation, Lehigh
University, 2014), chapter 5. A folded-cascode OTA (Reg) sets Mreg to carry the
whole column current and holds its gate on Cst2. A second sampled loop then
measures what Mreg's hold left behind and cancels it with a low-gm balancing sink
held on Cb. In the program step, A1 holds the column at Vcol through Msens while
Gm drives the pixel's gate until the pixel carries the DAC's current.

```
                 vdda
   Cst2 + Rz ─┬─ Mreg (rppd) ──────────────┬──────── DAC (10 b, 1 nA LSB, dump at vcol)
   Reg(NC, vcol) ┘                          │
                                   NC ══ column ladder 3 kOhm, 6 pF ══ other pixels ══ pixel drain
   A1(NC, vcol) ── Msens ─────────┘    │                                                  ▲ gate
                     │             balancing sink ◄── Cb                                  │ scan TFT
                     ns ── Mb1, R_ns    ▲                                                 │
                     └──► Gm (ns against Cst1 + trim) ──┴── or ──► data line ladder ──────┘
   clk, line, data ──► sequencer (sg13_lv) ──► kit buffers ──► level shifters ──► switches, DAC bits
```

## Results

The table is written by `scripts/readme_results.py` from the report of the
sign-off run that CI makes. The front is drawn (see `doc/front.rst`) and passes
DRC and LVS, but the rows still simulate its schematic, because on the extracted
front the 10 nA line misses error_10n after trim (`signoff/pending`);
`make extracted` runs the program, column and trim benches on it. The datasheet
(`doc/datasheet.rst`) gives each row at every corner and over the mismatch samples. The code picks
Gm's levels and the range of R_ns for the whole line, and low codes open the
program step at a multiple of their current (see `doc/sequencer.rst`). Each row
that is not met stands in `signoff/pending` with its reason, and the design
failures met on the way are in `doc/failures.rst`.

<!-- results begin -->
Figures of `signoff run signoff/balcor.toml`, the run that CI makes, with verdict OPEN (signoff 1.6c). The Source column says whether a figure comes from the schematic, the extracted layout or the model.

| Row | Limit | Worst | Unit | Where | Source | Status |
|---|---|---|---|---|---|---|
| error_1u_typical | at least -1, at most 1 | -0.68128 | % | tt data_code=1000 icol=0.000183 pixel_mu=3 t_addr_us=4 | schematic | met on the schematic |
| error_1u | at least -2, at most 2 | -1.695 | % | ff_hot data_code=1000 icol=0.000183 pixel_mu=3 t_addr_us=4 | schematic | met on the schematic |
| error_10n | at least -1.5, at most 1.5 | -0.20131 | nA | ff_hot | schematic | met on the schematic |
| error_10n_mismatch | at least -1.5, at most 1.5 | -0.43542 | nA | tt sample 6 | schematic | met on the schematic |
| residual_trimmed | at least -0.4, at most 0.4 | 0.076459 | nA | tt sample 6 | schematic | met on the schematic |
| error_1n_stretch | at least -0.5, at most 0.5 | -0.86372 | nA | ff_hot | schematic | missed on the schematic (stretch) |
| phase_margin_reg | at least 55 | 74.93 | deg | ff_hot icol=1e-05 pixel_mu=3 | schematic | met on the schematic |
| phase_margin_a1 | at least 45 | 59.49 | deg | ff_hot icol=1e-05 pixel_mu=3 | schematic | met on the schematic |
| phase_margin_balance | at least 45 | 53.82 | deg | ff_hot icol=0.000183 pixel_mu=3 | schematic | met on the schematic |
| phase_margin_program | at least 45 | 65 | deg | ss_cold data_code=1000 icol=0.000183 pixel_mu=30 | schematic | met on the schematic |
| noise_183u | at most 2.5 | 6.0895 | nA | ff_hot data_code=1000 icol=0.000183 pixel_mu=30 t_addr_us=4 | schematic | missed on the schematic |
| noise_10u_stretch | at most 0.5 | 4.1522 | nA | ff_hot data_code=1000 icol=1e-05 pixel_mu=30 t_addr_us=4 | schematic | missed on the schematic (stretch) |
| power_typical | at most 0.6 | 0.56472 | mW | tt pixel_mu=3 | schematic | met on the schematic |
| function_typical | at most 0 | 0 |  | tt pixel_mu=3 | schematic | met on the schematic |
| function | at most 0 | 0 |  | tt pixel_mu=3 | schematic | met on the schematic |
| startup | at most 0 | 0 |  | tt pixel_mu=3 | schematic | met on the schematic |
| model_agreement | at least -0.5, at most 0.5 | 0.33637 | % | ff_hot pixel_mu=3 | schematic | met on the schematic |
| sequencer_bench | at most 0 | 0 |  | tt | RTL | met |
| sequencer_reset | at most 0 | 0 |  | tt | RTL | met |
| sequencer_setup_slack | at least 0 | 8.3832 | ns | tt | RTL | met |
| sequencer_hold_slack | at least 0 | 0.098 | ns | tt | RTL | met |
| sequencer_route | at most 0 | 0 |  | tt | RTL | met |
| sink_recentred | at most 20 | 4.331 | mV | ss_cold pixel_mu=3 | schematic | met on the schematic |
| function_mid_codes | at most 0 | 0 |  | tt pixel_mu=3 | schematic | met on the schematic |
| sink_reach_down | at least 2 | 2.3863 | uA | ss_cold | schematic | met on the schematic |
| sink_reach_up | at least 2 | 4.4477 | uA | ff_hot | schematic | met on the schematic |
| sink_gm | at most 10 | 5.0428 | uS | ff_hot | schematic | met on the schematic |
<!-- results end -->

## Simulation cost

The sequencer's 20 MHz clock is made inside the co-simulated Verilog, so no
clock edge reaches the analog solver. The program, power, column and start-up
benches take their phases from it, and the trim bench still writes its own phase
sources from a copy of the line table. In the CI run named above (schematic),
the whole circuit, one macro with every phase through its kit buffer and level
shifter, costs up to 3.7 s of CPU per simulated microsecond in the column bench
(eight lines, 93.8 us, at most 345 s a run, at ngspice's default reltol) against
a target of 2 s, so the target is still missed. The program and power benches
cost 5.6 to 6.9 s per microsecond at reltol=1e-4, because ngspice lowers trtol
from 7 to 1 for the whole circuit once XSPICE devices are present (see
`doc/sequencer.rst`). The trim decks run at reltol=1e-5, because one trim step is
below what 1e-4 resolves, and a trim run takes up to 4.1 minutes of CPU
(3304 s for the 15 runs), over its 3-minute target. The start-up bench runs two
macros through both supply orders and the first line (37 us) at reltol=1e-5, in
up to 7.1 minutes of CPU a run against a 1-minute target, and is the largest
item. The model bench takes about 2 minutes a run. The whole CI run, from a
fresh clone with an empty HOME, took 26 minutes on 8 cores and 186 CPU-minutes
of user and system time: within its 30 minutes, but over the 160 CPU-minutes
budgeted for it, so on a 2-core machine it would take about 95 minutes of the
120 at which CI stops. The ngspice analysis time of every deck run of that
sign-off run, by bench (the trim and noise command benches print their own
`cpu_s`):

<!-- cpu begin -->
| Bench | Runs | Analysis s, total | Analysis s, longest run |
|---|---|---|---|
| a1_loop | 12 | 92 | 14 |
| balance_loop | 12 | 74 | 8 |
| column | 6 | 2034 | 345 |
| power | 2 | 406 | 207 |
| program | 6 | 430 | 74 |
| program_loop | 24 | 222 | 12 |
| reg_loop | 12 | 43 | 5 |
| startup | 6 | 2505 | 427 |
<!-- cpu end -->

## Using it

| Command | What it does |
|---|---|
| `make build` | Netlists the xschem leaf cells, compiles the TFT model with OpenVAF and the sequencer with Icarus, all into `build/` |
| `make sim` | Builds what it needs and runs one whole-circuit line at typical, printing the programmed current and error at both mobilities |
| `make check` | The test command: pytest, then `signoff run` on each configuration in `signoff/` |
| `make model-sweep`, `make model-noise` | Run the model bench at the three corners (two cores, about 12 CPU-minutes), then sweep the model over codes 1 to 1023 and the mobility spread, or the noise over Icol 0 to 183 uA, into `doc/model.rst` (outside CI; matplotlib draws the plots) |
| `make extracted` | Runs the program, column and trim benches on the extracted front at the three corners into `build/signoff/extracted`, then the trim bench's 12 mismatch samples at tt into `build/signoff/extracted_mismatch` (outside CI, two cores) |
| `python3 scripts/datasheet_results.py`, `python3 scripts/datasheet_plots.py` | Write the datasheet's results table and its two plots from the sign-off run in `build/signoff/balcor` (matplotlib draws the plots) |
| `make crossings` | Runs each block's shortest bench at the four crossings of the corner ranges (`crossings/balcor_crossings.toml`, outside CI, two cores, about 15 CPU-minutes) and writes `doc/crossings.rst` |

The project needs the `signoff` command, which judges every row of the
specification, and `signoff run signoff/balcor_front.toml` judges the drawn
front (DRC, LVS and its static row). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in `signoff/pending`, with its
reason. Other tools: ngspice 45 with XSPICE and OSDI, Icarus Verilog, xschem,
OpenVAF, OpenROAD-flow-scripts under `FLOW_HOME` (with its Yosys, OpenROAD and
KLayout) for the sequencer's place and route, and the IHP SG13G2 kit under
`PDK_ROOT`.

## Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells, each drawn with wires (pictures in `doc/`): `front` (the column front, as five sub-sheets, see `doc/front.rst`), `reg_ota`, `dac`, `level_shifter`, `bias`, and `comparator`, which is built and tested alone and not yet used by the macro |
| `layout/` | The KLayout script that draws `front` from the kit's PCells, and the one that makes its picture |
| `spice/` | Hand-written levels above: `balcor_core` and the macro `balcor` |
| `rtl/` | The sequencer in SystemVerilog, and its co-simulation top |
| `models/` | The panel's TFT in Verilog-A |
| `benches/` | ngspice decks and command benches, and the panel |
| `balcor/` | Python measurements and the trim search |
| `model/` | The Python model of the programming error and noise, its block runs and its command bench |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `crossings/` | The configuration of the crossing corners, which CI does not run |
| `doc/` | Design notes (sequencer, front, comparator), the review table, the design failures and the results at the crossings |
