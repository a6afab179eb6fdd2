# Balcor

Balcor is a current-programming column driver macro for the source-driver die of
an AMOLED display driver IC, on IHP SG13G2. One instance drives one column of 2T1C
pixels. It programs the addressed pixel to a data current from 10 nA to 1 uA
within one address time, while up to 183 uA of other pixels' current flows on the
same column power line, which is also the sense line.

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
sign-off run that CI makes. Every figure so far comes from the schematic; no
block is drawn yet. Codes below 128 open the program step at eight times their
current for 2 us, so that a 10 nA line crosses the pixel's dead zone in time
(see `doc/sequencer.rst`). Each row that is not met stands in `signoff/pending` with its
reason, and the design failures met on the way are in `doc/failures.rst`.

<!-- results begin -->
Figures of `signoff run signoff/balcor.toml`, the run that CI makes, with verdict OPEN (signoff 1.6c). The Source column says whether a figure comes from the schematic, the extracted layout or the model.

| Row | Limit | Worst | Unit | Where | Source | Status |
|---|---|---|---|---|---|---|
| error_1u_typical | at least -1, at most 1 | -0.81467 | % | tt data_code=1000 icol=0.000183 pixel_mu=3 t_addr_us=4 | schematic | met on the schematic |
| error_1u | at least -2, at most 2 | -1.8742 | % | ff_hot data_code=1000 icol=0.000183 pixel_mu=3 t_addr_us=4 | schematic | met on the schematic |
| error_10n | at least -1.5, at most 1.5 | -4.8771 | nA | ff_hot | schematic | missed on the schematic |
| error_10n_mismatch | at least -1.5, at most 1.5 |  | nA |  | not measured | not measured |
| residual_trimmed | at least -0.4, at most 0.4 |  | nA |  | not measured | not measured |
| error_1n_stretch | at least -0.5, at most 0.5 | -0.97466 | nA | tt | schematic | missed on the schematic (stretch) |
| phase_margin_reg | at least 55 | 99.86 | deg | ss_cold icol=1e-05 pixel_mu=3 | schematic | met on the schematic |
| phase_margin_a1 | at least 45 | 47.69 | deg | ff_hot icol=1e-05 pixel_mu=3 | schematic | met on the schematic |
| phase_margin_balance | at least 45 | 56.84 | deg | ff_hot icol=1e-05 pixel_mu=3 | schematic | met on the schematic |
| phase_margin_program | at least 45 | 59.72 | deg | ss_cold data_code=1000 icol=1e-05 pixel_mu=30 | schematic | met on the schematic |
| noise_183u | at most 2.5 | 16.971 | nA | ff_hot data_code=1000 icol=0.000183 pixel_mu=30 t_addr_us=4 | schematic | missed on the schematic |
| noise_10u_stretch | at most 0.5 | 15.886 | nA | ff_hot data_code=1000 icol=1e-05 pixel_mu=30 t_addr_us=4 | schematic | missed on the schematic (stretch) |
| power_typical | at most 0.6 | 0.59905 | mW | tt pixel_mu=3 | schematic | met on the schematic |
| function_typical | at most 0 | 1 |  | tt | schematic | missed on the schematic |
| function | at most 0 | 1 |  | tt | schematic | missed on the schematic |
| startup | at most 0 |  |  |  | not measured | not measured |
| model_agreement | at least -0.5, at most 0.5 |  | % |  | not measured | not measured |
| sequencer_bench | at most 0 | 0 |  | tt | RTL | met |
| sequencer_reset | at most 0 | 0 |  | tt | RTL | met |
| sequencer_setup_slack | at least 0 |  | ns |  | not measured | not measured |
| sequencer_hold_slack | at least 0 |  | ns |  | not measured | not measured |
| sequencer_route | at most 0 |  |  |  | not measured | not measured |
| sink_recentred | at most 20 | 284.84 | mV | ss_cold | schematic | missed on the schematic |
<!-- results end -->

## Simulation cost

The sequencer's 20 MHz clock is made inside the co-simulated Verilog, so no
clock edge reaches the analog solver. In `signoff sim` runs of the schematic at
the typical corner, the whole circuit (one macro, every phase through its kit
buffer and level shifter) costs 2.4 s of CPU per simulated microsecond in the
column bench, against 5.4 s while the clock came from an analog source, and 2.2
to 2.3 s at ss_cold and ff_hot. The target is 2 s. The program and power
benches now take their phases from the sequencer as well and cost 3.3 to 3.7 s
per microsecond, against 2.3 to 2.9 s with PWL phases, because ngspice lowers
trtol from 7 to 1 for the whole circuit whenever XSPICE devices are present
(see Sequencer, Co-simulation). One trim run (both mobilities, the 27 C search,
then the 10 nA and 1 nA long lines) takes about 2.7 minutes of CPU, within its
4-minute target. The CI run named above predates the clock's move. It took 29
minutes on 8 cores from a fresh clone with an empty HOME, within the 30-minute
target, though an earlier run of the same benches took 33, and its three column
runs, then two macros each on an analog clock, took 22 of them. The ngspice
analysis time of every deck run of that sign-off run, by bench (the command
benches print their own `cpu_s`):

<!-- cpu begin -->
| Bench | Runs | Analysis s, total | Analysis s, longest run |
|---|---|---|---|
| a1_loop | 12 | 116 | 18 |
| balance_loop | 12 | 93 | 14 |
| column | 3 | 3780 | 1288 |
| power | 2 | 179 | 90 |
| program | 6 | 379 | 75 |
| program_loop | 24 | 293 | 26 |
| reg_loop | 12 | 69 | 9 |
<!-- cpu end -->

## Using it

| Command | What it does |
|---|---|
| `make build` | Netlists the xschem leaf cells, compiles the TFT model with OpenVAF and the sequencer with Icarus, all into `build/` |
| `make sim` | Builds what it needs and runs one whole-circuit line at typical, printing the programmed current and error at both mobilities |
| `make check` | The test command: pytest, then `signoff run` on each configuration in `signoff/` |

The project needs the `signoff` command, which judges every row of the
specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in `signoff/pending`, with its
reason. Other tools: ngspice 45 with XSPICE and OSDI, Icarus Verilog, xschem,
OpenVAF, and the IHP SG13G2 kit under `PDK_ROOT`.

## Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: `front` (the column front, drawn as five sub-sheets, see `doc/front.rst`), `reg_ota`, `dac`, `level_shifter`, `bias`, and `comparator`, which is built and tested alone and not yet used by the macro |
| `spice/` | Hand-written levels above: `balcor_core` and the macro `balcor` |
| `rtl/` | The sequencer in SystemVerilog, and its co-simulation top |
| `models/` | The panel's TFT in Verilog-A |
| `benches/` | ngspice decks and command benches, and the panel |
| `balcor/` | Python measurements and the trim search |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design notes (sequencer, front, comparator), the review table and the design failures |
