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

## Results

RESULTS_TABLE

## Tools

The project needs these tools on the machine: `signoff` (the sign-off command), xschem, ngspice with d_cosim,
Icarus Verilog, Tcl 8.6 with tcltest, GNU make, and the SKY130 kit under `PDK_ROOT`. `signoff run` prints a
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
| `rtl/` | the sequencer and counter in SystemVerilog, and its d_cosim wrapper |
| `bench/` | ngspice benches of the rows, the pixel model and the shared bench circuits |
| `bench/blocks/` | one bench per cell |
| `scripts/` | Tcl measurements of the benches and the build helpers |
| `tests/` | tcltest suites, the logic test, test inputs and planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failures and runs outside CI |
