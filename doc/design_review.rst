Design review
=============

The plan had one round of design review before any design work. The
specification and the plan were read for three kinds of failure (ordinary
operation, limits and mode changes, and budgets), and only faults that a
failing case could show were reported. Its findings are R1 to R12 of the
plan's design review, and the plan was changed to answer them. A second set
of review cases, S1 and S2, was found later by reading the plan and the
specification. Nothing was simulated for them.

After the first landing the plan's design review gained two more sections.
Its findings M1 to M4 came from simulating the landed primitives against hand
calculations and a second extraction. Its findings F1 to F5 came from reading
the requirements and the changed plan and working cases by hand. After the
second landing it gained two more. Its findings K1 to K6 came from a random
draw of sizes, the kit's own KLayout decks on every cell and second
simulations of the reported figures. Its findings D1 to D5 came from reading
the requirements and the changed plan. After the third landing it gained two
more. Its findings H1 to H12 came from a clean-clone CI run, a random draw of
24 sizes, an own deck on an extracted arm, 14 mismatches planted in layouts
and CDL views, and a reading of the sizing study and its page. Its findings
P1 to P5 came from reading the requirements and the changed plan and working
cases by hand. The tables below are the project's own record of each
finding, with the test or run that covers it.

Reading the table
-----------------

Each row gives the finding, the case that shows it, its severity, and the fix
or the reason why none was needed. The severities of R1 to R12, F1 to F5,
D1 to D5 and P1 to P5 are those of the plan's design review. The cases S1
and S2 and the findings M1 to M4, K1 to K6 and H1 to H12 carry no severity.

The last column names the test or sign-off run that covers the finding. Where
that test or run is not built yet, the row says so, and the finding is listed
on signoff/pending under a key of the form ditlay:review:ID. CI prints that
list. The step numbers refer to the plan, section Order of work.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 7 24 25

   * - Id
     - Finding
     - Failing case (short)
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Gate and body resistors are loss paths.
     - Ant to Rx in Rx mode. Gate and body follow the channel at RF while the
       gate line and VSS are AC ground, so every Rg and Rb loads the signal.
       An Rg chosen for ω·Rg·Cg = 10 on 700 um cells is 345 Ohm to 1.6 kOhm
       and adds 0.73 to 2.46 dB of loss.
     - High
     - Rg and Rb are sized from their share of the loss budget, about
       12 kOhm each for 0.1 dB at rppd wcs and 125 °C. The switching time is
       what that Rg gives.
     - The sizing study (``make sizing``, doc/sizing.rst, section Bias
       resistors) sweeps Rg from 3 to 16 kOhm on the schematic at the chosen
       arms and prints the worse of il_ant_rx and il_tx_ant at ss_hot with
       rppd bcs beside the series cell's Rg·Cg at ss_hot. Rg of 6 kOhm costs
       0.067 dB over 12 kOhm. The switching bench measures what that Rg
       gives: in ``signoff run signoff/trcal_switch.toml`` on commit 99b249f,
       t_rx_to_tx was 15.1 to 17.1 ns over the five corners on the
       schematic, against the 20 ns stretch row. Built now.
   * - R2
     - Loss and return loss do not close with series DC blocks.
     - Ant to Rx at ss_hot. The arm rises to about 12 Ohm, the wells add
       0.16 to 0.25 pF an arm, and a 10 pF block sits at each end. Loss is
       1.67 to 1.88 dB and return loss 9.0 to 10.4 dB. Holding 10 dB would
       need 20 pF a block.
     - High
     - ANT, TX and RX are DC-coupled at 0 V with no series block, and only
       CAL keeps one. Sizing holds 12 dB return loss and 1.3 dB schematic
       loss at every corner, and a test fails the design point otherwise.
     - ``signoff run signoff/trcal_switch.toml`` runs the sp bench on the
       switch schematic at all five corners, with rppd resistors, every well
       attached (wells_attached 12 of 12) and only the Cal DC block. On the
       commit that built it, the worst Ant to Rx loss was 0.79 dB and the
       worst return loss at Ant in Rx mode 18.2 dB, both at the design point's
       700 um series and 300 um shunt cells (doc/trcal_switch.rst). The
       sizing study's 12 dB and 1.3 dB test (step 5) is not built yet.
   * - R3
     - Well-junction models can detach without a word.
     - The benches attach the isolbox model by hierarchical names such as
       xdut.xrxse.x1.body, but the flat extracted netlist names that net
       xrxse_x1_body. ngspice makes a new floating node for the unknown name.
       The wells vanish and a 1.6 dB switch prints 1.35 dB.
     - High
     - Attachment lines are written in the naming form of the netlist being
       simulated. Each bench prints wells_attached after .op, and a goal
       holds it at the number of cells. A loss row has no 'tool:' fallback.
     - The layout generator writes each cell's well table in both naming
       forms. ``tests/test_wells.py::test_wells_attach_and_add_their_junction_capacitance``
       runs the proof bench on switch_cell_w40_f5 and arm_n2_w200_f5, on the
       schematic and the extracted netlist, off and on. It holds
       wells_attached at the number of wells, and the capacitance each well
       adds within 10 % of the hand calculation from the kit's diode
       parameters. ``test_misspelled_attachment_fails_the_count`` applies
       the patch tests/faults/well_misspelled.patch to a copy. The arm labels
       each cell's n-well ring net with its flat schematic name, because
       nothing else in the netlist tells those nets apart and the extraction
       would name them after Magic's well nodes. The switch's sp bench
       prints wells_attached, a row and a goal in signoff/trcal_switch.toml
       hold it at the switch's 12 wells, and the planted fault
       tests/faults/switch_well_misspelled.patch brings it to 11 under
       signoff. The primitives' Ron and Coff benches hold it for each switch
       cell and arm. The switch's noise and p1db benches print it too, each
       held by a row and a goal, and so do the iip3 and switching benches.
       At ff_hot the iip3 bench ends with an error and prints no figure (its
       products do not rise as a cube, see doc/trcal_switch.rst), so its goal
       holds four corners, and the row stays listed on signoff/pending as
       ditlay:review:R3.
   * - R4
     - NF against insertion loss fails on a correct switch.
     - For a passive network at the simulation temperature, NF − IL equals
       10·log10(1−\|S22\|²). At the specification's 10 dB return loss that
       is −0.46 dB, so the 0.3 dB window is lost below 11.8 dB.
     - High
     - Every path has a design target of 12 dB return loss (see R2). The
       check also compares NF with the available-gain loss within 0.05 dB
       and prints the mismatch term.
     - ``python -m ditlay.measure.nf_against_loss`` in ``make acceptance``,
       on the noise bench's rows and the sp bench's loss and return-loss
       rows at every corner. tests/test_nf_against_loss.py holds \|S22\| of
       0.25 and 0.26 on either side of the window, 0.30, a lossless
       mismatched two-port, and each limit just held and just passed. The
       window's edge lies at \|S22\| = 0.2584, so 0.26 is already 0.004 dB
       outside it, and the inner case is 0.25. Built now.
   * - R5
     - A body tap far from the device extracts as a net of its own.
     - Magic forms p-well only around diffusion, grown 0.13 um with gaps up
       to 0.84 um closed, and inside nBuLay the space between is not
       substrate. A tap 1.5 um from device active becomes an island, the
       bulk loses its path to Rb, and LVS fails on every switch cell.
     - Medium
     - Every body-tap diffusion lies within 1.1 um of device active, with
       tap rows between finger groups.
     - ``tests/test_switch_cell.py::test_bulk_and_rb_share_a_net_after_extraction``
       runs ``signoff extract`` on every switch-cell size and checks that the
       MOS bulk and Rb are on one net.
       ``tests/test_switch_cell.py::test_body_taps_within_reach`` checks the
       generator rule of 1.1 um. Built now, with the switch cell.
   * - R6
     - Shunt arms sized from Ron·Coff leave isolation without margin.
     - 150 um shunt cells, 36 Ohm at tt and 58 Ohm at ss_hot, behind about
       70 fF of off-capacitance. Idle isolation is 23 to 29 dB against 35 dB,
       and Tx to Rx isolation is 30.1 to 32.6 dB at the hot corners.
     - Medium
     - Shunt widths come from the binding Tx to Rx isolation with 3 dB
       margin, taking Ron at ss_hot and Coff at ff_hot. Their loading is
       charged to the loss budget. The Idle stretch rows are reported as
       measured.
     - The sizing study's table of shunt widths (doc/sizing.rst, section
       Shunt width) gives the Idle isolation from Ant to Tx and to Rx, the Tx
       to Rx isolation in Tx mode and the Tx loss at ss_hot and ff_hot, on the
       four-port of the extracted arms. The 500 um shunt cells give 35.1 dB of
       Idle isolation and 41.7 dB of Tx to Rx isolation at ss_hot there, and
       37.4 and 44.0 dB in ``signoff run signoff/trcal_switch.toml`` on the
       schematic on commit 8e9b2a8. The four-port agrees with the sp bench
       (``tests/test_sizing_runs.py``). Built now.
   * - R7
     - A 10 pF DC block breaks the MIM plate rule.
     - 10 pF at 1.5 fF/um² needs about 6,600 um², over the 5,625 um² of rule
       MIM.g and over the 8 pF that the cmim PCell reaches.
     - Medium
     - dc_block splits a value into parallel plates of at most 75 by 75 um.
       Its sizes are 2, 6 and 15 pF.
     - ``tests/test_dc_block.py::test_request_over_one_plate_is_split`` and
       ``test_request_just_past_the_plate_limit_is_split``, and the drc item
       of dc_block_c15p (two plates) in ``signoff run
       signoff/primitives.toml``. Built with the DC block.
   * - R8
     - A switching time taken against its own final value passes a path
       that never connects.
     - With RXSE held low, only the Rx shunt turns off, and the Rx envelope
       settles at the off-arm leakage level within 2 ns. With a 15 ns
       envelope constant and a 20 ns window, the bench reports 16.3 ns
       against a true 34.5 ns.
     - Medium
     - The reference is the settled on-state level of a run held in the
       destination mode at the same corner. The bench fails with no figure
       when the envelope ends more than 0.1 dB below it or never crosses
       90 %.
     - ``tests/test_switching.py::test_planted_fault_fails_the_bench`` applies
       tests/faults/rxse_held_low.patch and tests/faults/rx_series_rg_twenty.patch
       to a copy of the project and runs the switching deck on each patched
       schematic at ss_hot. The first fails because the held Rx run has
       20.8 dB of loss, no on state. The second fails because the envelope
       ends the rx_to_tx window 9.1 dB under the held level.
       ``test_path_that_settles_at_its_own_low_level_fails`` holds the
       review's case on a made-up envelope. Built now.
   * - R9
     - A T/R change couples the PA to the LNA, and nothing measures it.
     - Tx to Rx with equal gate time constants. At t = τ the falling gates
       are at 1.21 V and the rising ones at 2.09 V, and Tx to Rx S21 is
       −12.5 dB. A 15 dBm PA then puts about +2.5 dBm on the LNA for
       about τ.
     - Medium
     - The switching bench drives TX across both T/R changes and prints the
       peak coupling. The datasheet states the time a PA must stay off. The
       switch schematic work decides on a break-before-make stage from that
       figure.
     - The switching bench's rx_to_tx run drives TX across both changes and
       prints coupling_tx_rx_peak_db and the guard time of each change, which
       stretch rows of the project's own with no limit carry into the
       sign-off's output at every corner. In
       ``signoff run signoff/trcal_switch.toml`` on commit 99b249f the peak
       was −21.5 to −19.5 dB over the five corners, and the coupling stayed
       over −30 dB for up to 16.6 ns after the control edge. A 15 dBm PA
       would put about −4.5 dBm on the LNA in that time. The switch keeps its
       decoder without a break-before-make stage, and the datasheet (step 8)
       states the guard time. Built now.
   * - R10
     - A P1dB sweep to 30 dBm overstresses the devices and reports
       "above 30 dBm".
     - At 30 dBm an off Tx shunt cell takes 3.3 to 4.6 V, the on-arm \|Vgs\|
       peaks at 4.3 V, and the n-well to substrate junction is forward biased
       above about 22.9 dBm, outside the isolbox model's range.
     - Medium
     - The p1db deck prints peak \|Vgs\|, peak \|Vds\| and the lowest n-well
       voltage at each step. It stops past 3.6 V or below −0.3 V and reports
       a lower bound limited by stress. S2 sets which power that bound is.
     - The p1db bench prints the peaks and the lowest n-well of every cell at
       each step and stops at the first step past 3.6 V or below the n-well
       floor, which is −0.1 V rather than −0.3 V (see K5).
       ``tests/test_p1db.py::test_stress_limit_comes_before_30_dbm_at_ff_hot``
       runs one step of 30 dBm at ff_hot on the schematic, which passes a
       limit. Built now.
   * - R11
     - A Tx/Rx short planted in the layout alone cannot be caught by a spec
       row.
     - The layout-only short fails LVS. Signoff can then reach only nets
       labelled in the top cell, the well attachments cannot land, and the
       spec run may be voided, which is no catch.
     - Medium
     - Two fault entries. A short in the layout alone is caught by lvs, and
       a short planted in both generators is caught by
       spec:iso_tx_rx_rxmode.
     - ``signoff run --only faults`` on the switch, which must show both
       faults caught and neither voided, built with the switch layout and its
       faults (step 7). Not built yet, listed on signoff/pending as
       ditlay:review:R11.
   * - R12
     - The primitive library's configuration needs a locked limits file.
     - signoff/primitives.toml must include a locked primitives.limits.toml.
       The review had only the switch's limits to read.
     - Medium
     - None needed. The lock already holds primitives.limits.toml, with the
       corners and no rows.
     - ``signoff run signoff/primitives.toml`` includes the locked
       primitives.limits.toml, and its lock check compares the project's
       copies with the locked files. Built now.
   * - S1
     - The P1dB transient ends before the bias nodes settle.
     - 20 carrier cycles at 2.45 GHz last about 8.2 ns. With Rg of 12 kOhm
       and a gate capacitance near 1.9 pF the gate time constant is about
       22 ns, and the n-wells sit behind 50 kOhm. Under a large Tx signal the
       mean gate and body voltages of the off cells shift over these times,
       so p1db_tx_ant and the stress check judge only the start of a burst.
     - Not rated
     - The p1db bench runs each power step for at least five of the longest
       bias time constants, or until the fundamental and the mean gate, body
       and well voltages agree between successive windows. A count bounds
       the number of cycles, and a step that has not settled fails.
     - Each p1db step runs 240 carrier periods and compares its last two
       windows of 20 periods. A step whose fundamental at ANT moved by more
       than 0.01 dB, or the mean of any gate, body or n-well by more than
       10 mV, fails the bench. tests/test_p1db.py holds each just held and
       just passed. Built now.
   * - S2
     - The stress-limited P1dB figure is the step that broke the voltage
       limit.
     - Coarse steps at 12 and 16 dBm, with a cell's \|Vgs\| over 3.6 V from
       13 dBm. At 16 dBm the gain has dropped only 0.2 dB, so the bench
       prints 16 dBm as the bound and the 15 dBm row passes. No other row
       holds the device voltages.
     - Not rated
     - After a violation the bench refines between the last safe step and
       the failing step. It prints the highest simulated power at which every
       voltage limit held, never the violating step.
     - The p1db bench halves between the last step within every limit and
       the first step past one, and prints the highest simulated power at
       which every limit held, p1db_safe_dbm, as the bound.
       ``tests/test_p1db.py::test_stress_bound_is_the_highest_safe_power_never_the_violating_step``.
       Built now.

Cases of the second review
--------------------------

Each case of the second review has one resolution.

- S1, the P1dB transient that ends before the bias nodes settle, is
  answered by the p1db bench's settling test.
- S2, the stress-limited P1dB figure taken from the violating step, is
  answered by the p1db bench's bound, the highest power within every limit.

Findings measured after the first landing
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 7 24 25

   * - Id
     - Finding
     - Case (short)
     - Severity
     - Fix
     - Covered by
   * - M1
     - The switch cell's stripes add more capacitance than its device.
     - The source and drain stripes of the 700 um cell interleave over the
       whole finger on Metal1 to Metal3. Magic extracts 235 fF of wiring
       capacitance from D to S against the device's own 144 fF, so Ron·Coff
       rises from 288 fs to 761 fs. An off arm of two 200 um cells isolates
       10 dB less, −23.7 against −33.6 dB.
     - Not rated
     - The wiring capacitance from D to S is held to at most half the
       device's own, with the Ron extracted with resistance within 10 % of
       the schematic's. Switch cells, arms and the switch are extracted with
       resistance, and sizing reads the extracted arm.
     - The switch cell's layout now keeps the stripes on Metal1 over the
       fingers, and signoff/primitives.toml extracts switch cells and arms
       with parasitics "rc". Its rows ron_coff_w700, ron_coff_ratio_w700 and
       coff_ratio_w700 hold the 700 um cell at 431 fs at tt and Coff at 1.34
       to 1.35 times the schematic's. The Ron half is not met, 1.075 to 1.146
       times the schematic's, and stays listed on signoff/pending as
       ditlay:review:M1 and primitives:spec:ron_ratio_w700. The attempts are
       in doc/primitives.rst, section Layout variants.
   * - M2
     - The well table admits a false operating point.
     - Without a .nodeset, 9 of 28 switch-cell runs with the well table
       settled with the body near −1.2 V and the n-well near 8.5 V at a VDD
       of 3.3 V. Ron moved by up to 12 %.
     - Not rated
     - The well table sets a .nodeset on every body and n-well, and the
       proof bench tells a false operating point from a detached well.
     - ``tests/test_wells.py::test_false_point_of_the_700_um_cell_and_its_mend``
       reproduces the point on switch_cell_w700_f10 without the .nodeset,
       where the proof classes the well unbalanced, and finds it attached
       with the table's .nodeset.
       ``test_false_point_of_the_random_draw_and_its_mend`` does the same on
       the extracted netlist of the random-draw cell. The cause and the
       figures are in the README, section Well junctions in simulation.
       Built now.
   * - M3
     - Rg and Rb were sized where their loss is least.
     - R1 sized Rg and Rb at rppd wcs, where they are highest. Their loss is
       worst where they are lowest, at rppd bcs, 10.8 kOhm for a 12 kOhm
       design at 27 °C.
     - Not rated
     - Rg and Rb are sized at rppd bcs.
     - The sizing study judges the loss of its Rg, Rb and Rnw sweeps at
       ss_hot with rppd bcs, a corner of its own (doc/sizing.rst, section
       Bias resistors). Built now.
   * - M4
     - The gate capacitance in S1 was an estimate.
     - S1 took 1.9 pF for the 700 um cell's gate. The cell simulates at
       1.64 pF when on, so Rg·Cg is 19.7 ns for 12 kOhm.
     - Not rated
     - The figures of S1 and R1 stay estimates, and the switching bench
       measures the time.
     - ``tests/test_switching.py::test_switching_time_against_rg_cg_at_ss_hot``
       runs the switching bench at ss_hot and compares both times with
       Rg·Cg·ln(VDD/Vth), the time for the old series arm's gate to fall to
       its threshold. Rg·Cg is the sizing study's 10.6 ns of the on cell at
       ss_hot, and Vth, 0.68 V, comes from a DC sweep of the cell's device at
       the same corner. The hand figure is 16.7 ns against 16.8 ns measured,
       and the test allows 25 %. Built now.

Review of the changes after the first landing
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 7 24 25

   * - Id
     - Finding
     - Case (short)
     - Severity
     - Fix
     - Covered by
   * - F1
     - A .nodeset taken up without its cause could hide a fault.
     - The M2 point needs 100 uA into the body and 104 uA out of the n-well,
       which nothing on a connected cell carries. It is therefore an
       unconverged solution or a detachment.
     - High
     - The cause is found first from the currents in Rb and Rnw. The
       misspelled-attachment fault must still fail with any .nodeset.
     - The cause was found first. ngspice starts the isolbox's
       reverse-leakage diodes at their critical voltages (31 to 91 V) and
       accepts an iterate held by the 9.7 V breakdown of the p-well
       junction, which leaves about 104 uA unbalanced at each net.
       ``tests/test_wells.py::test_misspelled_attachment_fails_the_count``
       applies tests/faults/well_misspelled.patch, whose .nodeset names the
       misspelled node too, and the proof classes that well detached.
       ``test_nodeset_lets_go_at_another_vdd`` shows that the n-well settles
       at a VDD of 3.0 V against a .nodeset of 3.3 V. Built now.
   * - F2
     - Ron from the device's drain conductance leaves out the wiring.
     - On an arm extracted with resistance, the 700 um cell's Ron is 2.3 Ohm
       from terminal to terminal against 2.0 Ohm from the device alone, so
       Ron·Coff is about 13 % low.
     - Medium
     - Ron is taken from terminal to terminal of the arm.
     - The sizing study measures Ron of every arm by a DC step of 10 mV from
       terminal to terminal and stops on a point whose 1 kHz admittance
       differs by more than 2 % (design/sizing/ron_coff.csv, on both
       netlists). ``tests/test_sizing_runs.py`` compares its extracted
       arm_n2_w200_f5 at tt with the bench ron_coff_arm_n2's command. Built
       now.
   * - F3
     - A fallback to capacitance-only extraction hides part of the loss.
     - Without wiring resistance each binding loss row reads about 0.05 dB
       low at ss_hot, while the extracted target equals the 1.5 dB limit.
     - Medium
     - A loss row judged on such a netlist stays on signoff/pending.
     - signoff/primitives.toml extracts switch cells and arms with
       parasitics "rc", and the well table reaches those netlists
       (wells_attached rows of every Ron and Coff bench). The switch's own
       sign-off on its extracted netlist (step 7) is not built yet, listed on
       signoff/pending as ditlay:review:F3.
   * - F4
     - Thinner stripes alone cannot meet both halves of the M1 budget.
     - Metal1-only stripes on 10 um fingers give about 78 fF of wiring, over
       the 72 fF budget, and about 1.05 Ohm of strap resistance, 53 % more.
     - Medium
     - Narrower fingers, because the strap resistance grows with the square
       of the finger width. A Metal1-only variant is tried first, and three
       recorded attempts come before the row is declared out of reach.
     - Three recorded attempts in doc/primitives.rst, section Layout
       variants: Metal1-only stripes with vias at the bus end, longer vias
       and wider buses, and narrower fingers with more Metal1 and vias.
       Narrower fingers did not lower Ron. Built now.
   * - F5
     - The switching window is too short for an Rg sized at rppd bcs.
     - Rg sized at rppd bcs is 15 kOhm at ss_hot, so the gate time constant
       is 24.5 ns and settling to 0.1 dB takes about 54 ns, beyond a 20 ns
       window.
     - Low
     - The switching window runs at least three time constants at ss_hot.
     - The switching bench's window is 50 ns.
       ``tests/test_switching.py::test_window_runs_three_gate_time_constants_at_ss_hot``
       holds it at three times or more the Rg·Cg of the design point's series
       cell at ss_hot with rppd wcs in the sizing study's tables, 10.6 ns
       today. Built now.

Findings measured at the second review
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 7 24 25

   * - Id
     - Finding
     - Case (short)
     - Severity
     - Fix
     - Covered by
   * - K1
     - Some sizes that the parameters take are drawn wrong or break a kit
       limit.
     - resistor_array_p13_w0p7_l1p57 fails M1.b twice, because its 0.70 um
       port landing overhangs a 0.66 um head and leaves a 0.10 um notch.
       DcBlockParams takes one-plate values of about 0.0022 to 0.0090 pF,
       which the layout refuses (TM1.a). No parameters check the kit's
       greatest gate length or rppd length, lengths off the 10 nm grid are
       taken, an Rg of 390 to 393 Ohm is drawn 1 % high, and cells=True
       makes an arm.
     - Not rated
     - The head metal reaches out to the landing as wide as the wider of
       the two, and resistor_array_p4_w0p5_l2, a parallel array at the
       kit's least rppd width, is built and signed off. Every parameter
       class checks the kit's limits, read from the kit's files, and the 10
       nm grid. rppd_length compares the unrounded length. A switch cell's
       finger group is also held to the kit's nmosHV_maxNG.
     - Tests that failed before their mend:
       ``tests/test_resistor_array.py::test_port_landing_is_joined_to_its_head_across_its_width``
       (p13_w0p7_l1p57 among four sizes),
       ``tests/test_dc_block.py::test_plate_of_one_via_column_is_refused``,
       the over-the-maximum cases of tests/test_params.py,
       tests/test_pair.py, tests/test_resistor_array.py and
       tests/test_ladder.py,
       ``tests/test_params.py::test_length_or_resistor_width_off_the_10nm_grid_is_refused``,
       ``test_value_that_rounds_up_to_the_minimum_length_is_refused``,
       ``test_arm_of_no_whole_number_of_cells_is_refused``,
       ``test_group_over_the_kit_maximum_fingers_is_refused`` and
       ``test_finger_count_that_is_no_whole_number_is_refused``.
       resistor_array_p4_w0p5_l2 is on the cell list of
       signoff/primitives.toml. Built now.
   * - K2
     - The attenuator has no bench in the library's sign-off.
     - attenuator_l19 is signed off for drc, lvs and pex, but its
       measurement code runs only on made-up output.
     - Not rated
     - Its own loss and return-loss rows at every corner of the library.
     - The bench of the library's attenuator, attenuator_l18p5 at the sizing
       study's design point since the study chose 18.5 dB, and its four rows
       in signoff/primitives.toml at tt, ss_hot and ff_cold, on the netlist
       extracted with wire resistance. The figures and the source of each
       limit are in doc/trcal_switch.rst, section Cal attenuator.
       ``tests/test_attenuator.py::test_drawn_pad_at_tt_agrees_with_the_hand_figures``
       compares the bench with the pi-pad formula on the drawn arms. Built
       now.
   * - K3
     - The kit's KLayout LVS matches no cell as written.
     - Hdl21's X calls become empty circuits in the kit's deck, the ptap1
       PCell extracts as a device, and the ladder keeps dummies that the
       deck drops. signoff's lvs is Magic and Netgen.
     - Not rated
     - A CDL view from the same Hdl21 netlist, and ``make klayout-lvs`` in
       CI, with a 'tool:' row.
     - The build writes build/cdl/CELL.cdl, and ``make klayout-lvs`` runs
       the kit's run_lvs.py on every cell of signoff/primitives.toml. Every
       cell matches, the six ring cells with the tap device that their
       marker gives (see H3). The README, section The kit's KLayout LVS,
       gives the form of the view.
       tests/test_cdl.py and tests/test_klayout_lvs.py test the view and
       the verdicts, and run the deck on views made wrong on purpose, each
       of which must mismatch. The fault switch_cell_rg_long of
       signoff/primitives.toml draws Rg as long as Rnw and must fail the
       check. signoff/pending lists ditlay:tool:klayout_lvs. Built now.
   * - K4
     - The README names no way to get Python 3.11 or 3.12 on Debian 13.
     - On a plain Debian 13 machine ``make venv`` stops with a clear
       message, but Debian 13's archive has neither version.
     - Not rated
     - The README names one.
     - The README, section Set-up, gives the commands that install Debian
       12's python3.11 packages on Debian 13 by name with apt-get (see H1).
       They were run on fresh Debian 13 roots made with debootstrap, where
       ``make venv`` then installed every pinned package. Built now.
   * - K5
     - The stepped-power run stops before the stress limit.
     - At 25 dBm (ss_hot) and at 25 and 26 dBm (ff_hot) the run stops with
       "Timestep too small" at a Tx shunt cell's body, where two n-wells
       fall to −0.09 and −0.13 V, before the plan's −0.3 V stress stop.
     - Not rated
     - The p1db bench finds the cause before it sets its stress limit, and
       a failed step is an error, never a figure.
     - The cause lies in ngspice 45's level-1 diode, which computes a
       forward-biased sidewall junction's depletion charge with the area
       junction's F1 term. The isolbox's n-well to substrate corner diode
       has sidewall capacitance only, so its charge steps by 2.5, 1.7 and
       1.2 fC where its forward bias passes half its built-in potential:
       0.127 V at 125 °C, 0.255 V at 27 °C and 0.338 V at −40 °C. A step in charge is
       an impulse of current, and the run stops with "Timestep too small".
       The same run at 25 dBm and ss_hot finished with that one diode taken
       out of a scratch copy of the isolbox, and stopped with it in. An
       area-only junction of the same zero-bias capacitance swept through
       the same point showed no step. The p1db bench therefore ends a step with a ``stop
       when`` condition where an n-well falls below −0.1 V, above the step
       at every corner, and counts it as a limit passed. A step that fails
       is an error.
       ``tests/test_p1db.py::test_nwell_floor_lies_above_the_kits_charge_step``
       sweeps the kit's isolbox at the three temperatures and finds the step
       within 5 mV of each figure. Built now.
   * - K6
     - The design point misses three stretch rows.
     - With Rg of 12 kOhm the switching time is 32.6 ns at ss_hot against
       20 ns, the Idle isolation is 33.9 dB against 35 dB, and every switch
       cell is 101.8 um wide because of its straight 98 um Rnw.
     - Not rated
     - Sizing weighs Rg against the switching time, the shunt width against
       the Idle rows and Rnw against area.
     - The sizing study (doc/sizing.rst). Its tables come from one
       ``make sizing JOBS=5`` run on commit 6a8070c (40 minutes on 8 cores).
       An earlier run of the same measurement code gave every figure within
       1.1e-4 of it, relative. It chose Rg of 6 kOhm (switching estimate
       16.3 ns at ss_hot), 500 um shunt cells (Idle isolation 37.4 dB on the
       schematic at ss_hot) and Rnw of 25 kOhm, and the cells' area fell from
       73,670 to 61,205 um². Built now.

Review of the changes after the second landing
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 7 24 25

   * - Id
     - Finding
     - Case (short)
     - Severity
     - Fix
     - Covered by
   * - D1
     - The fifth-width fault would be voided once the switch has a layout.
     - The fault patches only the netlist generator, so lvs fails against
       the full-width layout and spec:il_ant_rx is judged on a full-width
       extraction.
     - High
     - Plant it in SwitchParams.arm() for rx_series, read by both
       generators.
     - The switch's layout (step 7). Not built yet, listed on
       signoff/pending as ditlay:review:D1.
   * - D2
     - The switch's n-well nets cannot be told apart after extraction.
     - Each n-well net touches only its own Rnw, so without labels the
       twelve attachments land on new floating nodes.
     - High
     - The switch's layout labels every n-well and body net with its flat
       name, and a build test finds every name of the flat section in the
       extracted netlist.
     - The switch's layout (step 7). Not built yet, listed on
       signoff/pending as ditlay:review:D2.
   * - D3
     - The planned floorplan is over the area row.
     - The design point's cells add up to 73,670 um², and the planned box
       is at least 284 by 372 um (0.106 mm²).
     - Medium
     - Fold Rnw first, place the Cal column and the decoder beside the
       centre row, and budget the box, read from the GDS by a test.
     - The switch's layout (step 7). Not built yet, listed on
       signoff/pending as ditlay:review:D3.
   * - D4
     - The bounds on wells_attached are typed.
     - The goal and row hold 12, so a design point with N = 3 (18 wells)
       fails a correct switch.
     - Medium
     - Bounds generated from the design point.
     - The switch's sign-off on its extracted netlist (step 7). Not built
       yet, listed on signoff/pending as ditlay:review:D4.
   * - D5
     - No step of CI ran the kit's KLayout LVS.
     - ``make klayout-lvs`` stood in for a 'tool:' row, but CI did not run
       it.
     - Medium
     - It runs within ``make acceptance``, with its time in the README.
     - ``make acceptance`` runs ``python -m ditlay.klayout_lvs`` after both
       sign-offs, and .ci/run fails when it fails. The README, section CI,
       gives the time of the acceptance step. Built now.

Findings measured at the third review
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 24 25

   * - Id
     - Finding
     - Case (short)
     - Fix
     - Covered by
   * - H1
     - The set-up route names a registry's host.
     - The README's route to Python 3.11 on Debian 13 fetches .deb files by
       address.
     - A route by package name with the ordinary clients, naming no host,
       that says which steps were run.
     - The README, section Set-up, adds Debian 12's suites from the
       machine's own apt sources, pins them at priority 100, and installs
       python3.11 and python3.11-venv by name with apt-get, beside an empty
       python3.11-distutils built with dpkg-deb. The steps were run as
       written on two fresh Debian 13 roots made with debootstrap, one with
       debian.sources and one with sources.list. Both gave Python 3.11.2, and
       in the first ``make venv`` installed every pinned package and
       ``import ditlay`` worked. The tests were not run there, because the
       roots had no kit. Built now.
   * - H2
     - A 'tool:' row stood for a limit of the project's own check.
     - ditlay:tool:klayout_lvs_rings named a limit of the kit's KLayout deck
       inside ``make klayout-lvs``, not of ``signoff``.
     - A project key with a plain reason.
     - The ring cells are now compared (H3), so the row is gone. The
       'tool:' rows left on signoff/pending are ditlay:tool:klayout_lvs,
       because signoff's lvs runs Magic and Netgen and not the kit's KLayout
       deck, and the lvs rows of the six ring cells, because signoff's lvs
       fails a cell whose schematic holds no device. Built now.
   * - H3
     - A device drawn inside a ring cell passed the kit's KLayout LVS.
     - ``make klayout-lvs`` printed a ring cell as not compared from its
       CDL view alone, so logic_inv_x1 drawn inside substrate_ring_20x10
       passed it, and the ring check passed it too.
     - Judge a cell whose view holds no device by the devices that the deck
       extracts from its layout, keep the planted layout as a failing test,
       and try the kit's tap PCells so that a ring cell is compared.
     - A ring cell now carries the kit's ptap1 or ntap1 marker, and its CDL
       view holds the one tap device that the deck extracts from the ring.
       doc/primitives.rst, section Ring cells, records both drawings that
       were tried and what each gave. A cell whose view holds no device
       matches only where the deck's extracted netlist holds none.
       ``tests/test_klayout_lvs.py::test_a_ring_with_an_inverter_inside_is_a_mismatch``
       draws logic_inv_x1 inside substrate_ring_20x10 with and without the
       marker, and both fail, as does
       ``test_the_command_fails_on_a_ring_with_an_inverter_inside``. The
       first of these failed before the mend. ``make klayout-lvs`` matched
       42 of 42 cells on commit 2086457, and ``signoff run
       signoff/primitives.toml`` on it passed drc and pex on all 42 cells.
       Built now.
   * - H4
     - The sizing page says what its code does not, and the Cal loss
       target is never checked.
     - The page says that a candidate must hold every design target and
       that a disagreement stops the sweep. The Cal loss reaches 20.51 dB
       against its 19.5 to 20.5 dB target.
     - The page says what the code does, and the choice enforces every
       printed target or prints the miss.
     - doc/sizing.rst, generated by ``python -m ditlay.sizing choose``, says
       that the choice keeps the candidates with the fewest misses and that
       a failed point stops the sweep only after every other point is
       measured. The Cal loss window is two numbers of the study's targets,
       and the Cal path takes the least DC block whose centred pad holds it
       and both Cal return losses at every corner, or prints the misses. On
       the committed tables the 4 pF block reaches 20.51 dB at ss_hot, so the
       design point moved to the 6 pF block (19.64 to 20.44 dB on the
       extracted arms).
       ``tests/test_sizing_point.py::test_committed_point_holds_the_cal_loss_target``
       failed before the mend, and tests/test_sizing.py holds the window's
       cases just inside and just past each end in both corner orders, a
       missing or garbled figure, and a choice where no block holds it.
       ``test_sweep_measures_every_point_before_it_stops_on_a_failure``
       tests the code that the page now describes. Built now.
   * - H5
     - The stack depth and Rg rest on estimates.
     - N = 1 was set aside on a P1dB scaled as 20·log10 N from one run
       outside the project, and Rg on 1.54 gate time constants.
     - Sizing from the benches, with no constant from outside.
     - The p1db and switching benches and the sizing from the benches. Not
       built yet, listed on signoff/pending as ditlay:review:H5.
   * - H6
     - The choice judges the arms alone.
     - With 100 fF more on each RF node, the extracted arms give 11.2 dB of
       worst return loss and 1.22 dB of loss.
     - A routing allowance from each node drawn and extracted as the layout
       will draw it.
     - The sizing from the benches. Not built yet, listed on signoff/pending
       as ditlay:review:H6.
   * - H7
     - A test compares isolation too loosely.
     - tests/test_sizing_runs.py holds iso_idle_tx_cal to 7 dB between the
       four-port and the sp bench, which passes a factor of 2 in \|S21\|.
     - Compare where the two agree tightly enough to catch a factor of 2,
       and list the deep figures that cannot be.
     - tests/test_sizing_runs.py compares the four-port with the sp deck at
       the five corners, with the decoder and with ideal sources on the gate
       lines in its place, at tolerances of about three times the largest
       difference of each kind (0.06 to 0.25 dB with the decoder, 0.0025 dB
       with ideal sources). ``test_comparison_catches_a_factor_of_two``
       plants 6.02 dB in each compared figure, and with the old 7 dB
       tolerance it failed on iso_idle_tx_cal. Idle isolation from Tx to Cal
       (151 to 170 dB) differs by 1.55 to 2.19 dB with the decoder, its
       output resistance, and is compared with ideal sources only, where it
       agrees within 0.00005 dB. The README, section Sizing study, lists it.
       Built now.
   * - H8
     - This page said that people did things.
     - Its opening named the reviewers.
     - Say what was done, naming no people.
     - This page's opening and its sections say what was read, run or
       worked by hand. Built now.
   * - H9
     - A test types the design point.
     - tests/test_design.py must be edited after every new sizing, while
       the regenerated choice is already compared with the committed file.
     - Derive it or drop the typed copy.
     - tests/test_design.py reads each expected entry from the design file
       and runs on the committed point and on a second point written by the
       study's own writer. The typed test failed on that second point. Built
       now.
   * - H10
     - Two messages read as their other side.
     - An Rg of 393.906 Ohm, 0.00025 Ohm under the least, is refused with a
       least value of 393.9 Ohm. The README's DC block paragraph reads as if
       plates under 1.15 um were drawn.
     - Enough digits, and the paragraph gives the accepted range.
     - A refusal rounds the least value up and the greatest down, at 0.0001
       Ohm, and prints the asked value in full.
       ``tests/test_params.py::test_a_refusal_just_past_a_bound_prints_the_bound_beyond_the_value``
       asks 0.00025 Ohm past each bound and failed at both before the mend.
       The README gives 2.40 um as the least plate side accepted, and
       ``tests/test_dc_block.py::test_least_accepted_plate_of_the_readme``
       draws that plate. Built now.
   * - H11
     - Source files open with summaries, and the sizing page opens with how
       it is generated.
     - sizing.py, fourport.py, measure/two_port.py, cdl.py and
       klayout_lvs.py open with summaries of their steps. doc/sizing.rst
       never addresses the reader.
     - A title only, and the page begins with the design point.
     - The five files open with a title. What the reader needs of them is
       in the README, sections The kit's KLayout LVS and Sizing study, and
       in comments at the code that it explains. doc/sizing.rst begins with
       the design point, carries its generated notice in a comment line, and
       addresses the reader. Built now.
   * - H12
     - A transient on an extracted arm is slow.
     - 240 carrier periods through the rc-extracted arm_n2_w700_f10 took
       103 s on one thread, against 1.6 s on its Hdl21 netlist.
     - The benches set KLU and a checked step, and CI's short forms are
       budgeted from the measured cost of one transient on the extracted
       switch.
     - The p1db bench runs at T/32, which at ss_hot and 24 dBm gave the gain
       within 0.0022 dB of T/64. KLU left a step's time on the schematic
       unchanged (40.0 against 40.1 s), so the bench does not set it. CI's
       short forms wait for the cost of one transient on the extracted
       switch, listed on signoff/pending as ditlay:review:H12.

Review of the changes after the third review
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 7 24 25

   * - Id
     - Finding
     - Case (short)
     - Severity
     - Fix
     - Covered by
   * - P1
     - The noise figure leaves its window before return loss fails.
     - NF − IL reaches −0.300 dB at 11.76 dB of return loss, near 55 fF a
       node of routing, while every binding row still passes.
     - High
     - Each node extracted as the generator draws it, the study printing the
       capacitance at 12, 11.76 and 10 dB, and a test on the extracted
       switch.
     - The sizing from the benches and the switch's layout. Not built yet,
       listed on signoff/pending as ditlay:review:P1.
   * - P2
     - The added sizing runs would break CI's time.
     - The p1db and switching runs are about twice the switch sign-off's
       transients.
     - High
     - The whole study runs in ``make sizing`` outside CI, and CI chooses
       again from the committed tables with one spot check.
     - The sizing from the benches. Not built yet, listed on signoff/pending
       as ditlay:review:P2.
   * - P3
     - The p1db bench has no outcome at N = 3.
     - The scaled estimate of 26.3 dBm lies above a 24 dBm sweep top, and no
       off cell reaches the stress stop.
     - Medium
     - A stated top and a range-limited lower bound apart from the
       stress-limited one.
     - The p1db bench's top is 30 dBm, and where neither compression nor a
       limit comes first it prints that top as a bound with
       p1db_range_bound = 1 (``tests/test_p1db.py::test_range_bound_at_the_top_when_nothing_happens``).
       The study's use of such a bound comes with the sizing from the
       benches, listed on signoff/pending as ditlay:review:P3.
   * - P4
     - The ring cells' KLayout LVS rows had no way off the pending list.
     - No release can be cut while the list holds a row.
     - Medium
     - Make the rings comparable with the kit's tap PCells, or record the
       analysis and three attempts.
     - The ring cells carry the kit's tap marker and are compared (H3), so
       the project's own ring row is gone. signoff's lvs still fails a ring
       cell, whose schematic holds no device, and those rows stay on
       signoff/pending as 'tool:' rows. Built now.
   * - P5
     - The Cal loss misses its target.
     - The design point's Cal loss of 19.70 to 20.51 dB misses 19.5 to
       20.5 dB, and routing adds 0.03 to 0.12 dB.
     - Low
     - The pad in 0.1 dB steps, centred with the routing, and the target
       enforced by the choice.
     - The choice enforces the Cal loss target (H4). The pad still moves in
       0.5 dB steps, because 0.1 dB steps need pads that the committed tables
       do not hold, and no routing is in the centring yet. Listed on
       signoff/pending as ditlay:review:P5.
