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
`sin` edge of the 95 % row; A = 11 and S = 22 left 30 and 58 uV. A = 10 and S = 22 read at most 39 uV
and 3.8 mV at the four corners (`signoff sim signoff/akecds.toml conv` of 2026-12-23, before the decision
register), with the row overhead at the limit of 24 cycles. The conv bench integrates with Gear, because
trapezoidal integration rings by up to 20 uV from cycle to cycle at ff_hot.

With `slow_cds` high when `start` is sampled, each of cycles 1 to S + 1 lasts two clocks. `az` and `sin` open
on the second falling edge of their cycle, and the preset takes the second clock of cycle S + 1, so the
preset step is integrated once. At an 8 MHz clock the pixel and CDS phases then keep their 4 MHz timing, and a
row lasts N + 2S + 3 = N + 47 clocks. The conv_fast bench sets it.

## Results

All figures are from the schematic netlists in `design/` (no layout is extracted yet, and the model is not
built). Run A is `signoff run signoff/akecds.toml` of 2026-12-22, started 14:01 UTC on this kind of machine;
run B is `signoff sim signoff/akecds.toml ota_cds --corner tt,ss_cold,ss_hot,ff_hot` of 2026-12-22, 15:01 UTC,
on the same tree with the droop read from one operating point (run A's ota_cds still read it from a second one,
which gave a false figure at ss_cold, as the design failures tell under 'Hold leakage of 37 uA at ss_cold').
Run C is `signoff sim signoff/akecds.toml BENCH --corner CORNER` of 2026-12-22, 22:30 to 23:40 UTC, one corner
at a time, for noise, ota_cds, ota_int and startup at the four corners and power at tt, on the tree with the
noise changes (vbl filter, OTA currents and sinks, CDS output load, Cin = Cf = 6 pF). Runs A and B are of the
first cut. Of the conversion benches only conv at ss_hot ran again in run C, and it misses until the
sequencer's A and S are set for the slower CDS settling (design failures, Open); the offset bench has not run
again. Each figure is the worst over the corners that its
row names (tt, ss_cold, ss_hot and ff_hot unless the row says otherwise).

| row | limit | figure | at | result | run |
|---|---|---|---|---|---|
| conversion | -1 to 1 count | -0.43 to +0.54 counts on the first cut; -3.01 and -1.23 counts at ss_hot on the present tree, A = 5 and S = 12 | ss_hot, 5 and 95 % | met on the first cut, missed now | A, C |
| conversion_full (tt) | -2 to 2 counts | -4.53 counts (400 against 404.53) | tt | missed, pending | A |
| conversion_8mhz (stretch) | -1 to 1 count | -4.75 counts | ss_hot | missed | A |
| ota_gain_cds | at least 66 dB | 68.25 dB | ss_hot, transfer at full scale | met | C |
| ota_gain_int | at least 66 dB | 72.98 dB | ss_hot | met | C |
| pm_cds_dm | at least 55 deg | 83.4 deg | ss_cold, hold with Cs disconnected | met | C |
| pm_cds_cm | at least 55 deg | 88.2 deg | ff_hot | met | C |
| pm_int_dm | at least 55 deg | 65.0 deg | ff_hot | met | C |
| pm_int_cm | at least 55 deg | 85.9 deg | ff_hot | met | C |
| startup | at most 20 us | 18.4 us | tt and ss_hot | met | C |
| offset (tt, 24 samples) | sigma at most 2 mV | 1.58 mV sigma (mean -1.84 mV) | tt | met | A |
| noise (85 C) | at most 150 uV rms | 124.3 uV rms | ff at 85 C | met | C |
| power (tt) | at most 120 uW | 73.8 uW | tt | met | C |
| cds_droop (the project's own) | -0.25 to 0.25 mV | +0.123 mV | ff_hot, zero signal | met | C |
| model_agreement, inl, logic_bench, logic_reset, flow_routed, flow_setup, flow_hold | | not built | | pending | |

The unmet rows and the parts not built yet are listed with their reasons in `signoff/pending`, which CI
prints. `doc/review_runs.rst` holds the design-review runs outside CI.

Time of each bench in run A, the command that CI runs. ngspice runs one thread a run, and signoff ran up to
eight runs side by side with one or two other simulations on the eight cores, so these are elapsed minutes
from each run's deck to its last output, an upper bound on its CPU time; ngspice's own CPU time is not
printed by the benches.

| bench | runs | minutes, all runs | longest run |
|---|---|---|---|
| conv | 4 corners | 87.6 | 23.9 (ss_cold) |
| conv_fast | 4 corners | 89.3 | 24.3 (ss_cold) |
| conv_full | tt | 83.3 | 83.3 |
| ota_cds | 4 corners | 32.6 | 8.5 (ff_hot) |
| ota_int | 4 corners | 8.2 | 2.2 (ss_cold) |
| startup | at most 20 us | 18.4 us | tt and ss_hot | met | C |
| offset | 24 samples at tt | 116.0 | 6.4 |
| noise | 4 corners at 85 C | 4.9 | 1.3 |
| power | tt | 4.8 | 4.8 |

The whole spec check took 83 minutes and the planted fault 1.7 minutes. conv_full is the long pole and has
a time-out of 90 minutes, against 45 in the plan; that is on the pending list.

## Tools

The project needs these tools on the machine: `signoff` (the sign-off command), xschem, ngspice with d_cosim,
Icarus Verilog, Magic (which paints the layout and which signoff uses to extract it), Netgen (for signoff's
LVS), KLayout (for the layout plot alone, outside CI), Tcl 8.6 with tcltest, GNU make, and the SKY130 kit
under `PDK_ROOT`. `signoff run` prints a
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
| `bench/` | ngspice benches of the rows, the pixel model and the shared bench circuits |
| `bench/blocks/` | one bench per cell |
| `scripts/` | Tcl measurements of the benches, the build helpers, the layout plot and the bench time table |
| `tests/` | tcltest suites, the logic test, test inputs and planted faults |
| `signoff/` | the sign-off configurations (column, OTA and integrator), the locked limits and the pending list |
| `review/` | the configuration of the crossings run outside CI (`make crossings`) |
| `doc/` | design review, design failures, runs outside CI, the crossings' verdict and the layout plot |
