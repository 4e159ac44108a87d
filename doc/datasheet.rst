===============================================
akecds column ADC with autozeroed CDS amplifier
===============================================

1. Description
==============

akecds is one column of a column-parallel image-sensor readout on SKY130. It takes the column line of a pixel
source follower, forms the difference between its reset and signal levels in an autozeroed correlated
double-sampling (CDS) amplifier, and converts that difference with a first-order incremental sigma-delta
modulator whose one-bit decisions are counted over 1024 cycles of a 4 MHz clock. Full scale is 500 mV of line
step, the result is a 10-bit count, and the column runs from one supply of 1.62 to 1.98 V between -20 and
85 C.

The CDS amplifier stores its OTA offset on its feedback capacitors, so the column offset is set by the
integrator alone. The integrator starts each conversion half a step below zero, so the count is the rounded
value of N x/VFS and the comparator offset only moves the integrator state. The count saturates at 1023 and
never wraps.

The blocks of one column are shown below. The pixel, the references and the bias current come from the
bench, and the logic is SystemVerilog run in ngspice through d_cosim.

::

   pixel --pix--+--[cds_amp]==cds==[integrator]==int==[comparator]--q--+--> column_logic
                |                    ^  ^                             |      d[9:0] done
            [csload]          dac A  |  | dac B                       |      az sin int_rst conv half
                              [fbdac]<--------------------------------+      rowrst rowtx
                                VREFP VREFN VCM
   clk --[clkgen]-- c1 c2 (CMFB, free-running), p1 p1d p2 p2d (integrator, comparator), gated by conv
   IBIAS --[bias]-- vbl vbn vbp vcn vcp

The cells are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Cell
     - Function
     - View in the figures below
   * - csload
     - NMOS sink of 6 uA for the pixel follower, with an RC filter on its gate line
     - schematic
   * - bias
     - mirrors the 1 uA reference into every bias of the column
     - schematic
   * - ota
     - folded-cascode fully differential OTA with switched-capacitor CMFB, used by the CDS amplifier
       (refreshed in c2) and the integrator (refreshed in c1, which coincides with p1)
     - extracted layout
   * - cds_amp
     - offset-storing unity-gain CDS amplifier, Cin = Cf = 6 pF of MIM per side
     - schematic around the extracted OTA
   * - integrator
     - fully differential SC integrator, Cs two 0.25 pF units and Cint four per side
     - extracted layout
   * - fbdac
     - two-level feedback switches, (VREFP, VREFN) for a 1 and (VCM, VCM) for a 0
     - schematic
   * - comparator
     - strobed StrongARM with NAND latch
     - schematic
   * - clkgen
     - non-overlapping two-phase clock generator
     - schematic
   * - column_logic
     - sequencer and saturating 10-bit counter, sky130_fd_sc_hd
     - RTL in Icarus; routed by the stock OpenROAD flow

2. Pins
=======

The pins of the column are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Type
     - Function
   * - pix
     - analog in
     - column line of the pixel follower, loaded by csload
   * - clk
     - digital in
     - conversion clock, 4 MHz (8 MHz with slow_cds)
   * - rst_n
     - digital in
     - asynchronous reset of the logic, active low
   * - start
     - digital in
     - sampled on a rising clock edge, starts a row; held high, rows follow each other
   * - len[1:0]
     - digital in
     - conversion length N: 0 gives 1024, 1 gives 256, 2 gives 64, 3 gives 16 cycles
   * - slow_cds
     - digital in
     - holds each CDS cycle for two clocks, for the 8 MHz clock
   * - ibias
     - analog in
     - 1 uA reference current sunk from the pin
   * - vrefp, vrefn
     - analog in
     - DAC references, 1.05 V and 0.55 V
   * - vcm
     - analog in
     - common-mode reference, 0.8 V
   * - d[9:0]
     - digital out
     - count of the last row, valid from done
   * - done
     - digital out
     - high for one cycle when d[9:0] is latched
   * - rowrst, rowtx
     - digital out
     - pixel reset and charge transfer requests to the row driver
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

3. Operating conditions
=======================

The column is specified over the conditions in the following table. The sign-off corners are tt (1.8 V,
27 C), ss_cold (1.62 V, -20 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C), with high resistors and
capacitors at ss and low ones at ff.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - Minimum
     - Typical
     - Maximum
   * - Supply vdd
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Temperature
     - -20 C
     - 27 C
     - 85 C
   * - Clock
     -
     - 4 MHz
     - 8 MHz with slow_cds
   * - vcm
     -
     - 0.8 V
     -
   * - vrefp - vrefn (VFS)
     -
     - 0.5 V
     -
   * - ibias
     -
     - 1 uA
     -
   * - Column line dark level
     - vdd - 0.8 V
     -
     - vdd - 0.6 V
   * - Line step at full scale
     -
     - 0.5 V
     -

4. Sequence and timing
======================

A row starts when start is sampled high on a rising clock edge, and its cycles count from that edge. The
sampling switches az and sin open on the falling edge of cycles A = 10 and S = 22, so a row of N cycles lasts
N + 24 clocks, 262 us at N = 1024 and 4 MHz. The phases of a row are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Cycles
     - Phase
     - Controls
   * - 1 to 3
     - pixel reset
     - rowrst high, az and sin closed, int_rst high
   * - 4 to 9
     - settle
     - the line and the autozero loop settle
   * - 10
     - sample reset
     - az opens on the falling edge
   * - 11 to 15
     - transfer
     - rowtx high
   * - 16 to 21
     - settle
     - the line and the CDS output settle
   * - 22
     - hold
     - sin opens on the falling edge
   * - 23
     - preset
     - int_rst low, conv and half high, u[0] = (Cs/Cint)(x - VFS/2)
   * - 24 to 23 + N
     - convert
     - one decision counted on each falling edge
   * - 24 + N
     - done
     - d[9:0] latched, done high

While the column is idle, az and sin stay closed, so a first row finds its loops settled. A start held high
begins the next row in the done cycle. With slow_cds high each of cycles 1 to 23 lasts two clocks, so at
8 MHz the pixel and CDS phases keep their 4 MHz timing and only the conversion runs at 8 MHz.

The integrator follows u[k] = p u[k-1] + g (x - d[k] VFS), with g = Cs/Cint = 0.5 and d[k] = 1 when
u[k-1] > 0. From the preset, (N + 1) x = VFS (count + 1/2) + u[N]/g, so the count lies within half a count
of N x/VFS before offset and gain errors.

5. Electrical characteristics
=============================

The figures below are from RUN_NAME, each the worst at its corner over the values that its bench printed
(the offset row gives the sigma of its 24 seeds at tt). The column benches run the extracted OTA in both of
its uses and the extracted integrator, with every other cell as a schematic netlist with junction areas
and estimated wire loads. The noise figure is an estimate from .noise of the capacitor voltages that the
sampling edges freeze, because ngspice has no periodic noise analysis. The model rows come from the
real-number model in Icarus with parameters taken at the same corner from block runs on the same
netlists, and the logic rows from the RTL in Icarus and the routed layout of the stock OpenROAD flow. A
dash marks a corner at which a row does not run. The table is generated, so its figures carry the
precision that signoff printed.

.. include:: characteristics.rst

The count is judged against N x/VFS, with x read from the column line at the two sampling edges. The
rows without a unit are counts of failed checks or unknown bits.

6. Curves
=========

The curves below are drawn by ``make plots`` (doc/tools/plots.tcl) from the run folders of RUN_NAME. The
transfer curve shows the model's code transitions over the whole range at tt and the counts of the
three 64-cycle conversions on transistors at the four corners.

.. image:: transfer.png

The INL of the model at each corner is shown below, against the line through the first and last code
transitions. The bow comes from the integrator's steps at full-scale levels, which the extracted
integrator makes up to 1.9 % larger than its small-signal gain gives at ss_hot.

.. image:: inl.png

The noise partition at ff and 85 C, the worst corner for noise, is shown below in uV rms at the line:
the term frozen when az opens, the term frozen when sin opens, the integrator's averaged term and the
largest devices of the first two. The terms add in power.

.. image:: noise.png

7. Layout
=========

The OTA and the integrator around it are drawn by one Magic script with no router or generator library.
The OTA's input pair is a common-centroid quad with a dummy at each end of every row, and Cs and Cint
are 0.25 pF MIM units in one common-centroid array inside a ring of dummy units. Both cells pass DRC and
LVS in the cell configurations of the sign-off, and their extracted netlists (capacitance only) stand in
every column bench. The plot below is drawn by ``make layout-plot``.

.. image:: integrator_layout.png

The logic is placed and routed by the stock OpenROAD flow on sky130_fd_sc_hd (``make flow``) with the
8 MHz clock, the slow and fast Liberty corners and a 5 % derate.

8. Open items
=============

The items below are open in ``signoff/pending`` at RUN_NAME and are stated there with their runs.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Item
     - State
   * - inl
     - Missed at ss_hot. The model's INL is 1.05 LSB at ss_hot, 0.91 LSB at ss_cold, 0.62 LSB at tt and
       0.27 LSB at ff_hot in the runs by hand, against 1 LSB. The model follows 64-cycle rows on
       transistors at thirteen levels within 0.09 LSB at tt and 0.21 LSB at ss_hot. The bow comes from
       the extracted integrator's steps at full-scale levels, which overshoot by up to 4.5 mV at ss_hot
       as the OTA recovers from slewing within p2. The integrator circuit was not changed.
   * - inl_half (stretch)
     - Missed, as inl.
   * - planted model fault
     - The clock-generator fault aims at the inl row, which fails without it at ss_cold and ss_hot, so the
       sign-off cannot judge it. At tt a patched copy reads 1.26 LSB against 0.975 LSB.
   * - conversion_8mhz (stretch)
     - Missed with -1.55 counts at ss_cold. At 8 MHz each integrator phase is about half of the time
       that the loop budget assumes.
   * - column CPU time
     - The column simulates at about 2.9 s of CPU a clock cycle at tt, against 2 s in the plan.
   * - CDS transfer at ff, 85 C and 1.62 V
     - A crossing outside the sign-off corners reads -2.20 mV of CDS transfer error at half scale against
       1.95 mV. Its cause is not traced.
   * - one-code sweep at ss_cold
     - The run outside CI timed out, so one-code steps are checked at tt, ss_hot and ff_hot only.
