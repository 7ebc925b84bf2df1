Tauquad datasheet
=================

Tauquad is an 8-bit clock phase interpolator for memory-interface deskew on IHP SG13G2, built
from 1.2 V MOS only. It takes a 2 GHz differential clock and gives a 1 GHz CMOS clock whose phase
you set with an 8-bit code, in steps of 1.406 deg (3.9 ps) over the whole period. A CML divider
makes 1 GHz quadrature square waves, two current-steering integrators turn them into triangles,
and two mixers with segmented current-DAC tails add the triangles in the ratio that the code
sets. The weighted sum of two triangles crosses zero linearly in the weight ratio, so the phase
follows the code with no correction table. A CML-to-CMOS converter squares the sum and drives the
output.

Function
--------

The output phase is 1.406 deg x (code + 0.5) plus a fixed offset. A higher code delays OUT.
With x = code mod 64 and q = code div 64, the decoder weighs the I and Q mixers as the table
shows. The magnitudes of the two weights always add up to 128.

.. list-table:: Mixer weights
   :header-rows: 1
   :widths: 12 16 24 24

   * - Quadrant q
     - Codes
     - I weight
     - Q weight
   * - 0
     - 0 to 63
     - 127 - 2x
     - 1 + 2x
   * - 1
     - 64 to 127
     - -(1 + 2x)
     - 127 - 2x
   * - 2
     - 128 to 191
     - -(127 - 2x)
     - -(1 + 2x)
   * - 3
     - 192 to 255
     - 1 + 2x
     - -(127 - 2x)

CODE is registered on the rising edge of UPD_CLK, and the decoder drives every segment of both
mixers from one register bank, so each code change lands whole. Change CODE while UPD_CLK is low.
After a quadrant change at ss_hot the output phase settles within 0.1 deg 3 to 4 ns after the
update edge (transistors, extracted core, stepped bench at ss_hot, design review cases E8 and
E11), so the benches hold each code for 8 ns and measure it from 4.3 ns after its update
edge. RST_N low selects code 0.

Pins
----

.. list-table:: Pins
   :header-rows: 1
   :widths: 16 10 30 44

   * - Pin
     - Direction
     - Range
     - Description
   * - CLK2G_P, CLK2G_N
     - in
     - 0.55 to 0.95 V, 2 GHz
     - Differential clock, 0.4 V swing around 0.75 V
   * - IREF
     - in
     - 100 uA
     - Reference current, sunk into a diode-connected NMOS
   * - UPD_CLK
     - in
     - 0 to VDD, 250 MHz
     - Code-update clock, CMOS levels
   * - RST_N
     - in
     - 0 to VDD
     - Asynchronous reset of the decoder, active low, which selects code 0
   * - CODE[7:0]
     - in
     - 0 to VDD
     - Phase code, registered on the rising edge of UPD_CLK
   * - SET[3:0]
     - in
     - 0 to VDD, code 0 to 15
     - Integrator current, (SET + 1) x 20 uA. Only SET = 8 (180 uA) is characterised, and every
       figure is given there. At SET = 0 the output fails. The stepped bench at tt, run on a copy
       with SET = 0 (extracted core, other blocks schematic), gave no edge on OUT at any of its 18
       code slots, with OUT held high.
   * - OUT
     - out
     - 0 to VDD, 1 GHz
     - CMOS clock for four sg13g2_buf_16 inputs (17 fF each) and 20 fF of wire
   * - VDD
     - supply
     - 1.08 to 1.32 V
     - Supply of every block and of the decoder
   * - VSS
     - supply
     - 0 V
     - Ground

Operating conditions
--------------------

Every figure is given at the four corners of the table, which cover the supply range and a
junction temperature from -10 to 105 C. Rows that need mismatch run eight fixed-seed samples at
the corners that the row names.

.. list-table:: Corners
   :header-rows: 1
   :widths: 14 12 12 16 30

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors, capacitors, bipolars
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.08 V
     - -10 C
     - wcs
   * - ss_hot
     - ss
     - 1.08 V
     - 105 C
     - wcs
   * - ff_cold
     - ff
     - 1.32 V
     - -10 C
     - bcs

The benches drive each pin through a real source impedance with real edges, and you should
expect the figures to hold only with sources and loads like these.

.. list-table:: Bench sources and loads
   :header-rows: 1
   :widths: 20 80

   * - Pin
     - Source or load
   * - VDD
     - Supply through 0.2 ohm and 1 nH
   * - CLK2G_P, CLK2G_N
     - 50 ohm on each side, 40 ps edges from 10 to 90%
   * - IREF
     - 100 uA with 1 Mohm and 1 pF in parallel
   * - UPD_CLK, CODE[7:0], RST_N
     - 1 kohm, 50 ps edges. RST_N is released at 1 ns.
   * - SET[3:0]
     - 1 kohm to the rails, SET = 8
   * - OUT
     - Four sg13g2_buf_16 on their own supply, 20 fF of wire, and 5 fF on each buffer's output

Figures
-------

The table below gives every row of the sign-off configurations with its limit, its least and
greatest value over the corners and samples, its value at tt, and the run that made it. A row
marked no figure had no value in the runs read, and the table shows no number for it. A stretch
row is printed and gates nothing.

Each figure states its source, which follows from the row's bench and from the netlist that the
run simulated, as signoff kept it in the run's folder.

.. list-table:: Sources of the figures
   :header-rows: 1
   :widths: 30 70

   * - Source
     - Meaning
   * - extracted core, other blocks schematic
     - Transistor simulation of the whole circuit or of a block bench, with the drawn mixers core
       as its extracted and reduced netlist and the blocks around it as schematics with junction
       areas and estimated wire loads. signoff writes "schematic" for these runs, because the
       blocks around the core are not drawn.
   * - extracted core
     - Transistor simulation of the drawn mixers core alone, after extraction.
   * - schematic
     - Transistor simulation in which every block, the mixers core included, is its schematic.
   * - model
     - The Python error model, with parameters from block simulations at the same corner.
   * - RTL in Icarus
     - The decoder's self-checking testbench and reset test in Icarus Verilog.
   * - routed decoder
     - The decoder after the kit's OpenROAD flow.
   * - estimate from .noise
     - Jitter estimated from .noise of the mixers and converter, since ngspice has no periodic
       noise analysis.

.. include:: datasheet_tables.rst

Plots
-----

.. include:: datasheet_plots.rst

Generating the tables and plots
-------------------------------

The tables and plots are generated from the last whole sign-off run. After ``make test`` (or
``signoff run signoff/tauquad.toml`` and ``signoff run signoff/mixers.toml``) and ``make sim``,
run the generator with a label that names the run.

.. code-block:: sh

   make datasheet RUN="the clean-clone CI run of 19b7d84"

The generator reads ``build/signoff/tauquad/spec/values.csv`` and
``build/signoff/mixers/spec/values.csv``, the limits of both configurations, and the open items in
``signoff/pending``. It refuses a missing values file and any line that is not whole. For the phase
plot it reads every ``model_phases.csv`` (columns code, phase_deg and error_deg, 256 codes) under
``build/signoff/tauquad/spec/model``, and writes the stepped codes of each corner's steps run to
``build/datasheet/steps_errors_CORNER.csv`` (columns code and error_deg), from the phase figures
that the steps bench prints. The waveform plot comes from the preview run of ``make sim`` at tt.
``python3 -m tauquad.datasheet --help`` lists the options, with which you can name other runs.
