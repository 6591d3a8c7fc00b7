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

Each output drives a gate line. The load designed for is an arm of two 700 um
cells, each 12 kOhm of Rg in series with 1.64 pF of gate when on. The driver
sees at most the two Rg in parallel, 6 kOhm, and a drive-4 stage delivers
about 2 mA at tt, so the gate line's Rg·Cg of about 20 ns, and not the
driver, sets the switching time.

Each pull-down is an rppd array of 8 units of 0.5 um by 50 um in series,
204 kOhm at the kit's typical sheet resistance. It draws 16 uA from an input
held at 3.3 V.

Benches
-------

``python -m ditlay.measure.decoder_bench`` loads every output with its gate
line and prints:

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
     - at most 2 ns, a tenth of the gate line's Rg·Cg
   * - delays, the output changes measured
     - decoder_delays
     - 24

The delay run steps through the modes 00 01 11 10 00 10 11 01 00 with 0.1 ns
input edges, so that each bit rises and falls in both states of the other.
Each delay runs from the 50 % point of the input that changes to the 50 %
point of the output.

Results
-------

Figures of ``signoff run signoff/primitives.toml`` on the commit that added
this document, on the extracted netlist:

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
     - 0.53 ns
   * - ss_hot
     - 0
     - 0
     - 0.76 mV
     - 0.76 ns
   * - ff_cold
     - 0
     - 0
     - 0.60 mV
     - 0.44 ns

Every output stayed within 1 uV of its rail in every mode.
