T/R/Calibration switch
======================

The switch joins an antenna port to a transmitter, a receiver and a
calibration source for one element of a digital beam-forming array at
2.45 GHz. It is built only from the library's primitives, and every size comes
from the design point, design/trcal_switch.toml. It has a schematic and no
layout yet, so signoff holds the schematic to every row of the specification.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Net
   * - ANT
     - antenna, DC-coupled at 0 V
   * - TX
     - transmitter, DC-coupled at 0 V
   * - RX
     - receiver, DC-coupled at 0 V
   * - CAL
     - calibration source, behind a DC block
   * - B1, B0
     - control bits, each pulled down to VSS, so that open inputs idle
   * - VDD, VSS
     - 3.3 V and ground

The parts around the switch must present 0 V DC at ANT, TX and RX, or block
their own bias. The figures in this document hold with VSS joined to the
ground of the RF ports with no inductance between them. Inductance in that
return lies in series with every shunt arm of the switch and of the
attenuator, so it lowers the isolation between the ports and moves the Cal to
Rx loss. Join VSS to the ports' ground on the chip, not through a bond wire of
its own.

Modes
-----

.. list-table::
   :header-rows: 1

   * - B1
     - B0
     - Mode
     - Series arms on
     - Shunt arms on
     - Path
   * - 0
     - 0
     - Idle
     - none
     - Rx, Tx, Cal
     - none
   * - 0
     - 1
     - Rx
     - Rx
     - Tx, Cal
     - ANT to RX
   * - 1
     - 0
     - Tx
     - Tx
     - Rx, Cal
     - TX to ANT
   * - 1
     - 1
     - Cal
     - Cal
     - Tx
     - CAL to RX

doc/decoder.rst gives the decoder that sets the gate lines. It has no
break-before-make.

Design
------

The Rx series arm joins ANT and RX, the Tx series arm TX and ANT, and the
Cal series arm the Cal node and RX, so that Cal mode drives the receiver from
its far end. A shunt arm joins each of RX, TX and the Cal node to VSS. The
Cal path runs from CAL through a DC block and the attenuator to the Cal node.
An rppd bleed holds each of ANT, TX and RX at 0 V.

.. list-table::
   :header-rows: 1

   * - Element
     - At the design point
   * - Stack
     - 2 cells in every arm
   * - Rx and Tx series cells
     - 70 fingers of 10 um, 700 um (switch_cell_w700_f10_rg6000_rnw25000)
   * - Cal series cells
     - 60 fingers of 5 um, 300 um (switch_cell_w300_f5_rg6000_rnw25000)
   * - Shunt cells
     - 100 fingers of 5 um, 500 um (switch_cell_w500_f5_rg6000_rnw25000)
   * - Rg, Rb and Rnw of every cell
     - 6, 12 and 25 kOhm
   * - Cal DC block
     - 6 pF (dc_block_c6p)
   * - Attenuator
     - an 18.5 dB rppd pi pad for 50 Ohm (attenuator_l18p5)
   * - Bleeds
     - 4 rppd units of 0.5 um by 50 um in series, about 102 kOhm

The sizing study writes the design point with ``make sizing``, from sweeps of
the arms on their Hdl21 netlists and extracted with wire resistance.
doc/sizing.rst gives its tables, the rule behind each size and the margin of
every binding row. The study takes the least DC block that holds the Cal
return loss and whose pad holds the Cal to Rx loss within its target of 19.5
to 20.5 dB at every corner, on the extracted arms. It sets the pad's own loss,
in steps of 0.5 dB, so that the Cal to Rx loss lies nearest to 20 dB at its
worst corner.

The attenuator's arm values come from the pi-pad formula: 63.5 Ohm for each
shunt arm and 207.4 Ohm for the series arm at 18.5 dB. With the Cal DC block,
the Cal series arm and the loading of the Rx node, Cal to Rx comes to 19.80 dB
at tt in ``signoff run signoff/trcal_switch.toml`` on commit e8cdea4.

You build the switch's netlist and its well table with ``python -m ditlay
build``: build/netlist/trcal_switch.spice, and build/wells/trcal_switch.spice
with its sections alone in trcal_switch.hier.spice and trcal_switch.flat.spice.
The table holds the 12 wells of the six arms.

Cal attenuator
--------------

The Cal attenuator, attenuator_l18p5, is a pi pad of rppd arrays. Its loss is
the design point's, so the library signs off the pad that the switch uses. A
shunt arm joins each of IN and OUT to VSS, and the series arm joins IN to OUT.
Each shunt arm is two units of 2 um by 0.71 um in parallel, 63.4 Ohm at the
kit's typical sheet resistance. The series arm is one unit of 2 um by 1.33 um,
206.9 Ohm. The pi-pad formula on these drawn values gives 18.495 dB.

.. list-table::
   :header-rows: 1

   * - Port
     - Net
   * - IN
     - from the Cal DC block
   * - OUT
     - to the Cal node
   * - VSS
     - shunt arms and substrate ring

The bench ``python -m ditlay.measure.attenuator_bench attenuator_l18p5`` puts
the pad between two 50 Ohm ports in an ngspice .sp run at 2.45 GHz. signoff
runs it at every corner on the netlist extracted with wire resistance. It
prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - What it is
   * - loss_db
     - −20 log10 \|S21\|, IN to OUT
   * - return_loss_in_db
     - −20 log10 \|S11\|, at IN
   * - return_loss_out_db
     - −20 log10 \|S22\|, at OUT
   * - return_loss_db
     - the lesser of the two return losses

The bench exits with 1 and prints no figure when ngspice fails, when a figure
is missing, garbled or not finite, or when the netlist or the corner header is
missing.

Four rows of signoff/primitives.toml hold these figures at tt, ss_hot and
ff_cold:

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Source of the limit
   * - attenuator_l18p5_loss
     - loss_db
     - 18.2 to 18.8 dB
     - the design point's 18.5 dB within the bench's formula tolerance of 0.3 dB
   * - attenuator_l18p5_loss_cal_path
     - loss_db
     - 17.0 to 20.0 dB
     - the specification's Cal loss of 18 to 22 dB, less what the rest of the Cal path adds
   * - attenuator_l18p5_return_loss
     - return_loss_db
     - at least 20 dB
     - the bench's least return loss against the formula
   * - attenuator_l18p5_return_loss_cal_path
     - return_loss_db
     - at least 15.7 dB
     - the specification's 10 dB at Cal in Cal mode, behind a 4 pF DC block

Any arm at twice or half its value moves the loss by 1.9 dB or more, so the
formula tolerance of 0.3 dB catches it. The Cal path rows are wider, and
hold what the switch needs of the pad.

The DC block, the Cal series arm and the Rx node add to the pad's own loss.
The table gives the sp bench's Cal to Rx loss on the switch's schematic, from
``signoff run signoff/trcal_switch.toml``, and the pad's loss on its own
schematic, from ``signoff sim signoff/primitives.toml attenuator_l18p5
--corner tt,ss_hot,ff_cold --schematic``, both on commit e8cdea4, with the
6 pF DC block. Figures in dB:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Cal to Rx, switch schematic
     - 19.7993
     - 20.2482
     - 19.4675
   * - Pad alone, schematic
     - 18.4954
     - 18.6511
     - 18.3702
   * - Added by the rest of the Cal path
     - 1.3039
     - 1.5971
     - 1.0973

The pad may therefore lie from 18 − 1.0973 to 22 − 1.5971 dB, 16.90 to
20.40 dB. The row rounds the lower bound inward to 17.0 dB and keeps the
upper bound at the 20.0 dB that it held for the earlier 19 dB pad, so that no
bar eases. The switch's corners ss_cold and ff_hot are not corners of the
library.

The 6 pF DC block is −j10.8 Ohm at 2.45 GHz, and alone gives 19.3 dB of
return loss at Cal. With the pad's reflection at its worst phase, Cal keeps
10 dB while the pad's return loss is at least 13.32 dB, for an ideal
capacitor. The row was derived behind the earlier 4 pF block (−j16.2 Ohm),
which needs 15.69 dB, and it stays at 15.7 dB so that no bar eases. The row
attenuator_l18p5_return_loss holds the pad to 20 dB, the tighter of the two.

``tests/test_attenuator.py::test_cal_path_return_loss_row_keeps_ten_db_at_cal``
checks that the row's bar keeps 10 dB at Cal behind the design point's block,
and behind the 4 pF block that 0.1 dB less does not.

Figures in dB of ``signoff sim signoff/primitives.toml attenuator_l18p5
--corner CORNER`` on the commit that made attenuator_l18p5 the library's
attenuator, on the netlist extracted with wire resistance, and of the same
command with ``--schematic``, on the Hdl21 netlist:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Loss, extracted
     - 18.562
     - 18.710
     - 18.444
   * - Return loss at IN, extracted
     - 41.07
     - 27.61
     - 32.17
   * - Return loss at OUT, extracted
     - 41.08
     - 27.61
     - 32.16
   * - Loss, schematic
     - 18.495
     - 18.651
     - 18.370
   * - Return loss at IN and at OUT, schematic
     - 60.23
     - 30.12
     - 29.41

Every row was met at every corner. On the same commit, attenuator_l18p5
passed drc, lvs and pex, with 8.65 fF of wiring in 140 resistors, in
``signoff run CONFIG --only drc,lvs,pex,spec -j 3 -v`` on a copy of
signoff/primitives.toml that lists only the attenuator and the decoder, with
their benches and rows. That run's spec figures equal the table's.

``tests/test_attenuator.py::test_drawn_pad_at_tt_agrees_with_the_hand_figures``
runs the bench on the Hdl21 netlist at tt and compares its figures with the
pi pad's ABCD matrix on the drawn values. Run with ``python -m pytest -s`` on
the commit that made attenuator_l18p5 the library's attenuator, it found
18.4954 dB against 18.4954 dB by hand, and a reflection of 0.00097 at each
port against 0.00094 by hand (60.2 dB against 60.5 dB). The test allows
0.05 dB of loss and 0.005 of reflection. Each arm at twice or half its value
by hand lies 1.9 dB or more from the run's loss. In the same run,
``test_hand_check_tells_the_ports_apart`` halved the OUT shunt arm and found
21.38 dB, 46.1 dB at IN and 11.0 dB at OUT, as by hand, while the same pad by
hand with its ports swapped lay 0.28 from the run's reflection at each port.

Benches
-------

signoff runs six benches on the switch at every corner:

.. list-table::
   :header-rows: 1

   * - Bench
     - Analysis
     - Figures
   * - sp, benches/sp.sp
     - four-port .sp with 50 Ohm ports in each mode, at 2.45 and 5.8 GHz
     - il_*, iso_*, rl_*, loss_cal_rx_db and wells_attached
   * - noise, benches/noise.sp
     - .noise at 2.45 GHz on each on path
     - nf_ant_rx_db, nf_tx_ant_db, nf_cal_rx_db, the same at 290 K, and
       wells_attached
   * - ac_check, benches/ac_check.sp
     - .ac with a 50 Ohm source and loads on the two binding paths
     - il_ac_ant_rx_db and il_ac_tx_ant_db
   * - p1db, ``python -m ditlay.measure.p1db``
     - stepped-power .tran in Tx mode, the fundamental at ANT by FFT
     - p1db_tx_ant_dbm, the bound it is, p1db_safe_dbm,
       il_tran_tx_ant_db and wells_attached
   * - iip3, benches/iip3.sp
     - two-tone .tran in Tx mode at two levels, tones and products at ANT
       by FFT
     - iip3_tx_ant_dbm, im3_slope, im3_spread_db, each level's tones and
       products, and wells_attached
   * - switching, benches/switching.sp
     - .tran with a 2.45 GHz carrier and a control step, and runs held in
       each destination mode
     - t_rx_to_tx_ns, t_tx_to_rx_ns, the Tx to Rx coupling and guard time
       of each change, the held runs' loss, and wells_attached

The sp bench sets each mode in turn and takes the four-port S-parameters. It
is generated from the switch's well table by ``python -m ditlay.measure.sparams
deck``, and its post script prints the figures of the specification's rows and
wells_attached, the least count over the four modes of wells biased within
0.1 V of VDD and 0 V. The ac_check bench takes the insertion loss again from
node voltages, as 2·V(load)/V(source).

Noise figure
~~~~~~~~~~~~

The noise bench puts a 50 Ohm source branch at every port and sets each on
path in turn: Ant to Rx in Rx mode, Tx to Ant in Tx mode and Cal to Rx in Cal
mode. The path's output resistor is made noiseless with ``alter
@R[noisy] = 0``, and the other ports stay noisy, as the specification's
terminations are. The noise is referred to the source, and the noise figure is
taken against the source's own noise at the simulation temperature, which a
behavioural source reads from ``temper``. A passive path at one temperature
then reads its available-gain loss, IL + 10·log10(1 − \|S22\|²). The bench
also prints each figure referred to 290 K, as the datasheet gives it. It is
generated from the well table by ``python -m ditlay.measure.noise deck``, and
its post script prints wells_attached over the three modes.

Compression
~~~~~~~~~~~

The p1db bench drives TX from a 50 Ohm source of a stated available power,
with 50 Ohm at ANT, RX and CAL, in Tx mode. Each step is one transient of 240
carrier periods at T/32, the source's amplitude ramped over the first 60. The
gain is the power of the fundamental into ANT, by FFT over the last 20
periods, over the source's available power. A step must have settled: between
the last two windows of 20 periods the fundamental may move by 0.01 dB, and
the mean of every gate, body and n-well by 10 mV. Otherwise the bench fails.

At each step the deck prints, for every cell, the peak \|Vgs\| (the gate
against either channel end) and \|Vds\| over the whole run, or up to its stop,
and its lowest n-well voltage. A step passes a limit where a cell takes more than 3.6 V, or
where an n-well falls below −0.1 V. The n-well floor lies above a charge step
of ngspice's diode model in the kit's isolbox, where a run cannot continue
(doc/design_review.rst, K5), and a ``stop when`` condition ends the run there.

.. list-table::
   :header-rows: 1

   * - Step
     - Source power
   * - small-signal reference
     - 0 dBm
   * - coarse
     - 12, 18, 21, 24, 27 and 30 dBm, up to the first step that compresses
       by 1 dB or passes a limit
   * - fine
     - halving between the last step within every limit and below 1 dB of
       compression and that step, down to 0.25 dB, at most 12 runs in all

The bench prints the point by linear interpolation of the compression between
two steps within every limit. Where a limit is passed first, it prints the
highest power at which every limit held as a lower bound, with
p1db_stress_bound = 1. Where neither happens up to 30 dBm, it prints 30 dBm as
a lower bound, with p1db_range_bound = 1. A step whose simulation fails ends
the bench with an error and no figure. Each step's deck and output stay in its
run folder, step_NN.

The bench's 0 dBm step gives the small-signal loss il_tran_tx_ant_db, its hand
check against the sp bench (see Own checks).

Intercept
~~~~~~~~~

The iip3 bench drives TX in Tx mode with two tones at 2.4375 and 2.4625 GHz,
each of the same available power from a 50 Ohm source, with 50 Ohm at ANT, RX
and CAL. It runs two levels, −4 and 0 dBm a tone. Each level is one transient
of 40 ns to settle and then two periods of the tones' 25 MHz beat, 80 ns. The
tones and the third-order products at 2.4125 and 2.4875 GHz then lie on whole
FFT bins of the record. The post script takes them through a Hann window, so a
tone leaks only into its two neighbouring bins and the products, two bins
away, stay clean.

The products at −4 dBm a tone lie near −104 dBm, about 100 dB under the tones,
so the bench sets its own solver tolerances, ``reltol=1e-7 vntol=1e-9
abstol=1e-15``. In runs of the bench's deck at tt with other tolerances, made
while choosing them on the design point of this page, reltol 1e-6 put the
products 2.8 dB lower and 5e-8 put them 0.3 dB higher. ngspice keeps every point where it stepped, and the post script
interpolates onto an even grid of 12.5 ps with a cubic through the four
nearest points. ngspice's own ``linearize`` interpolates linearly, and its
error between uneven steps lies about 46 dB under a tone, spread over the
record, which buried the products.

The intercept is where a line of slope 1 through the output tones and a line
of slope 3 through the products, each fitted to both levels, meet. It equals
the mean of the one-level formula IIP3 = Pin + (P1 − P3)/2 at the two levels.
The bench ends with an error and no figure where the products rise outside
3 ± 0.3 dB per dB between the levels, or where the lower and upper product lie
more than 1 dB apart at a level.

Switching time
~~~~~~~~~~~~~~

The switching bench runs four transients with a 0 dBm carrier at 2.45 GHz from
a 50 Ohm source, with 50 Ohm at every other port. The control bits change in
0.1 ns. Each change has a window of 50 ns, more than three gate time constants
of the series cell at ss_hot with rppd wcs (10.6 ns in the sizing study's
tables, design review F5).

.. list-table::
   :header-rows: 1

   * - Run
     - Modes
     - Carrier at
     - Read at
   * - held_tx
     - Tx throughout, 20 ns
     - TX
     - ANT, the on-state level of Tx to Ant
   * - held_rx
     - Rx throughout, 20 ns
     - ANT
     - RX, the on-state level of Ant to Rx
   * - rx_to_tx
     - Rx, Tx from 10 ns for one window, then Rx again 2 ns after it
     - TX
     - ANT after the first change, RX across both changes
   * - tx_to_rx
     - Tx, Rx from 10 ns for one window
     - ANT
     - RX after the change

The post script interpolates each port's voltage onto an even grid of 32 steps
a carrier period and takes the carrier's amplitude over each period with a
one-period DFT, which rejects the DC level and the harmonics. The gain is
2·V(port)/V(source). The held level is the mean gain over the last 5 ns of a
held run, and its loss must lie within the specification's limit of that path,
or the destination mode is no on state and the bench fails.

The switching time runs from the 50 % point of the control edge, read from B1,
to the time from which the gain stays above 90 % of the held level in
amplitude, 0.92 dB under it, to the end of the window. Where the gain ends the
window more than 0.1 dB under the held level, or never stays above 90 %, the
bench fails with no figure (design review R8).

In the rx_to_tx run the carrier drives TX across both changes, and the bench
prints the peak Tx to Rx gain in the window after each change. The guard time
of a change runs from its control edge to the time from which that coupling
stays under −30 dB, the specification's Tx to Rx isolation. A PA on TX must
stay off for it (design review R9). The specification bounds neither figure,
so signoff/trcal_switch.toml carries the peak coupling and both guard times in
stretch rows of the project's own with no limit, coupling_tx_rx_peak,
guard_rx_to_tx and guard_tx_to_rx, and the sign-off prints them at every
corner.

Monte Carlo
~~~~~~~~~~~

The row loss_cal_rx_mc runs the sp bench on 20 fixed-seed mismatch samples at
tt in every sign-off. ``make mc RUNS=N`` runs N samples with ``signoff sim
signoff/trcal_switch.toml sp --corner tt --samples N``, outside CI, and prints
the Cal to Rx loss's mean, sigma, least and greatest, and the yield against the
row's limits of 18 to 22 dB. Its samples 1 to 20 are those of the sign-off.

Own checks
~~~~~~~~~~

``make acceptance`` runs three checks on the values that
``signoff run signoff/trcal_switch.toml`` leaves in
build/signoff/trcal_switch/spec/values.csv. That file holds every corner of
every row, while report.json keeps each row's worst only.

.. list-table::
   :header-rows: 1

   * - Check
     - What it compares
     - Fails
   * - ``python -m ditlay.measure.s21_agreement``
     - the sp bench's loss against the ac_check bench's, on both binding
       paths, and against the p1db bench's small-signal loss, Tx to Ant
     - beyond 0.05 dB
   * - ``python -m ditlay.measure.nf_against_loss``
     - each path's noise figure against its insertion loss, and against its
       available-gain loss, with the mismatch term printed
     - beyond 0.3 dB, the specification's window, or 0.05 dB
   * - ``python -m ditlay.measure.corner_summary``
     - the worst insertion loss of each binding path and the least P1dB over
       the corners of the specification's limits file
     - past the row's limit, or a corner missing

Each fails too where a file, row, corner or value is missing or garbled.

Results on the schematic
------------------------

Figures of ``signoff run signoff/trcal_switch.toml`` on commit e8cdea4, the
sizing study's design point, on the Hdl21 netlist with every well attached,
in dB:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - Loss Ant to Rx
     - 1.5
     - 0.79
     - 0.89
     - 0.71
     - 0.86
     - 0.70
   * - Loss Tx to Ant
     - 1.5
     - 0.73
     - 0.83
     - 0.65
     - 0.80
     - 0.64
   * - Isolation Tx to Rx, Rx mode
     - 30
     - 47.4
     - 44.0
     - 48.6
     - 45.2
     - 49.8
   * - Isolation Tx to Rx, Tx mode
     - 30
     - 47.4
     - 43.9
     - 48.6
     - 45.2
     - 49.7
   * - Return loss Ant, Rx mode
     - 10
     - 17.3
     - 17.6
     - 17.4
     - 17.9
     - 17.5
   * - Return loss Rx, Rx mode
     - 10
     - 17.2
     - 17.5
     - 17.3
     - 17.7
     - 17.5
   * - Return loss Tx, Tx mode
     - 10
     - 18.6
     - 18.9
     - 18.7
     - 19.2
     - 18.9
   * - Return loss Ant, Tx mode
     - 10
     - 18.5
     - 18.7
     - 18.6
     - 19.0
     - 18.8
   * - Return loss Cal, Cal mode
     - 10
     - 19.2
     - 18.3
     - 18.2
     - 19.0
     - 19.3
   * - Return loss Rx, Cal mode
     - 10
     - 17.0
     - 15.3
     - 16.4
     - 17.8
     - 17.9
   * - Loss Cal to Rx
     - 18 to 22
     - 19.8
     - 20.2
     - 19.7
     - 20.0
     - 19.5
   * - Loss Ant to Rx at 5.8 GHz (stretch)
     - 2.5
     - 1.56
     - 1.61
     - 1.45
     - 1.55
     - 1.42
   * - Idle isolation Ant to Tx (stretch)
     - 35
     - 41.0
     - 37.4
     - 42.2
     - 38.7
     - 43.4
   * - Idle isolation Ant to Rx (stretch)
     - 35
     - 41.0
     - 37.4
     - 42.2
     - 38.7
     - 43.4

Over 20 mismatch samples at tt, Cal to Rx ran from 19.64 to 19.88 dB. The
ac_check bench agreed with the sp bench within 0.0001 dB at every corner.

Noise figure and compression
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Figures of ``signoff run signoff/trcal_switch.toml`` on commit 4fc9b12, on
the Hdl21 netlist of the same design point.
The noise figure is referred to the source's noise at each corner's
temperature. NF − IL is the mismatch term of each path, within 0.01 dB.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - NF Ant to Rx, dB
     - 0.713
     - 0.819
     - 0.629
     - 0.790
     - 0.627
   * - NF Tx to Ant, dB
     - 0.672
     - 0.780
     - 0.591
     - 0.748
     - 0.587
   * - NF Cal to Rx, dB
     - 19.72
     - 20.13
     - 19.58
     - 19.97
     - 19.40
   * - P1dB Tx to Ant, dBm
     - 23.94
     - 24.75, a bound
     - 24.53
     - 23.28
     - 22.36
   * - Highest power within every limit, dBm
     - 24.00
     - 24.75
     - 24.75
     - 24.00
     - 24.00
   * - Peak \|Vgs\| there, V
     - 3.38
     - 3.43
     - 3.37
     - 3.40
     - 3.36
   * - Peak \|Vds\| there, V
     - 2.62
     - 2.92
     - 2.83
     - 2.62
     - 2.53
   * - Lowest n-well there, V
     - 0.38
     - −0.095
     - 0.094
     - 0.19
     - 0.50
   * - Small-signal loss Tx to Ant, transient, dB
     - 0.733
     - 0.836
     - 0.651
     - 0.801
     - 0.645
   * - Transient steps run
     - 9
     - 10
     - 10
     - 9
     - 9

At ss_hot the steps of 24.94 dBm and up took an n-well below the −0.1 V floor,
while the gain had dropped 0.88 dB at 24.75 dBm, so 24.75 dBm is a lower bound
limited by the floor. In that step the highest peak \|Vgs\| and the lowest n-well belong
to the on Tx series arm, whose gates and wells follow the channel. The highest
peak \|Vds\| belongs to the first cell of the off Tx shunt arm, 2.92 V, and
then to the first cell of the off Rx series arm, 2.54 V. The small-signal loss agrees with the sp bench within
0.0015 dB at every corner, and every noise figure lies within 0.008 dB of its
path's available-gain loss.

Intercept, switching time and Monte Carlo
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Figures of ``signoff run signoff/trcal_switch.toml`` on commit 99b249f, on the
Hdl21 netlist of the same design point. The intercept holds for tones of −4
and 0 dBm, the bench's two levels.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - IIP3 Tx to Ant, dBm
     - 45.47
     - 43.08
     - 46.17
     - no figure
     - 46.84
   * - Slope of the products, dB per dB
     - 3.146
     - 3.124
     - 3.178
     - 3.972
     - 3.222
   * - Switching time Rx to Tx, ns
     - 15.79
     - 16.83
     - 15.14
     - 17.06
     - 15.33
   * - Switching time Tx to Rx, ns
     - 15.77
     - 16.80
     - 15.12
     - 17.02
     - 15.29
   * - Peak Tx to Rx coupling, dB
     - −20.48
     - −19.55
     - −20.77
     - −20.23
     - −21.53
   * - Guard time Rx to Tx, ns
     - 15.21
     - 16.52
     - 14.54
     - 16.58
     - 14.56
   * - Guard time Tx to Rx, ns
     - 15.21
     - 16.38
     - 14.46
     - 16.59
     - 14.61
   * - Held loss Tx to Ant, dB
     - 0.733
     - 0.836
     - 0.651
     - 0.801
     - 0.645
   * - Held loss Ant to Rx, dB
     - 0.795
     - 0.895
     - 0.711
     - 0.862
     - 0.706

At ff_hot the products rose 3.97 dB per dB, and the lower and upper product
lay 1.30 dB apart at −4 dBm a tone and 2.17 dB apart at 0 dBm, so the bench
ended with an error. The one-level intercepts there were 42.74 and 40.79 dBm.
At every corner each switching window ended within 0.007 dB of its held
level, and the held runs' loss agrees with the sp bench's within 0.002 dB.

``make mc RUNS=1000`` on commit 99b249f gave, for the Cal to Rx loss at tt on
the schematic:

.. list-table::
   :header-rows: 1

   * - Samples
     - Mean
     - Sigma
     - Least
     - Greatest
     - Within 18 to 22 dB
   * - 1000
     - 19.773 dB
     - 0.077 dB
     - 19.481 dB
     - 20.010 dB
     - 1000 of 1000

Faults
------

signoff/trcal_switch.toml plants four faults in the schematic. Each was caught
by ``signoff run signoff/trcal_switch.toml`` on commit e8cdea4:

.. list-table::
   :header-rows: 1

   * - Fault
     - Caught by
   * - The Ant to Rx series arm at one fifth of its width
     - il_ant_rx on the schematic, 2.61 dB at ss_hot
   * - The decoder's Rx and Tx series outputs swapped
     - il_ant_rx on the schematic, 39.7 dB at ff_cold
   * - Tx and Rx joined in the netlist by the kit's shortest rppd
     - iso_tx_rx_rxmode on the schematic, 25.7 dB at ss_hot (30.4 dB at the
       corner where it came nearest to passing, so it fails at three of the
       five corners)
   * - One well's n-well misspelled in the well table
     - wells_attached on the schematic, 11 of 12

tests/test_switching.py plants two more in a copy of the project and runs the
switching bench on each at ss_hot. With the Rx series arm's gate line held at
VSS, as a decoder stuck with RXSE low would hold it, the held Rx run shows
20.8 dB of loss and the bench fails, because the destination mode is no on
state. With that arm's Rg at twenty times the design point's, the envelope
ends the Rx to Tx window 9.1 dB under the held level and the bench fails.

Known limits
------------

* The switch has no layout, so every row is held on the schematic only and
  stays on signoff/pending. The faults that need a layout (Tx and Rx shorted
  in the layout, a via removed from a shunt arm's ground) are not planted.
* The sizing study's four-port of the extracted arms, without the switch's
  routing, gives 35.2 dB of Idle isolation from Ant to Tx and to Rx at
  ss_hot, against the stretch row's 35 dB. The switch's routing can take that
  margin.
* At ff_hot the iip3 bench gives no intercept, because the products do not
  rise as a cube between −4 and 0 dBm a tone. In runs of the bench's deck
  there they rose 3.45 dB per dB already between −8 and −4 dBm, and below
  that the products approach the solver's resolution. The stretch row is
  listed on signoff/pending.
* The sizing study chose Rg on an estimate of the switching time, 16.3 ns at
  ss_hot from the plan's review runs, and the stack depth on an estimate of
  P1dB. Measured on the schematic, the switching time is 16.8 ns at ss_hot and
  17.1 ns at ff_hot, and P1dB 22.36 dBm at the worst corner. The plan's sizing
  from the benches chooses both on these measurements.
* During a T/R change the Tx to Rx coupling rises to about −19.5 dB for up to
  16.6 ns, because the decoder has no break-before-make stage. A PA on TX
  must stay off for the guard time.
* The p1db bench's n-well floor of −0.1 V is set by ngspice's diode model,
  not by the device. It limits the figure at ss_hot to a bound of 24.75 dBm.
