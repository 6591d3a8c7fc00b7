Primitive library
=================

This guide covers how the switch cells and arms are drawn and what they
measure after extraction. The README lists every primitive with its ports and
sizes.

Switch cell layout
------------------

A switch cell is one multi-finger sg13_hv_nmos in an isolated p-well. Its
wiring is drawn so that it adds little capacitance from D to S:

* Over each finger, the source and drain stripes are the device's own Metal1
  and nothing else.
* Each stripe goes up to Metal2 through vias at the end of the finger that
  faces its bus, source stripes at the bottom and drain stripes at the top.
  The vias cover 45 % of the finger, at most 4.5 um. A finger under 1 um has
  vias over its whole length.
* Metal2 runs from the vias to the bus, so source and drain Metal2 never run
  side by side over the middle of a finger.
* The source bus lies below the fingers and the drain bus above them. Each is
  9 um wide on Metal2 to Metal4.

An arm stacks its cells upwards and joins each cell's drain bus to the source
bus of the cell above in Metal4 bars at most 10 um wide and 1 um apart. A
wider bar would need slits (kit rule Slt.c, 30 um).

Measuring Ron and Coff
----------------------

The bench ``python -m ditlay.measure.ron_coff CELL`` runs under signoff as a
command bench on the cell's netlist extracted with wire resistance, and on its
Hdl21 netlist when you give ``--schematic``. It biases the cell as the switch
does, with both channel ends at 0 V DC, VDD at 3.3 V and the well table
attached, and prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Gate
     - How it is measured
   * - ron_ohm
     - VDD
     - DC step of ±5 mV from terminal to terminal, so that the wiring counts
   * - ron_ac_ohm
     - VDD
     - 1 / Re(Y11) at 1 kHz, the second analysis of Ron
   * - coff_ds_fF
     - 0 V
     - −Im(Y21) / ω at 2.45 GHz, with the second end held at 0 V
   * - coff_ds_nodal_fF
     - 0 V
     - Y21 from the second end's voltage over loads of 50 Ohm and 1 kOhm, the
       second analysis of Coff
   * - coff_dg_fF
     - 0 V
     - Im(Y11 + Y21) / ω, from the first end to ground
   * - ron_coff_fs
     -
     - ron_ohm times coff_ds_fF
   * - wells_attached_on, wells_attached_off
     - VDD, 0 V
     - wells whose n-well lies within 0.1 V of VDD and whose body within
       0.1 V of 0 V after .op
   * - ron_ratio, coff_ratio, ron_coff_ratio
     -
     - each figure after extraction over the schematic's

The run fails when its two analyses of Ron or of Coff differ by more than
2 %, or when a figure is missing or garbled. To see every figure of one
bench at the three corners, run:

.. code-block:: sh

   signoff sim signoff/primitives.toml ron_coff_w700

signoff/primitives.toml extracts switch_cell_w40_f5, switch_cell_w200_f5,
switch_cell_w700_f10 and the three arms with ``parasitics = "rc"`` and runs
the bench on each. Its [[spec]] rows are the project's own:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Where it comes from
   * - ron_coff_w700
     - at most 475 fs, at tt
     - 1.65 times the schematic's 288 fs, which is 1.1 times the Ron and 1.5
       times the Coff of the two rows below
   * - ron_coff_ratio_w700
     - at most 1.65, every corner
     - the same at each corner
   * - ron_ratio_w700
     - at most 1.10, every corner
     - Ron with wire resistance within 10 % of the schematic's
   * - coff_ratio_w700
     - at most 1.5, every corner
     - wiring capacitance from D to S at most half the device's own
   * - wells_attached_on_CELL, wells_attached_off_CELL
     - equal to the cell's wells
     - a well table that falls off a netlist fails sign-off

Results
-------

Figures of ``signoff run signoff/primitives.toml`` on the commit that added
this table, extracted with wire resistance, against the Hdl21 netlist in
brackets. Every run counted every well attached, on and off.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Ron (Ohm)
     - Coff D to S (fF)
     - Coff D to ground (fF)
     - Ron·Coff (fs)
   * - switch_cell_w700_f10
     - tt
     - 2.209 (1.993)
     - 195.2 (144.3)
     - 45.5
     - 431 (288)
   * - switch_cell_w700_f10
     - ss_hot
     - 3.107 (2.891)
     - 203.1 (151.9)
     - 44.0
     - 631 (439)
   * - switch_cell_w700_f10
     - ff_cold
     - 1.694 (1.478)
     - 192.0 (142.5)
     - 44.5
     - 325 (211)
   * - switch_cell_w200_f5
     - tt
     - 7.473 (7.057)
     - 54.3 (38.3)
     - 25.4
     - 405 (271)
   * - switch_cell_w40_f5
     - tt
     - 37.06 (35.28)
     - 8.91 (6.43)
     - 10.1
     - 330 (227)
   * - arm_n2_w200_f5
     - tt
     - 14.97 (14.11)
     - 17.6 (13.4)
     - 45.3
     - 264 (189)
   * - arm_n3_w200_f5
     - tt
     - 22.46 (21.17)
     - 6.26 (5.09)
     - 54.7
     - 141 (108)
   * - arm_n4_w200_f5
     - tt
     - 29.96 (28.23)
     - 2.21 (1.85)
     - 58.5
     - 66 (52)

The 700 um cell meets its Ron·Coff and Coff rows at every corner. Its Ron
with wire resistance is 1.075, 1.108 and 1.146 times the schematic's at
ss_hot, tt and ff_cold, over the 1.10 of its row at tt and ff_cold, so
primitives:spec:ron_ratio_w700 stays on signoff/pending.

Layout variants
---------------

Each row below is the 700 um cell at tt. The first row and the chosen one
come from ``signoff sim signoff/primitives.toml ron_coff_w700`` on committed
layouts. The others are scratch runs of the same bench through a scratch
configuration, each on a layout drawn with the generator's constants changed
as the row says. Those drawings were not committed. Unless a row says
otherwise, the fingers are 10 um wide, each stripe end has one column of vias
and 0.5 um of Metal2, and the buses run on Metal2 to Metal4. The schematic
gives 1.993 Ohm and 144.3 fF at 10 um fingers, 2.016 Ohm and 143.5 fF at
5 um, and 2.004 Ohm and 143.4 fF at 7 um.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Stripes and vias
     - Buses
     - Ron (Ohm)
     - Coff D to S (fF)
     - Ron·Coff (fs)
   * - First layout
     - Metal1 to Metal3 over the whole finger
     - 3 um
     - 2.292
     - 386.6
     - 886
   * - 1a
     - Metal1 only, 1 um of vias at the end
     - 3 um
     - 2.541
     - 187.8
     - 477
   * - 1b
     - as 1a
     - 6 um
     - 2.449
     - 187.9
     - 460
   * - 1c
     - as 1a, 140 fingers of 5 um
     - 3 um
     - 2.498
     - 196.6
     - 491
   * - 1d
     - as 1c
     - 6 um
     - 2.356
     - 196.8
     - 464
   * - 2a
     - Metal1 only, 3 um of vias
     - 6 um
     - 2.270
     - 191.9
     - 436
   * - 2b
     - as 2a
     - 6 um, up to Metal5
     - 2.265
     - 192.7
     - 436
   * - 2c
     - Metal1 only, 4.5 um of vias
     - 6 um
     - 2.241
     - 195.2
     - 437
   * - 2d
     - as 2c
     - 6 um, up to TopMetal1
     - 2.236
     - 196.7
     - 440
   * - 2e
     - as 2c, Metal2 0.3 um wide
     - 6 um
     - 2.263
     - 193.4
     - 438
   * - 2f
     - Metal1 only, 3 um of vias
     - 9 um
     - 2.238
     - 192.0
     - 430
   * - 2g, chosen
     - Metal1 only, 4.5 um of vias
     - 9 um
     - 2.209
     - 195.2
     - 431
   * - 2h
     - Metal1 only, 4.9 um of vias
     - 9 um
     - 2.204
     - 196.0
     - 432
   * - 2i
     - Metal1 only, 4.5 um of vias
     - 12 um
     - 2.194
     - 195.1
     - 428
   * - 3a
     - 140 fingers of 5 um, 2 um of vias
     - 6 um
     - 2.289
     - 200.8
     - 460
   * - 3b
     - as 3a
     - 6 um, up to TopMetal1
     - 2.273
     - 207.7
     - 472
   * - 3c
     - 100 fingers of 7 um, 3 um of vias
     - 6 um
     - 2.264
     - 193.5
     - 438
   * - 3d
     - as 2c, Metal1 widened to 0.29 um over the finger
     - 6 um
     - 2.238
     - 200.2
     - 448
   * - 3e
     - as 2c, Metal1 widened to 0.40 um
     - 6 um
     - 2.233
     - 211.8
     - 473
   * - 3f
     - as 3a, Metal1 widened to 0.40 um
     - 6 um
     - 2.285
     - 217.9
     - 498
   * - 3g
     - as 2g, two columns of vias
     - 9 um
     - 2.185
     - 220.1
     - 481
   * - 3h
     - as 2f, two columns of vias
     - 9 um
     - 2.214
     - 208.8
     - 462
   * - 3i
     - as 3a, two columns of vias
     - 9 um
     - 2.216
     - 224.1
     - 497
   * - 3j
     - Metal1 and Metal2 over the whole finger
     - 6 um
     - 2.226
     - 293.6
     - 653

Only 3g reaches a Ron within 10 % at tt (1.096), and its wiring capacitance
is 76 fF, over the half of the device's own. Narrower fingers did not pay.
Against 10 um fingers with the same buses, 5 um fingers lowered Ron by
0.04 Ohm with 1 um of vias (1c against 1a) and raised it by 0.05 Ohm with the
longest vias that fit (3a against 2c), and 7 um fingers gave the Ron of 2a
(3c). Coff rose each time.

Where the wiring resistance lies
--------------------------------

A scratch DC run of variant 2c's extracted netlist at tt weighed each wire
resistor by the square of its share of the current. Of its 0.247 Ohm, 0.125
lie on the drain side and 0.122 on the source side. About 0.03 Ohm a side
lies in the resistors that leave the port label. Most of the rest lies in the
branches from the bus to each stripe's device terminals, 2.7 to 11 Ohm each.
Magic's typical table gives 17 Ohm for each diffusion contact and 9 Ohm for
each Via1, and the stripe's Metal1 and Metal2 add to that.

Known limits
------------

* Magic extracts every metal, contact and via resistance at its typical
  value, at every corner. At ff_cold (−40 °C) the wiring is therefore
  extracted higher than it would be, which is where ron_ratio_w700 is
  worst.
* The arms' Coff from A to Z is small because the nodes between cells are
  loaded by their capacitance to ground. Their isolation in the switch is
  judged by the switch's own sp bench.
