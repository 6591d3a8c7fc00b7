Mode decoder
============

The decoder turns the two control bits B1 and B0 into the six gate lines of
the switch's arms. It is static 3.3 V logic from the library's logic cells,
with an rppd pull-down on each input, so that an input left open reads 0 and
the switch idles. You build it with ``python -m ditlay build`` as the cell
``decoder``, and signoff/primitives.toml signs it off with the primitives at
the library's three corners.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Net
   * - B1, B0
     - in
     - control bits, each pulled down to VSS by 204 kOhm
   * - RXSE, TXSE, CALSE
     - out
     - gate lines of the Rx, Tx and Cal series arms
   * - RXSH, TXSH, CALSH
     - out
     - gate lines of the Rx, Tx and Cal shunt arms
   * - VDD, VSS
     - supply
     - 3.3 V and ground, on the Metal1 rails of the cell row

The inputs are ports on Metal4 at the pull-downs, the outputs on Metal3 above
the cell row, and VDD and VSS on the rails at the row's right end.

Truth table
-----------

.. list-table::
   :header-rows: 1

   * - B1
     - B0
     - Mode
     - RXSE
     - TXSE
     - CALSE
     - RXSH
     - TXSH
     - CALSH
   * - 0
     - 0
     - Idle
     - 0
     - 0
     - 0
     - 1
     - 1
     - 1
   * - 0
     - 1
     - Rx
     - 1
     - 0
     - 0
     - 0
     - 1
     - 1
   * - 1
     - 0
     - Tx
     - 0
     - 1
     - 0
     - 1
     - 0
     - 1
   * - 1
     - 1
     - Cal
     - 0
     - 0
     - 1
     - 0
     - 1
     - 0

Design
------

Two drive-1 inverters make the inverse bits nb1 and nb0. Each output comes
from one drive-4 cell: RXSE = nor2(B1, nb0), TXSE = nor2(nb1, B0),
CALSE = nor2(nb1, nb0), RXSH = inv(B0), TXSH = nand2(B1, nb0) and
CALSH = nand2(B1, B0). The decoder does not enforce break-before-make.

Each output drives a gate line. The load designed for is a series arm at the
design point, two 700 um cells, each 6 kOhm of Rg in series with 1.64 pF of
gate when on. The driver sees at most the two Rg in parallel, 3 kOhm. The
gate line's Rg·Cg is about 10 ns, and doc/sizing.rst, section Bias resistors,
gives 10.6 ns at ss_hot.

The output resistance of a drive-4 stage is not small against 3 kOhm. The
logic cells' bench prints pull_up_uA and pull_down_uA, the output stage's
current with its output at the other rail. The table gives the least of these
over logic_inv_x4, logic_nand2_x4 and logic_nor2_x4, from
``signoff sim signoff/primitives.toml logic_inv_x4 logic_nand2_x4
logic_nor2_x4 --corner CORNER`` on the extracted netlists, on the commit that
made the decoder's bench follow the design point:

.. list-table::
   :header-rows: 1

   * - Corner
     - Least current of a drive-4 stage
     - VDD over that current
   * - tt
     - 1.98 mA
     - 1.7 kOhm
   * - ss_hot
     - 1.38 mA
     - 2.4 kOhm
   * - ff_cold
     - 2.64 mA
     - 1.2 kOhm

The driver therefore adds to the time that the gate line takes, and Rg·Cg
alone does not set it. The switching bench of a later step measures the
switching time with the decoder in place.

Each pull-down is an rppd array of 8 units of 0.5 um by 50 um in series,
204 kOhm at the kit's typical sheet resistance. It draws 16 uA from an input
held at 3.3 V.

Benches
-------

``python -m ditlay.measure.decoder_bench`` loads every output with its gate
line, the design point's stack of series cells, each its Rg in series with
1.64 pF, and prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Limit
   * - truth_errors, over the four modes
     - decoder_truth
     - 0
   * - open_input_errors, with both inputs driven from 3.3 V through 1 GOhm
     - decoder_open_inputs
     - 0
   * - low_level_V, the highest output that should be low
     - decoder_low_level
     - at most 0.1 V
   * - high_drop_V, the greatest drop below VDD of an output that should be high
     - decoder_high_drop
     - at most 0.1 V
   * - delay_worst_ns, the slowest output after a one-bit mode change
     - decoder_delay
     - at most 1 ns, a tenth of the gate line's Rg·Cg of about 10 ns
   * - delays, the output changes measured
     - decoder_delays
     - 24

The delay run steps through the modes 00 01 11 10 00 10 11 01 00 with 0.1 ns
input edges, so that each bit rises and falls in both states of the other.
Each delay runs from the 50 % point of the input that changes to the 50 %
point of the output.

Results
-------

Figures of ``signoff sim signoff/primitives.toml decoder_modes --corner
CORNER`` on the commit that made the decoder's bench follow the design point,
on the extracted netlist, with 6 kOhm of Rg:

.. list-table::
   :header-rows: 1

   * - Corner
     - Truth errors
     - Open-input errors
     - Open input
     - Worst delay
   * - tt
     - 0
     - 0
     - 0.67 mV
     - 0.56 ns
   * - ss_hot
     - 0
     - 0
     - 0.76 mV
     - 0.84 ns
   * - ff_cold
     - 0
     - 0
     - 0.60 mV
     - 0.45 ns

Every output stayed within 1 uV of its rail in every mode. With
``--schematic``, on the Hdl21 netlist, the worst delay was 0.50 ns at tt,
0.72 ns at ss_hot and 0.38 ns at ff_cold.

With 12 kOhm of Rg, on the commit that added this document, the extracted
worst delays were 0.53, 0.76 and 0.44 ns. The lower Rg loads each output more,
so the delay to the output's 50 % point grew a little.
