# akecds

akecds is one column of a column-parallel image-sensor readout on SKY130. An autozeroed CDS amplifier forms the
difference between the reset and signal levels of a pixel, and a first-order incremental sigma-delta modulator
converts it to a 10-bit count in 1024 cycles of a 4 MHz clock. Full scale is 500 mV of line step, the supply is
1.62 to 1.98 V and the column works from -20 to 85 C. It serves the low-light sensor of a battery-powered
endoscope camera, within 120 uW per column.

```
 pixel (bench) --pix--+--[cds_amp]==cds==[integrator]==int==[comparator]--q--+--> column_logic (d_cosim)
                      |                    ^  ^                             |      d[9:0] done
                  [csload]          dac A  |  | dac B                       |      az sin int_rst conv half
                                    [fbdac]<--------------------------------+      rowrst rowtx
                                      VREFP VREFN VCM (bench)
  clk --[clkgen]-- c1 c2 (CMFB, free-running), p1 p1d p2 p2d (integrator, comparator), gated by conv
  IBIAS --[bias]-- vbl vbn vbp vcn vcp
```

The CDS amplifier stores its OTA offset on its feedback capacitors, and the integrator starts each conversion
half a step below zero, so the count is the rounded value of N x/VFS and the comparator offset only moves the
integrator state.

## Sequence

A row starts when `start` is sampled high on a rising clock edge, and its cycles count from that edge. The
cycles in which `az` and `sin` open are the constants A = 10 and S = 22 of `rtl/column_logic.sv` (`AZ_OPEN` and
`SIN_OPEN`), and `sin_cycle` in `bench/column_bench.spice` must equal S, because every column bench takes its
row timing from it (`make unit` checks that the benches' copies of A and S equal the logic's). A row of N
cycles therefore lasts N + S + 2 = N + 24 clocks. Each sampling switch opens on a falling clock edge. The
phases of a row are listed in the following table.

| cycles | phase | controls |
|---|---|---|
| 1 to 3 | pixel reset | `rowrst` high, `az` and `sin` closed, `int_rst` high |
| 4 to 9 | settle | the line and the autozero loop settle |
| 10 (A) | sample reset | `az` opens on the falling edge |
| 11 to 15 (A + 1 to A + 5) | transfer | `rowtx` high |
| 16 to 21 | settle | the line and the CDS output settle |
| 22 (S) | hold | `sin` opens on the falling edge |
| 23 (S + 1) | preset | `int_rst` low, `conv` and `half` high |
| 24 to 23 + N | convert | one decision counted on each falling edge |
| 24 + N | done | `d[9:0]` latched, `done` high |

While the column is idle, `az` and `sin` stay closed, so the amplifier rests in autozero with both input
plates at their working levels and a first row finds its loops settled. A `start` held high begins the next
row in the done cycle. The count saturates at 1023, and an input below zero counts 0.

The logic registers each comparator decision on the falling edge that counts it, and the feedback DAC takes
that register (`decision`) rather than the comparator, so a decision that resolves only as p1 ends is the
same in the count and in the charge that p2 moves.

A and S are set by the settling rule: at each `az` and `sin` opening the differential CDS output lies within
50 uV of its settled value and the output common mode within 5 mV of VCM, for a first row from idle and for a
row after a full-scale row. The conv bench prints both figures at each edge of its three rows (50 %, then
95 %, then 5 % of full scale), and the rows `cds_settle` and `cds_settle_cm` hold them at every corner. With
the noise changes (Cin = Cf = 6 pF on the 2 pF line) the line slews at about 0.4 V/us on a 3 uA column
load, and A = 9 and S = 20 left 276 uV at the `sin` edge of the 95 % row at ss_hot. With the 6 uA load of
the plan's power budget, the same A and S left 61 uV at the `az` edge of the first row and 58 uV at the
`sin` edge of the 95 % row; A = 11 and S = 22 left 30 and 58 uV (`signoff sim signoff/akecds.toml conv
--corner ss_hot` of 2026-12-23, 01:50 UTC, design failures 5.4 and 5.5). A = 10 and S = 22 read at most 39 uV
and 3.8 mV at the four corners (run E of the results below), with the row overhead at the limit of 24
cycles. The conv bench integrates with Gear, because
trapezoidal integration rings by up to 20 uV from cycle to cycle at ff_hot.

With `slow_cds` high when `start` is sampled, each of cycles 1 to S + 1 lasts two clocks. `az` and `sin` open
on the second falling edge of their cycle, and the preset takes the second clock of cycle S + 1, so the
preset step is integrated once. At an 8 MHz clock the pixel and CDS phases then keep their 4 MHz timing, and a
row lasts N + 2S + 3 = N + 47 clocks. The conv_fast bench sets it.

## Results

The column runs on the extracted OTA in both of its uses and on the extracted integrator (signoff extracts
`build/layout/ota.gds` and `build/layout/integrator.gds`, capacitance only); the other cells are schematic
netlists, and the model is not built yet. Each run's `cells.spice` names the OTA and the integrator as
"extracted by Magic" in every column bench; signoff's `values.csv` still labels these rows `schematic`,
because the rest of the column has no layout. Run I is `bash .ci/run` on a clean clone of commit 1493b07 of
2026-12-23, started 04:08 UTC on this kind of machine with nothing else running: `signoff run` of
`signoff/akecds.toml` (SIGNOFF OPEN, every failing row on the pending list), `signoff/integrator.toml` and
`signoff/ota.toml` (SIGNOFF PASS for both), in 55 minutes. Runs E (`signoff sim signoff/akecds.toml conv
--corner tt,ss_cold,ss_hot,ff_hot`, 03:13 UTC) and H (the same for conv_fast, 03:44 UTC) gave the same conv and
conv_fast figures as run I on the same design. Run F is the same command for conv at the four corners, noise at
ff_hot and offset at tt, on the design of fca5fb8 without the decision register (2026-12-23, 02:06 to 02:24
UTC, eight runs on the eight cores). Run D, `bash .ci/run` on fca5fb8 from 02:26 UTC, gave the same figures as
run I for every row but conv and conv_fast, whose runs passed their 30-minute time-out there because review
runs shared the cores; they have 45 minutes now. Each figure is the worst over the corners that its row names
(tt, ss_cold, ss_hot and ff_hot unless the row says otherwise).

| row | limit | figure | at | result | run |
|---|---|---|---|---|---|
| conversion | -1 to 1 count | -0.59 counts (12 values from -0.59 to +0.26) | ss_cold, 95 % | met | I |
| conversion_full (tt) | -2 to 2 counts | -1.86 counts | tt, 40 % | met | I |
| conversion_8mhz (stretch) | -1 to 1 count | -1.55 counts (-4.75 on the first cut) | ss_cold | missed, stretch | I |
| ota_gain_cds | at least 66 dB | 68.31 dB | ss_hot | met | I |
| ota_gain_int | at least 66 dB | 73.03 dB | ss_hot | met | I |
| pm_cds_dm | at least 55 deg | 80.3 deg | ss_cold | met | I |
| pm_cds_cm | at least 55 deg | 88.7 deg | ss_hot | met | I |
| pm_int_dm | at least 55 deg | 62.9 deg | ff_hot | met | I |
| pm_int_cm | at least 55 deg | 89.7 deg | ff_hot | met | I |
| startup | at most 20 us | 5.1 us | ss_cold | met | I |
| offset (tt, 24 samples) | sigma at most 2 mV | 1.29 mV sigma (mean +0.49 mV); CDS offset -0.09 to +0.004 mV | tt | met | I |
| noise (85 C) | at most 150 uV rms | 124.2 uV rms (116.1 at tt, 107.5 at ss) | ff at 85 C | met | I |
| power (tt) | at most 120 uW | 87.8 uW | tt | met | I |
| cds_droop (the project's own) | -0.25 to 0.25 mV | -0.119 mV | ss_cold | met | I |
| cds_settle (the project's own) | -50 to 50 uV | 39.2 uV | ss_hot, az edge of the first row | met | I |
| cds_settle_cm (the project's own) | -5 to 5 mV | -3.84 mV | ss_cold | met | I |
| model_agreement, inl, logic_bench, logic_reset, flow_routed, flow_setup, flow_hold | | not built | | pending | |

The OTA's gain alone (`signoff/ota.toml`, bench ota_alone) and the integrator's loop gain (`signoff/integrator.toml`,
bench int_loop) on the extracted cells, from run I (SIGNOFF PASS for both, with DRC, LVS, extraction, their
rows and, for the integrator, the planted layout fault caught; run G, `signoff run` of both on commit 283dd22
at 03:39 UTC, gave the same figures), beside the same benches on the schematic netlists
(`signoff sim signoff/ota.toml ota_alone --corner tt,ss_cold,ss_hot,ff_hot --schematic` and the same for
int_loop, 2026-12-23, 02:28 UTC), in dB:

| corner | ota_alone extracted | ota_alone schematic | int_loop extracted | int_loop schematic |
|---|---|---|---|---|
| tt | 74.05 | 74.05 | 74.67 | 74.67 |
| ss_cold | 71.72 | 71.71 | 73.51 | 73.52 |
| ss_hot | 68.16 | 68.04 | 73.99 | 73.98 |
| ff_hot | 74.66 | 74.65 | 75.05 | 75.04 |

The unmet rows and the parts not built yet are listed with their reasons in `signoff/pending`, which CI
prints. `doc/review_runs.rst` holds the design-review runs outside CI, and `doc/crossings.txt` the verdict
of `make crossings`, each block's bench at the three crossings of the supply and temperature ranges.

Time of each bench in run I, from `make bench-times`: CPU is ngspice's analysis time as its rusage prints it,
elapsed is from the deck to the last log of the run. signoff ran up to eight runs side by side on the eight
cores.

| bench | runs | CPU minutes, all runs | elapsed minutes, all runs | longest run, elapsed minutes |
|---|---|---|---|---|
| conv | 4 | 86.2 | 86.7 | 23.4 (ss_cold) |
| conv_fast | 4 | 75.8 | 76.3 | 22.9 (ss_cold) |
| conv_full | 1 | 52.5 | 52.8 | 52.8 (tt) |
| noise | 4 | 4.5 | 4.8 | 1.6 (tt_temp_85) |
| offset | 24 | 107.3 | 108.3 | 5.2 (tt_sample_21) |
| ota_cds | 4 | 7.3 | 23.5 | 6.7 (tt) |
| ota_int | 4 | 2.6 | 5.3 | 1.5 (tt) |
| power | 1 | 4.3 | 4.3 | 4.3 (tt) |
| startup | 4 | 18.2 | 18.3 | 5.1 (ss_cold) |

Run I as a whole took 55 minutes (386 minutes of user CPU); the column's configuration took about 54 minutes of it,
the long pole being conv_full, and the two cell configurations about 0.7 and 0.2 minutes from the first file
each wrote to its report.

The column simulates at about 2.9 s of CPU a clock cycle at tt in conv_full of run I (3152 s for 1080
cycles, with seven other runs on the cores for most of it), and at 4.0 s in conv (1181 s for 297 cycles, with
Gear integration): above the plan's 2 s, which stays in `signoff/pending` as column_cpu. In conv_full, 339730
time points were accepted and 131649 rejected, ngspice took 1.94 million iterations, and device load took
72 % of the time. The extraction gives each finger a device of its own, 123 in the OTA (26 of them shorted
dummies) and 191 in the integrator, against 36 and 84 on the schematic.

## Model and logic

`model/column_model.sv` is a real-number SystemVerilog model of the column around the same
`rtl/column_logic.sv`. The CDS amplifier holds cds(x), a piecewise linear transfer through measured points,
and droops from the moment `sin` opens at a measured rate for that x. The comparator strobes
u + comp_offset > 0 after each rising edge. In each p2, Cs samples the held output plus a kick k(x) d_prev
from the level that the previous p2 left on it, and the integrator follows

    L    = vcds + int_offset + k(x) d_prev - d VFS
    u[k] = p u[k-1] + g L - e(L + s u[k-1])

where e is the settling excess of a step at its effective level, a table read geometrically between
points of one sign above 50 uV, and s the state gain, because a full-scale step settles worse the further
it lands from the common mode. Its parameters come from a file named by `+params=`, which
`model/extract.tcl` writes from block runs of the same corner: the CDS rig with the integrator,
comparator and clock generator (`bench/model/rows.sp`), the comparator bench and the ota_cds bench for the
droop. The rig runs ten rows from 3 to 97 % of full scale with the loop's own decisions from the preset,
so that every step starts from a state that a conversion reaches, and gives steps from 0.015 to 0.485 V
of either sign. The first row follows the logic's sequence, and each later row keeps its reset sample and
takes a new signal sample after seven periods of settling. Each step is read 1 ns before p1 falls, where
Cs holds its sample, the integrator has settled from p2 and the comparator is strobed. The leak comes
from the small steps alone, nine cycles or more after the preset, because the excess of the full-scale
steps depends on their state and the integrator's common mode settles for about eight cycles after the
reset. `model/spice_run.tcl` composes these decks on signoff's header and netlist, so the block runs
use the extracted OTA and integrator. Every script stops on a missing, garbled or truncated log, which the
tcltest suites in `tests/` check.

| bench | what it runs | figure |
|---|---|---|
| model_inl | the extraction, then every code of the model in Icarus at 1024 cycles, each transition placed within 1/64 LSB | `inl_lsb` against the endpoint line, with the worst code and DNL |
| model_agree | the extraction, the three conv conversions on transistors, and the model on the same pixel levels and the transistors' decisions | `error_mv`, the model's u[64] less the transistors' for each conversion |
| logic | `tests/logic/logic_tb.sv` around the model, every output after each clock edge for every length, both `slow_cds` settings, back-to-back rows, a start in the done cycle, saturation at 1023 and `rst_n` in mid-row; `tests/logic/reset_tb.sv` from an unknown state | `failures`, `unknown_outputs` |
| flow | `flow/flow.tcl`: the stock OpenROAD flow on sky130hd at 8 MHz, slow and fast corners, 5 % derate | `route_violations`, `setup_slack_ns`, `hold_slack_ns` |

The model is held to the transistors by `make linearity`, outside CI. At each corner of `CORNERS` (tt and
ss_hot by default) it converts one 64-cycle row on transistors at each share of full scale in `LEVELS` (the
linearity bench, thirteen levels from 0.05 to 0.95 by default, `JOBS` runs at once), runs the extraction of
that corner (the command bench linearity_params) and converts the line steps read from those rows as 64-cycle
rows of the model (`bench/model/linearity_tb.sv`). `model/linearity.tcl` reads each conversion as
x_est = (VFS (count + 1/2) + (Cint/Cs) u[N]) / (N + 1), which holds for an ideal integrator whatever the
comparator decides, fits a straight line to x_est against the line step on each side, and writes each level's
deviation from it in LSB of VFS/1024, with the model's less the transistors', to `OUT/CORNER.txt`
(`build/linearity` by default). `ROWS=FOLDER` re-reads finished transistor rows from `FOLDER/CORNER` instead
of simulating them again, so the model side can be redone when the model changes. Each transistor level takes
5 to 11 minutes of CPU and the extraction about 7. At least eleven levels between 0.05 and 0.95 are needed,
with one near 0.2 and one near 0.8, and a wrong argument or an incomplete rows folder stops the target before
anything runs.

The datasheet is `doc/datasheet.rst`, with its table of characteristics generated from a signoff run by
`make datasheet-table` and its curves by `make plots`.

## Drawn layout

`layout/draw.tcl` paints the OTA and the integrator around it in Magic, with no router or generator library:
`make layout` writes `build/layout/ota.gds` and `build/layout/integrator.gds` (not committed), and
`make layout-plot` draws `doc/integrator_layout.png` from them with KLayout (`doc/tools/plot_layout.py`). The OTA
is a subcell of its own, with its input pair in common centroid, a dummy at each end of every row, and its
mirrored sources interdigitated; the integrator's Cs and Cint are 0.25 pF MIM units in one common-centroid
array inside a ring of dummy units, with the switches beside their plates. Both sides of each differential
net are routed alike (`make layout` prints the wire length of each pair: sum 281.1 um, out 205.2 um, in
90.8 um on each side). signoff extracts capacitance only. In run I both cells pass DRC and LVS, and the
planted layout fault (`tests/faults/open_sum_bus.patch`, one side's summing bus left open) fails LVS of the
integrator, as it must. The extracted outputs carry 127 and 123 fF and the summing nodes 156 and 154 fF,
and the integrator's loops cross unity at 17.8 and 8.5 MHz at tt against 28.9 and 11.3 MHz on the
schematic (design failures 6.8).

![integrator layout](doc/integrator_layout.png)

## Tools

The project needs these tools on the machine: `signoff` (the sign-off command), xschem, ngspice with d_cosim,
Icarus Verilog, Magic (which paints the layout and which signoff uses to extract it), Netgen (for signoff's
LVS), Yosys, OpenROAD and the OpenROAD flow scripts under `FLOW_HOME` (for the flow bench), KLayout (for the
layout plot alone, outside CI), gnuplot (for the datasheet's curves alone, outside CI), Tcl 8.6 with tcltest
and tcllib, GNU make, and the SKY130 kit under `PDK_ROOT`. `signoff run` prints a
verdict on its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`.

## Use

On a fresh machine of this kind two commands do all the set-up and work:

```
make convert INPUT_MV=250 CYCLES=64   # one conversion at the typical corner: count against the ideal
bash .ci/run                          # everything CI runs: netlists, logic, unit tests, signoff run
```

`make convert` takes a line step in millivolts (full scale 500) and a conversion length of 1024, 256, 64 or 16
cycles, and prints the count with the ideal count N x/VFS. An input outside 0 to full scale reads 0 or the full
count, and a count of 1024 saturates at 1023, so the result never wraps. A missing or malformed argument stops
the target with a message before anything runs. The test command that `.ci/run` calls is `make test`.

## Layout

| path | content |
|---|---|
| `design/xschem/` | one xschem schematic and symbol per cell |
| `design/CELL.spice` | netlists generated from the schematics by `make netlists` |
| `design/column.spice` | the column, written by hand, with the logic through d_cosim |
| `layout/draw.tcl` | the Magic script that paints the OTA and the integrator around it (`make layout`) |
| `rtl/` | the sequencer and counter in SystemVerilog, and its d_cosim wrapper |
| `model/` | the real-number model of the column |
| `flow/` | the stock OpenROAD flow's configuration and constraints for the logic |
| `bench/` | ngspice benches of the rows, the pixel model and the shared bench circuits |
| `bench/blocks/` | one bench per cell |
| `bench/model/` | the CDS rig rows of the extraction and the model's testbenches |
| `scripts/` | Tcl measurements of the benches, the build helpers, the layout plot and the bench time table |
| `tests/` | tcltest suites, the logic bench and reset test, test inputs and planted faults |
| `signoff/` | the sign-off configurations (column, OTA and integrator), the locked limits and the pending list |
| `review/` | the configuration of the crossings run outside CI (`make crossings`) |
| `doc/` | datasheet, design review, design failures, runs outside CI, the crossings' verdict and the plots |
