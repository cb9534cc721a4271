kite-column datasheet
=====================

kite-column is a companding SAR analog-to-digital converter for the column readout of an image
sensor, on IHP SG13G2 with 1.2 V sg13_lv devices. It converts a differential pixel voltage at
1 MS/s into an 8-bit code on an offset square-root curve over a 10-bit range. Code c has its
threshold at (c/9.2 + 4.6)² − 21.16 LSB of the 10-bit scale, so the dark codes are one LSB wide
and the curve follows a square root above.

The converter samples the input on the bottom plates of two binary cap_cmim arrays of 1024 units
each, through bootstrapped switches. A resistor-loaded preamplifier drives a StrongARM latch, and
a beta-multiplier bias generator with start-up feeds the preamplifier and the top-plate level
VCMT. The conversion control searches the output code in eight decisions, four for the segment
and four within it, and for each trial code it sets the DAC to that code's threshold from a
16-segment piecewise-linear table. A Python fitter writes the product table into the
SystemVerilog control. A second table, for another sensor or display curve, can be loaded through
a serial chain while the converter is powered down, and TSEL chooses between the two. A
conversion takes 16 clocks.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - level
     - use
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
     - analog blocks and logic
   * - VREFP, VREFN
     - reference
     - 0.95 V and 0.15 V
     - DAC drivers only
   * - VINP, VINN
     - analog input
     - 0.15 to 0.95 V each, 0.55 V common mode
     - −0.8 V (dark) to +0.8 V (full well) differential
   * - CLK
     - input
     - 16 MHz or 2 MHz
     - 16 clocks a conversion
   * - PD
     - input
     - high for power-down
     - analog blocks off and the control held in reset
   * - SPEED
     - input
     - 1 for 1 MS/s, 0 for 125 kS/s
     - preamplifier bias and loads
   * - CODE[7:0]
     - output
     - logic levels
     - the last code
   * - DONE
     - output
     - logic levels
     - high for one clock at the end of every conversion, when CODE loads, also when the code repeats
   * - TSEL
     - input, static
     - logic levels
     - 0: product table, 1: loaded table
   * - TLOAD
     - input
     - logic levels
     - with PD high, each rising CLK edge shifts TDI into the loaded table
   * - TDI
     - input
     - logic levels
     - serial table data, from the chip or the previous column's TDO
   * - TDO
     - output
     - logic levels
     - TLOAD AND the table's last bit, changing on the falling CLK edge

In power-down the samplers are held in hold, so their bootstrap capacitors stay charged, and tracking starts on the first rising CLK edge after PD falls. The first code comes with the first DONE, 1.053 µs after release at 1 MS/s in the wake bench.
An input x in 10-bit LSB is 1024 (VINP − VINN + 0.8 V) / 1.6 V, so one LSB is 1.5625 mV.

Modes
-----

.. list-table::
   :header-rows: 1

   * - mode
     - PD
     - SPEED
     - CLK
     - rate
   * - fast
     - 0
     - 1
     - 16 MHz
     - 1 MS/s
   * - slow
     - 0
     - 0
     - 2 MHz
     - 125 kS/s
   * - power-down
     - 1
     - either
     - may run
     - none

Tables
------

.. list-table::
   :header-rows: 1

   * - TSEL
     - table
     - note
   * - 0
     - the product table, compiled into the control
     - ready after every release
   * - 1
     - the loaded table
     - needs a load after power-up, because the storage has no reset

A TSEL change takes effect at the next conversion: its trial 1 is loaded from the newly selected
table at rising edge 1, and the conversion in progress finishes on the table it started with.
The control does not check a loaded table. The fitter refuses a curve whose table the control
cannot use, so a loaded image must come from it:

    python3 -m kite.fitter --curve FILE --load IMAGE

FILE holds one header line and the curve's threshold in 10-bit LSB for codes 0 to 256, one a
line. The image is 16 words of 29 bits, segment 0 first, each word the segment's offset[15:0]
followed by its step[12:0], both in 1/64 LSB and most significant bit first. Segment s holds
codes 16 s to 16 s + 15, and the threshold of code 16 s + m is round(offset + m · step) / 64,
rounded half up. The image file has one word a line, in the order the bits are shifted, the
first character first.

Load timing: with PD high, raise TLOAD, then give 464 rising CLK edges with TDI valid at each,
then lower TLOAD. CLK may run at up to 16 MHz during a load, the clock of the flow's
constraints. TLOAD and TSEL are timed with 10 ns from the rising edge, TDI with 10 ns from the
falling edge. TDO follows the last stage on the falling edge, so the first bit shifted into a
column leaves its TDO 464 edges later and the next column's TDI takes it half a clock after it
changes; a chain of N columns loads in 464 N edges, with the image of the column farthest from
the chain's input first. TDO is low while TLOAD is low.

.. list-table::
   :header-rows: 1

   * - table
     - trial 1
     - first threshold
     - curve
   * - product
     - 322
     - 1 LSB
     - (c/9.2 + 4.6)² − 21.16
   * - slope-4 line (a test case)
     - 512
     - 4 LSB
     - 4 c, a linear 8-bit converter over the 10-bit range
   * - read noise 2 LSB (a test case)
     - 384
     - 2 LSB
     - (c/11.3 + 11.3)² − 11.3², dark codes 2 LSB wide for a sensor with twice the read noise

Transfer function
-----------------

The fitter joins the curve at breakpoints every 16 codes, and every threshold rounded to 10 bits
lies within 1.26 LSB of the curve. The smallest code width is 1 LSB. A conversion starts with
the trial code 322, the threshold of code 128. CODE is the largest c whose threshold D(c) the
input reaches, with the comparator offset added to every threshold alike.

Performance
-----------

Every figure below comes from the clean-clone CI run of 24 December 2026 on commit 91bd334
(``bash .ci/run``, which runs ``signoff run`` on each configuration of signoff/), except the
200-sample offset sigmas. Those come from ``signoff sim signoff/kite_adc.toml offset --corner C
--samples 200`` on commit d4f9912 (23 December 2026), as the comparator layout note records.
Every row passed. kite_adc ends SIGNOFF OPEN, because the four goals of the frugal control below
stand in signoff/pending; the block configurations end SIGNOFF PASS. The source is model for the Python model, extracted where
every block the bench uses is drawn and simulated from its extracted layout (capacitance only,
the arrays with each bit's units joined into one kit instance), RTL for Icarus, and routed for
the OpenROAD flow. The margin is the distance to the limit, in the row's unit.

.. list-table::
   :header-rows: 1
   :widths: 30 12 16 12 16 14

   * - row
     - limit
     - figure
     - margin
     - corner
     - source
   * - eight mid-code levels through 1 kΩ at 1 MS/s, offset removed
     - ≤ 1 code
     - 0
     - 1 code
     - typical, and every corner
     - extracted
   * - wake-up from power-down to the first valid code
     - ≤ 2 µs
     - 1.053 µs
     - 0.947 µs
     - every corner
     - extracted
   * - wake-up, stretch
     - ≤ 1.5 µs
     - 1.053 µs
     - 0.447 µs
     - every corner
     - extracted
   * - comparator input-referred noise, estimate from .noise
     - ≤ 0.8 mV rms
     - 0.280 mV (SPEED high), 0.254 mV (SPEED low)
     - 0.520 mV
     - slow_hot
     - extracted
   * - untrimmed comparator offset sigma, SPEED high, stretch
     - ≤ 3 mV
     - 1.52 mV (typical), 1.59 mV (fast_hot), 200 samples; CI's 20 samples: 1.19 mV (typical)
     - 1.41 mV
     - typical and fast_hot
     - extracted
   * - supply and reference current at 1 MS/s
     - ≤ 200 µA
     - 76.6 µA
     - 123.4 µA
     - typical
     - extracted
   * - the same with the logic's current (goal)
     - ≤ 200 µA
     - 156.9 µA
     - 43.1 µA
     - typical
     - extracted and routed
   * - supply and reference current at 125 kS/s
     - ≤ 40 µA
     - 14.7 µA
     - 25.3 µA
     - typical
     - extracted
   * - the same with the logic's current (goal)
     - ≤ 40 µA
     - 25.3 µA
     - 14.7 µA
     - typical
     - extracted and routed
   * - powered-down current of the analog blocks and references
     - ≤ 1 µA
     - 0.282 µA
     - 0.718 µA
     - fast_hot
     - extracted
   * - bias within 5 % after a 1 µs supply ramp
     - ≤ 1 µs
     - 0.046 µs
     - 0.954 µs
     - every corner, worst slow_cold
     - extracted
   * - bias within 5 % after power-down release, ITAIL averaged over 4 ns
     - ≤ 1 µs
     - 0.184 µs
     - 0.816 µs
     - every corner, worst slow_cold
     - extracted
   * - width yield, 200 untrimmed capacitor mismatch draws, offset removed
     - ≥ 99 %
     - 100 %
     - 1 %
     - every corner
     - model
   * - model against transistors, sixteen transitions next to the eight test levels
     - ≤ 1 LSB
     - 0.125 LSB
     - 0.875 LSB
     - every corner
     - model against extracted
   * - logic bench failures, every code of the product table and two loaded curves in both modes
     - 0
     - 0
     - none
     - no corner
     - RTL
   * - unknown output bits after reset
     - 0
     - 0
     - none
     - no corner
     - RTL
   * - routing violations of the conversion control
     - 0
     - 0
     - none
     - stock flow
     - routed
   * - worst setup slack, 5 % derate
     - ≥ 0 ns
     - 0.21 ns (slow), 1.26 ns (fast)
     - 0.21 ns
     - Liberty slow and fast
     - routed
   * - worst hold slack, 5 % derate
     - ≥ 0 ns
     - 0.19 ns (slow), 0.08 ns (fast)
     - 0.08 ns
     - Liberty slow and fast
     - routed

The rows of the project's own, from the same run:

.. list-table::
   :header-rows: 1
   :widths: 30 12 16 12 16 14

   * - row
     - limit
     - figure
     - margin
     - corner
     - source
   * - bit capacitance against its binary share
     - ≤ 0.1 %
     - 0.097 %
     - 0.003 %
     - every corner, worst slow_hot
     - extracted
   * - the same at 1.08 V on the fast corner
     - ≤ 0.1 %
     - 0.036 %
     - 0.064 %
     - fast_hot, 1.08 V
     - extracted
   * - drift while trial 1 (D = 322 against x = 1019.8) is held, 3 to 4.5 clocks after it starts
     - ≤ 0.25 LSB
     - 0.048 LSB (SPEED low), 0.017 LSB (SPEED high)
     - 0.202 LSB
     - fast_hot
     - extracted
   * - the same at 1.08 V
     - ≤ 0.25 LSB
     - 0.126 LSB (SPEED low), 0.046 LSB (SPEED high)
     - 0.124 LSB
     - fast_hot, 1.08 V
     - extracted
   * - decision 1e-5 LSB from the flip point, extrapolated
     - ≤ 29.25 ns
     - 5.94 ns
     - 23.3 ns
     - slow_cold
     - extracted
   * - latch decisions while DECIDE is low
     - 0
     - 0
     - none
     - slow_cold
     - extracted
   * - codes 2, 9 and 40 at 125 kS/s
     - ≤ 1 code
     - 0
     - 1 code
     - fast_hot, slow_cold
     - extracted
   * - largest difference across any sampler device
     - ≤ 1.65 V
     - 1.494 V
     - 0.156 V
     - fast_hot
     - extracted
   * - supply current of the routed control at 16 MHz
     - ≤ 200 µA
     - 80.3 µA
     - 119.7 µA
     - typical Liberty
     - routed
   * - the same at 2 MHz
     - ≤ 40 µA
     - 10.6 µA
     - 29.4 µA
     - typical Liberty
     - routed
   * - the slope-4 line as the loaded table (TSEL high): eight mid-code levels through 1 kΩ at
       1 MS/s, offset removed
     - ≤ 1 code
     - 0
     - 1 code
     - typical
     - extracted

Goals of the frugal control, from the same run. They are not met and stand in signoff/pending
with these figures, after three recorded attempts on the control (the flow note gives them):

.. list-table::
   :header-rows: 1

   * - goal
     - bound
     - figure
   * - the routed control at 16 MHz
     - ≤ 40 µA
     - 80.3 µA
   * - the routed control at 2 MHz
     - ≤ 5 µA
     - 10.6 µA
   * - the converter at 1 MS/s, analog core, references and control
     - ≤ 100 µA
     - 156.9 µA
   * - the converter at 125 kS/s
     - ≤ 18 µA
     - 25.3 µA

Notes on these figures:

- The release figure of the bias generator holds ITAIL averaged over 4 ns to the 5 % band. When
  WAKE falls its edge couples into ITAIL for a fraction of a nanosecond, by 12 % at typical, and
  the start-up bench prints that kick on its own.
- The model bench resolves a transition to a 0.25 LSB bracket and reads its centre, so its
  figures are steps of 0.125 LSB. Every transition lies within its bracket next to the model at
  every corner. The model holds the comparator's flip point from a block run with the bias
  generator's own ITAIL at the corner (+0.06 to +0.13 LSB at the input). The convert bench's
  offset (0.125 LSB, 0.375 LSB at fast_hot) is another quantity, the first transition of whole
  conversions found in 0.25 LSB steps, and is not compared with the model.
- The top plate carries 3.0 % of the array's capacitance to still nets in the model's reading
  of the extraction (64.5 fF in the array, 10 fF of wire to the comparator), the same on both
  sides, because both sides are one drawn array. A block run with the comparator as load read a
  slope of 0.873 across the top plates, so the comparator's input and the sampler's switch add
  about 11 % more. Neither moves a threshold.
- The worst width error of the 200 draws is 0.66 LSB, at code 169, whose width spans the 512
  carry. Comparator noise, printed beside the widths, widens each transition by 0.14 to
  0.18 LSB rms over the corners and does not move it.
- The supply rows are 17 µA and 2 µA higher than on the schematic arrays. The likely cause is
  the Metal4 shield under the bottom plates, which gives the extracted bottom plates about
  1.3 pF a side to VSS for the references to charge at every trial. The rise was not split by a
  run.
- The control's figures are the flow's power report with activity from a zero-delay simulation
  of the routed netlist, with TSEL low. With the slope-4 line loaded and TSEL high it draws
  81.8 µA at 16 MHz. A timed simulation of the same routed netlist with its typical SDF delays
  (``make glitch-power``, run once on a scratch flow run whose figures equal this run's) read
  116.7 µA at 16 MHz: glitches add about 36 µA, 45 %, which no figure here includes.
- The model's wake-up time from the bias block deck is 1.127 µs at every corner, against
  1.053 µs on transistors, because the model takes the latest release phase.

Energy and power
----------------

At 1.2 V, counting every current of the supply rows at the supply voltage, the same run gives:

.. list-table::
   :header-rows: 1

   * - rate
     - analog core and references
     - with the control
   * - 1 MS/s
     - 91.9 pJ a conversion
     - 188.3 pJ a conversion
   * - 125 kS/s
     - 141.2 pJ a conversion
     - 242.7 pJ a conversion

The control's power at 16 MHz splits in the flow's report into 28.0 µW of flip-flops (of which
the cycle counter and the comparator flop, on the free clock, and the 32 candidate flops, each
loaded eight or four times a conversion, take most), 10.4 µW of clock tree and clock gates, and
58.0 µW of other cells, 96.4 µW in all. The 464 flops of the table storage see no clock while
converting and add leakage only; the whole control leaks 0.70 µW at the typical corner.

Plots
-----

Each plot was drawn on 23 December 2026 by ``make datasheet-plots`` on the drawn core, with the
code of the CI run on 93bd37a. The target runs
``signoff sim`` at typical for the model, yield, wake and supply benches into build/datasheet and
then ``python3 -m kite.plots build/datasheet transfer widths wake supply``. Each plot carries its
own command in its corner. The layout plots come from ``make layout-png``.

.. figure:: kite_transfer.png

   Thresholds of the table against the specification's curve, and the transistors' transitions
   from the model bench (left). Right: the table's rounded error against the curve, and the
   transistors' distance from the model.

.. figure:: kite_widths.png

   Code width error of the model over 200 capacitor mismatch draws, least to greatest and sigma
   for every code, against the 1 LSB limit.

.. figure:: kite_wake.png

   Wake-up from a long power-down at 1 MS/s. VCMT charges through the stiff divider while WAKE is
   high, and the first DONE comes 1.053 µs after PD falls.

.. figure:: kite_supply.png

   VDD current over back-to-back conversions in both modes. The dashed line is the supply row,
   the mean of the VDD and reference currents over the shaded span.

.. figure:: kite_bias_layout.png

   Bias generator layout, 13132 µm².

.. figure:: kite_comparator_layout.png

   Comparator layout, 15244 µm².

.. figure:: kite_sampler_layout.png

   Sampler layout (one side), 6208 µm². TOP leaves on TopMetal1 at the right edge, where the
   array's sheet meets it.

.. figure:: kite_cdac_layout.png

   Capacitor array (one side), 14228 µm²: 1024 units under one TopMetal1 sheet with a dummy
   ring, and the switch and driver row along the lower edge.

The layout plots come from ``make layout-png``, one ``layout/png.py`` line a block, for example
``$PYTHON_EXE layout/png.py build/layout/kite_cdac.gds doc/kite_cdac_layout.png kite_cdac 1200``.

Area
----

Area is reported only. Every analog block is drawn:

.. list-table::
   :header-rows: 1

   * - block
     - count
     - area (µm²)
   * - kite_cdac
     - 2
     - 14228 each
   * - kite_sampler
     - 2
     - 6208 each
   * - kite_comparator
     - 1
     - 15244
   * - kite_bias
     - 1
     - 13132
   * - analog blocks in all
     -
     - 69248

The areas are the blocks' bounding boxes from the LVS step of their own configurations. The
routed conversion control has 56950 µm² of cells in a core of 127574 µm² (40 % utilisation set,
45 % after the flow's buffers), of which the 464 flops of the table storage are 22731 µm²; its
cells were 15300 µm² before the table was added. The wires between the blocks are not drawn, so
the converter's whole area is the sum above plus the control and that wiring: 0.126 mm² with
the control's cells alone.

Commands
--------

.. list-table::
   :header-rows: 1

   * - command
     - what it does
   * - ``make all test``
     - builds the table, the co-simulation images and both layouts, runs pytest and then
       ``signoff run`` on every configuration
   * - ``signoff sim signoff/kite_adc.toml BENCH --corner C``
     - one bench at one corner, for example convert, model or yield
   * - ``make flow``
     - the stock OpenROAD flow on the conversion control into build/flow
   * - ``make glitch-power``
     - the routed control of build/flow simulated with its typical SDF delays, against zero delay
   * - ``python3 -m kite.fitter --curve FILE --load IMAGE``
     - the load image of another curve, refused where the control cannot use its table
   * - ``make datasheet-plots``
     - the plots above
   * - ``make crossings``
     - each block's bench at the crossings of the corners, outside CI
