# ditlay

ditlay is a Python library of parameterised layout primitives for the IHP SG13G2 thick-oxide devices (sg13_hv_nmos, sg13_hv_pmos), and of the four-port T/R/Calibration switch (Antenna, Tx, Rx, Cal) built from them, for the receive front ends of a digital beam-forming array. Each primitive has an Hdl21 netlist generator and a klayout.db layout generator that read one frozen parameter object, so both views take their sizes and port names from one place.

## Set-up

On a fresh machine, two commands do all the set-up:

| Command | What it does |
| --- | --- |
| `make` | creates the venv in .venv, builds every GDS and netlist, and runs sign-off on both configurations |
| `make test` | runs the tests with pytest |

`make` runs both sign-offs after the build, about ten and a half minutes on an 8-core machine (the steps' times are under CI). Each sign-off ends with `SIGNOFF OPEN` while signoff/pending holds rows, and only `SIGNOFF PASS` means signed off.

ditlay needs Python 3.11 or 3.12, because ihp-hdl21 7.0.0 refuses later versions, and on a plain Debian 13 machine `python3` is 3.13. `make` takes the first of python3.11 and python3.12 that runs, and stops with a message that names this need when neither does. You can name another interpreter with `make PYTHON=...`, and `make python` shows the one that the venv takes.

### Python 3.11 on Debian 13

Debian 13 has no package of Python 3.11 or 3.12, so you install Debian 12's python3.11 packages by name with apt-get. The commands below take your apt sources from /etc/apt/sources.list.d/debian.sources, the file that Debian 13's installer writes, with the suite names trixie, trixie-updates and trixie-security:

```
sed s/trixie/bookworm/g /etc/apt/sources.list.d/debian.sources | sudo tee /etc/apt/sources.list.d/bookworm.sources
printf '%s\n' 'Package: *' 'Pin: release n=bookworm*' 'Pin-Priority: 100' | sudo tee /etc/apt/preferences.d/bookworm
sudo apt-get update
mkdir -p ~/py311/stub/DEBIAN && cd ~/py311
printf '%s\n' 'Package: python3.11-distutils' 'Version: 0~local1' 'Architecture: all' 'Maintainer: ditlay set-up' 'Description: empty stand-in for python3.11-distutils' ' Lets the python3.11-venv of Debian 12 install on Debian 13.' > stub/DEBIAN/control
dpkg-deb --build --root-owner-group stub python3.11-distutils_0~local1_all.deb
sudo apt-get install ./python3.11-distutils_0~local1_all.deb python3.11 python3.11-venv
```

The first command adds Debian 12's suites from the same archives that your Debian 13 sources name. The second gives every Debian 12 package the low priority 100, so that apt takes a package from Debian 12 only where Debian 13 has none, and no package of Debian 13 moves to Debian 12. You need python3.11-venv because it holds the ensurepip module, without which `python3.11 -m venv` stops. It asks for python3.11-distutils, and Debian 13 cannot install the Debian 12 package that provides it, because that package conflicts with Debian 13's python3. The commands therefore build an empty package of that name with dpkg-deb. The pip and setuptools wheels of the venv come from Debian 13's python3-pip-whl and python3-setuptools-whl. `sudo apt-get upgrade` later brings Debian 12's updates of the python3.11 packages.

If your sources are in /etc/apt/sources.list in the one-line form, you use this command in place of the first one:

```
grep '^deb .*trixie' /etc/apt/sources.list | grep -v cdrom: | sed s/trixie/bookworm/g | sudo tee /etc/apt/sources.list.d/bookworm.list
```

These steps were run as written, as root with sudo, on two fresh Debian 13 roots made with debootstrap from Debian 13.8's packages of 20 December 2026. One root had its sources in debian.sources and ran the first form. The other had them in /etc/apt/sources.list and ran the second. In both, apt-get installed Python 3.11.2 (package version 3.11.2-6+deb12u9), and `python3.11 -m venv` made a venv with pip 25.1.1. In the first root, `make venv` then installed every pinned package from PyPI and `import ditlay` worked. The tests were not run there, because the roots had no process kit. In the second root, Debian 13's python3 (3.13.5) installed beside python3.11 without a conflict. With the python3.11 packages put back to the older version 3.11.2-6+deb12u8, a simulated `apt-get upgrade` offered 3.11.2-6+deb12u9 from Debian 12's security suite, and no other package from Debian 12. Without the empty package, `apt-get install python3.11-venv` stops because python3-distutils cannot be installed, and with python3.11, python3-pip-whl and python3-setuptools-whl alone `python3.11 -m venv` stops because ensurepip is not available. The route was not run on a machine installed with Debian 13's installer, nor with sources whose suites are named stable instead of trixie.

Set `PDK_ROOT` to the folder that holds the kit. The Makefile sets `PDK=ihp-sg13g2`, because ditlay refuses any other kit.

ditlay needs these tools on PATH: ngspice, Magic, Netgen, KLayout and `signoff`. `signoff` is the project's sign-off command. It runs the kit's KLayout DRC deck, LVS with Magic and Netgen, and Magic extraction. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed on signoff/pending.

The venv holds the packages in pyproject.toml at pinned versions: ihp-hdl21 (from PyPI), hdl21, klayout, numpy, matplotlib (for the sizing study's plot) and pytest, and psutil, which the kit's PCell library imports. Every package that the plan names was served by PyPI. scikit-rf is not installed yet, because no code of the project imports it yet.

## Primitives

| Primitive | Module | Cells | Ports |
| --- | --- | --- | --- |
| Switch cell | ditlay/primitives/switch_cell.py | switch_cell_w40_f5, switch_cell_w200_f5, switch_cell_w700_f10, switch_cell_w0p3_f0p3, switch_cell_w0p9_f0p3, switch_cell_w6p3_f0p3 | D, S, G, VDD, VSS |
| Stacked arm | ditlay/primitives/arm.py | arm_n2_w200_f5, arm_n3_w200_f5, arm_n4_w200_f5 | A, Z, G, VDD, VSS |
| Substrate ring | ditlay/primitives/guard_ring.py | substrate_ring_20x10, substrate_ring_100x50, substrate_ring_110x110 | VSS |
| N-well ring | ditlay/primitives/guard_ring.py | nwell_ring_10x6, nwell_ring_40x10, nwell_ring_80x20 | NW |
| DC block | ditlay/primitives/dc_block.py | dc_block_c2p, dc_block_c6p, dc_block_c15p | A, B |
| rppd array | ditlay/primitives/resistor_array.py | resistor_array_s2_w2_l1, resistor_array_p4_w2_l2, resistor_array_s8_w0p5_l10, resistor_array_p4_w0p5_l2 | A, B, VSS |
| Common-centroid pair | ditlay/primitives/pair.py | pair_nmos_w4_f1_l0p45, pair_nmos_w8_f2_l1, pair_nmos_w32_f4_l1, pair_pmos_w4_f1_l0p4, pair_pmos_w8_f2_l1, pair_pmos_w32_f4_l1 | DA, DB, GA, GB, S, VSS, and VDD on pmos |
| rppd ladder segment | ditlay/primitives/ladder.py | ladder_n4_w1_l4, ladder_n8_w1_l4, ladder_n16_w1_l4 | T0 to TN, VSS |
| 3.3 V logic | ditlay/primitives/logic.py | logic_inv_x1, _x2, _x4, logic_nand2_x1, _x2, _x4, logic_nor2_x1, _x2, _x4 | A, B (nand2 and nor2), Y, VDD, VSS |

| Block | Module | Cell | Ports |
| --- | --- | --- | --- |
| Mode decoder | ditlay/blocks/decoder.py | decoder | B1, B0, RXSE, TXSE, CALSE, RXSH, TXSH, CALSH, VDD, VSS |
| Cal attenuator | ditlay/blocks/attenuator.py | attenuator_l18p5 | IN, OUT, VSS |
| T/R/Calibration switch | ditlay/blocks/trcal_switch.py | trcal_switch (schematic only) | ANT, TX, RX, CAL, B1, B0, VDD, VSS |

A switch cell is one multi-finger sg13_hv_nmos (L = 0.45 um) in an isolated p-well. The well is an nBuLay box closed by an n-well ring, with body-tap columns between finger groups. Three straight rppd resistors set the bias: Rg from G to the gate, Rb from the body to VSS and Rnw from the n-well ring to VDD. The resistor values are parameters, with 12 kOhm for Rg and Rb and 50 kOhm for Rnw by default. Over the fingers the source and drain stripes are the device's own Metal1 only. Each stripe reaches its 9 um bus on Metal2 to Metal4 through vias at the finger's end, so that little wiring capacitance lies between D and S. doc/primitives.rst describes the drawing and its measured Ron and Coff.

The generator draws every finger width from the kit's least 0.30 um up, on the 10 nm grid. The gate length runs from the kit's least 0.45 um to its greatest 10 um, and the gate length and the rppd width lie on the 10 nm grid too. Each group of fingers is one kit PCell, so it holds at most the kit's 100 fingers of one device (nmosHV_maxNG). Besides the three sizes of the design, the build writes switch cells at that least width with 1, 3 and 21 fingers (one group, and two groups), so that every sign-off run judges the narrowest drawing.

A switch cell's name gives its total gate width and its finger width in um, as in switch_cell_w200_f5. Every other parameter that differs from its default follows with its tag, so that two cells of different parameters never share a name:

| Tag | Parameter | Default |
| --- | --- | --- |
| l | gate length in um | 0.45 |
| g | fingers of each group between tap columns | 20 |
| rg, rb, rnw | resistor value in Ohm | 12000, 12000, 50000 |
| rw | rppd width in um | 0.5 |

For example, switch_cell_w123p49_f2p33_g33_rg2200 has 53 fingers of 2.33 um in groups of 33 and an Rg of 2.2 kOhm. A resistor whose rppd body would be shorter than the kit's least rppd length (rppd_minL, 0.5 um) is refused, because the kit's PCell draws no shorter body. The least value at typical sheet resistance, from ditlay.devices.rppd_resistance, is 394 Ohm at a width of 0.5 um and 100 Ohm at 2 um. A resistor whose body would be longer than the kit's greatest rppd length (rppd_maxL, 1000 um) is refused too, which holds it to at most 508 kOhm at 0.5 um and 129 kOhm at 2 um. The three resistors lie in rows below the well, 2 um apart at any rppd width. Each row starts further right where its outer head would come within a via pad and the Metal2 space of a head below, because that head's port line drops across the rows below on Metal2. Each drop is 0.7 um wide, so two drops keep the kit's wide-line space of 0.24 um (rule Mn.e) rather than its plain 0.21 um.

An arm stacks N switch cells in series from A to Z inside one substrate ring on VSS, with every cell's Rg on the gate line G. Its name is arm_nN followed by its cell's name without switch_cell, as in arm_n2_w200_f5. Each cell's drain bus joins the source bus of the cell above in Metal4 bars of at most 10 um, because the kit asks for slits in wider metal.

A DC block is a cap_cmim capacitor of equal square MIM plates in parallel, with A on the top plates (TopMetal1) and B on the bottom plates (Metal5). You give the capacitance in pF. A value over one plate's limit (the kit's 8 pF for one cmim, or 5625 um² by rule MIM.g) is split into more plates. The least plate side that the generator accepts is 2.40 um, about 0.0090 pF on one plate, and a value that needs a smaller plate is refused. A side under 1.15 um breaks the kit's least MIM area (rule MIM.f). On a side from 1.15 to 2.39 um the kit's cmim PCell puts one via column and draws its TopMetal1 1.26 um wide, under the 1.64 um of rule TM1.a. The parameters draw the PCell once to find this, and give the layout's own message.

An rppd array joins straight rppd units of one width and length in series or in parallel from A to B. Each unit's substrate terminal and one substrate tap are on VSS. The cell name gives the form and unit count (s2, p4), then the unit width and length in um (w0p5 is 0.5 um). Both lie on the 10 nm grid, from the kit's least rppd size of 0.5 um to its greatest of 1000 um. Magic names the inner nodes of a series array from their coordinates, so a bench cannot probe them by their schematic names on the extracted netlist.

Each port lands on Metal2 through a 0.7 um square beyond a unit's head, and the head metal reaches out to it as wide as the wider of the two. A unit under 0.74 um wide has heads narrower than the landing. The build writes resistor_array_p4_w0p5_l2 at the kit's least rppd width of 0.5 um, so that every sign-off run judges a parallel array of such units.

A common-centroid pair holds two matched sg13_hv_nmos or sg13_hv_pmos devices A and B, each of a multiple of 4 unit fingers, in two rows. The lower row runs ABBA ABBA and the upper row is the lower one turned by 180 degrees with A and B exchanged, so the centroids coincide and A's wiring is B's turned round. A dummy unit ends each row with its gate, drain and source on the bulk rail. Its name gives the flavour, each device's total width, the finger width and the length, as in pair_nmos_w32_f4_l1. The length runs from the kit's least of each flavour (0.45 um for nmos, 0.40 um for pmos) to its greatest of 10 um, on the 10 nm grid. An nmos pair sits in a substrate ring on VSS. A pmos pair sits in an n-well whose tap ring is its bulk on VDD, inside a substrate ring on VSS.

An rppd ladder segment joins N equal rppd units in series from T0 to TN, with every joint brought out as a tap. A dummy unit on VSS ends the row on each side, and a substrate ring on VSS encloses it. Its name gives N and the unit's width and length, as in ladder_n16_w1_l4. The unit takes the rppd array's limits.

The logic cells are static 3.3 V gates of sg13_hv_nmos and sg13_hv_pmos at the kit's least length of each, on one row height of 8.5 um, with the VDD rail on Metal1 along the top and VSS along the bottom. The pmos sit in an n-well tapped to VDD and the nmos beside substrate taps on VSS, under thick oxide. Inputs and output are ports on Metal2. Cells abut side by side in a row. Fingers are 1 um for nmos and 2 um for pmos, and d is the drive:

| Cell | nmos A | nmos B | pmos A | pmos B |
| --- | --- | --- | --- | --- |
| inv | 1 d um | | 2 d um | |
| nand2 | 2 d um, in series | 2 d um, in series | 2 d um | 2 d um |
| nor2 | 1 d um | 1 d um | 4 d um, in series | 4 d um, in series |

The decoder turns B1 and B0 into the six gate lines of the switch's arms, from the logic cells and two rppd pull-downs. doc/decoder.rst gives its truth table and ports. The Cal attenuator is an rppd pi pad for 50 Ohm whose arm values come from the pi-pad formula for the loss you give, 12.51 to 74.27 dB. The library builds and signs off one size, at the design point's loss, which the switch uses. The switch joins six arms, the Cal DC block and attenuator, the decoder and a bleed on each RF node, and takes every size from the design point design/trcal_switch.toml, which the sizing study writes and `ditlay.design` reads and checks. doc/trcal_switch.rst describes it with its results on the schematic.

The rings are drawn by ditlay/primitives/guard_ring.py, inside the switch cell and the arm and as cells of their own. A ring cell's name gives its inner box in um. The substrate ring is a closed p+ tap ring. The n-well ring closes an nBuLay box into an isolated p-well and carries a closed n+ contact ring, and its cell encloses an empty well. A ring cell also carries the kit's tap marker, as the kit's tap PCells draw it, so that the kit's KLayout LVS sees its ring as one ptap1 or ntap1 device (see The kit's KLayout LVS). The rings inside the other cells carry no marker, and there the substrate ring ties the substrate to VSS directly. Kit paths, layers and rule values come from ditlay/tech.py, which reads the kit's own files.

## Build

```
make build
```

This runs `python -m ditlay build`, which writes build/gds/CELL.gds and build/netlist/CELL.spice for every cell, one line a cell. For every cell with a layout it writes the CDL view build/cdl/CELL.cdl for the kit's KLayout LVS, and for every cell that holds isolated wells the well table build/wells/CELL.spice.

## Well junctions in simulation

The isolated wells are drawn without the kit's isolbox marker, so neither the Hdl21 netlist nor the extracted one holds their junctions. The well table puts them back. It attaches the kit's isolbox model to each well's body net and to the metal net of its n-well ring, with the well's drawn outer length and width. It has one section for each naming form:

| Section | Netlist | Example node |
| --- | --- | --- |
| hier | Hdl21 netlist (build/netlist) | xdut.xcell1.body |
| flat | extracted netlist (`signoff extract`) | xdut.xcell1_body |

A bench instantiates the cell as xdut with VSS on node 0 and loads the section that fits its netlist, for example `.lib build/wells/arm_n2_w200_f5.spice flat`. ngspice makes a new floating node for a name it does not know and says nothing, so you run the proof bench on any new cell:

```
python -m ditlay.wells arm_n2_w200_f5 build/netlist/arm_n2_w200_f5.spice hier
```

The table also starts every well at its bias, with `.nodeset v(BODY)=0 v(NWELL)=3.3` after each isolbox. ngspice lets go of a .nodeset after the first solution, so a bench at another VDD still settles at its own, and a misspelled node still drifts away.

The proof bench runs each case three times. After the main run, it holds each well's body and n-well at the voltages that run found, once with the table and once without it. It prints these figures for each well:

| Figure | Meaning |
| --- | --- |
| wells_attached | wells whose n-well lies within 0.1 V of VDD and whose body lies within 0.1 V of 0 V after .op |
| wells_unbalanced | wells whose operating point breaks current balance, with and without the table |
| wellN_body_V, wellN_nwell_V | bias after .op |
| wellN_cell_into_body_uA, wellN_cell_into_nwell_uA | current that the cell (Rb or Rnw, the device and the 1 nA probe) drives into each net, held without the table |
| wellN_residual_body_uA, wellN_residual_nwell_uA | current into each net that nothing balances, held with the table |
| wellN | attached, detached or unbalanced |
| wellN_added_body_fF, wellN_added_nwell_fF | capacitance that the well adds to its body and its n-well at 2.45 GHz |

Each well falls in one class:

| Class | Residual at both nets | Bias |
| --- | --- | --- |
| attached | 1 uA or less | body within 0.1 V of 0 V, n-well within 0.1 V of VDD |
| detached | 1 uA or less | any other |
| unbalanced | over 1 uA at either net | any |

It exits non-zero when a well is not attached, or when a well of either run is unbalanced.

### False operating points

Without the .nodeset, ngspice can return a point that is no solution. In `tests/test_wells.py::test_false_point_of_the_700_um_cell_and_its_mend` (switch_cell_w700_f10, Hdl21 netlist, tt, 27 °C, gate at 0 V, no probe current), ngspice 45 returned a body at -1.244 V and an n-well at 8.483 V after 72 Newton iterations, with no gmin or source stepping. Rb then carries 103.6 uA into the body and Rnw 103.6 uA out of the n-well. Held at those voltages, the isolbox passes only 0.06 uA, so 103.7 uA at each net is unbalanced. The random-draw cell switch_cell_w123p49_f2p33_g33_rg2200_rb43500_rnw11400 stopped on its extracted netlist at -5.081 V and 4.632 V, with 116.8 uA unbalanced (`test_false_point_of_the_random_draw_and_its_mend`, with no probe current). On the layout before the stripe rework it stopped there after 100 iterations even with the proof's 1 nA probes, which now take it to its true point.

The cause is the starting point. ngspice starts every diode at its critical voltage, and for the isolbox's reverse-leakage diodes (dinrevl, dinrevlside and dinrevh, with emission coefficients 100, 100 and 30 and the anode on the n-well) that is 91, 90 and 31 V. The first iterations push the n-well far above the body, until the p-well junction's breakdown (bv = 9.7 V, nbv = 0.1, so the current grows e-fold every 2.6 mV) holds them. There ngspice accepts an iterate under its default reltol of 1e-3. In scratch runs of the 700 um case, each of these removed the false point: starting those three diodes at 0 V in a copy of the kit's card, removing the breakdown, a reltol of 5e-4 (the random draw needed 2e-4), and the .nodeset. Only the .nodeset changes neither the kit's model nor the accuracy of the whole deck.

A scratch sweep, which is not committed, ran 168 proof runs (seven cells, both netlists, tt at 27 °C, ss at 125 °C and ff at -40 °C, gate at 0 and 3.3 V, probe current 0 and 1 nA). Without the .nodeset, 44 runs left 52 wells unbalanced, most at ff and -40 °C. With it, none did. Attached wells left at most 3.5 fA unbalanced, and unbalanced wells at least 101 uA. With the misspelled-attachment fault (tests/faults/well_misspelled.patch), whose .nodeset names the misspelled node too, that n-well still drifts to -0.347 V and the proof classes the well detached (`test_misspelled_attachment_fails_the_count`).

The hand calculation of the junction capacitance takes each diode's area and perimeter from the kit card's own formulas, such as pj = pws - 3 um for the p-well junction.

## Ring check

LVS cannot see whether an n-well ring is tapped, and it cannot see a missing substrate ring, so ditlay proves both on the drawn layout:

```
make ringcheck
```

This runs `python -m ditlay.ringcheck` on every arm, switch cell, ring cell, pair, ladder and attenuator. For each arm and pair it proves that every gate lies inside one closed p+ substrate ring on VSS, and for each ladder and attenuator every resistor body. For each isolated well it proves that a closed NWell ring overlaps the nBuLay all round and carries a closed n+ and Metal1 contact ring. On both kinds of ring, no two neighbouring contacts may lie more than 1.02 um apart (three contact pitches). The ring must reach VDD through an rppd, or sit on the NW port in a ring cell. It prints a line for each arm and each ring, and ends with `ring check: PASS` or `ring check: FAIL`, which exits 1.

## Wide-line space check

The kit asks for a larger space beside a wide metal line where another line runs beside it:

| Rule | Layers | Line wider than | Run longer than | Least space |
| --- | --- | --- | --- | --- |
| M1.e | Metal1 | 0.3 um | 1 um | 0.22 um |
| Mn.e | Metal2 to Metal5 | 0.39 um | 1 um | 0.24 um |
| M1.f, Mn.f | Metal1 to Metal5 | 10 um | 10 um | 0.6 um |

The kit's KLayout deck, which `signoff`'s drc runs, passes two wide lines that stand closer than that. It measures each metal against its own wide part, and there the wide line's own edge shields the line beside it. An own check stands in:

```
make wide-space
```

This builds every cell and runs `python -m ditlay.wide_space` on every layout in build/gds. It reads each rule from the kit's rule table and measures it as the table states it, on Metal1 to Metal5. It prints one line a cell, with each fault's rule, space and place, and ends with `wide-line space check: PASS` or `wide-line space check: FAIL`, which exits 1. A missing or unreadable file fails. `make test` runs it on every built cell and on the switch cells of tests/test_resistor_rows.py.

## The kit's KLayout LVS

The specification asks that every cell match its Hdl21 netlist in the kit's KLayout LVS. `signoff`'s lvs runs Magic and Netgen, so an own check stands in:

```
make klayout-lvs
```

This builds every cell and runs `python -m ditlay.klayout_lvs`, which runs the kit's run_lvs.py on every cell of signoff/primitives.toml, each GDS against its CDL view build/cdl/CELL.cdl, with as many runs at once as the machine has cores. Each run has its folder build/klayout_lvs/CELL. It prints one line a cell and ends with a count and `PASS` or `FAIL`, which exits 1. CI runs it within `make acceptance`.

The build writes the CDL view from the same Hdl21 netlist as build/netlist/CELL.spice, flat, in the form that the kit's deck reads:

| Change from the Hdl21 netlist | Why |
| --- | --- |
| Each kit device is an M, R or C line with the kit's model name, such as `Mxm D gate S pwell sg13_hv_nmos w=40u l=0.45u ng=8 m=1` | the deck makes devices of M, R, C, Q, L and D lines only, and empty circuits of Hdl21's X calls |
| A ptap1 line, such as `Rtap1 VSS sub ptap1 A=0.6084p P=3.12u`, wherever the layout places the kit's ptap1 PCell, with its drawn area and perimeter | the PCell's marker makes the deck extract a ptap1 device from the tap's metal to the well or substrate under it |
| A ptap1 or ntap1 line for the ring of a ring cell, such as `Rtap1 NW nwell ntap1 A=20.634p P=72.4u`, with the ring's drawn area and perimeter | the ring carries the same marker, so the deck extracts the whole ring as one tap device |
| Every MOS or rppd bulk on a tap's metal moves to the tap's well, such as the switch cell's MOS bulk to its p-well and each rppd's bulk to the substrate net sub | to the deck the bulk is the well, which reaches the metal only through the tap |
| A device whose terminals lie on one net is left out, such as the ladder's dummies | the deck drops it from the layout |

A cell that draws its own p+ substrate ring or tap on VSS ties the substrate to VSS. There a ptap1 on VSS lies on one net and is left out. The blocks (decoder, attenuator) run in the deck's deep mode, because its flat mode joins a subcell's labels into the top net names. In deep mode the deck drops a device only where its own cell shorts it, so the attenuator's view keeps the arrays' substrate taps, which only the ring of the block above ties to VSS.

A cell matches only where the main log of its run gives the outcome `Comparison mode: PASS`, because run_lvs.py exits 0 on a mismatch. A missing layout, view or log, a crash, or a log without that outcome fails the cell. The deck compares device sizes and nets but not the finger count ng. The deck fails every cell whose view holds no device, so such a cell matches only where the run's extracted netlist holds no device either. A missing or garbled extracted netlist fails the cell. The view is never simulated, because the kit's ptap1 subcircuit is a 262.8 Ohm resistor.

## Sizing study

The switch's sizes come from a study of its arms:

```
make sizing
```

This runs `python -m ditlay.sizing run`. It draws every arm of its grid into build/sizing, extracts each with wire resistance by `signoff extract`, and measures each arm on its Hdl21 netlist and on its extracted one with ngspice, JOBS runs at once (the machine's cores unless you give `make sizing JOBS=N`), each with one thread and the arm's well table attached. It then chooses the design point from what it measured, and writes these files:

| File | Contents |
| --- | --- |
| design/sizing/ron_coff.csv | Ron, Coff and wells attached of every arm, on both netlists, at every corner of the sweep |
| design/sizing/admittance.csv | two-port admittance at 2.45 GHz of every arm on and off, with its gate line's Cg and Rg·Cg, and of the bleed, DC blocks and attenuators, at the specification's five corners and at ss_hot with rppd bcs |
| design/sizing/cells.csv | the drawn box of every cell of the study |
| design/trcal_switch.toml | the design point, which the switch's generators read |
| doc/sizing.rst | the design point with the margin of every binding row at its worst corner and any design target it misses, the tables of the choice, and a plot of Ron·Coff against finger width (doc/sizing_ron_coff.png) |

The study runs three sweeps, each after the choice that it needs:

| Sweep | Arms | Choice |
| --- | --- | --- |
| devices | N of 1 to 4 cells, fingers of 2.5, 5 and 10 um, cells of 200, 300, 500, 700 and 1000 um, with Rg and Rb of 12 kOhm and Rnw of 50 kOhm, on both netlists, at the 15 corners of cornerMOShv at -40, 27 and 125 °C and the specification's corners | stack depth, series, shunt and Cal arms on the extracted arms |
| bias | Rg, Rb and Rnw one at a time at the chosen arms, on the Hdl21 netlist | each resistor against its loss at rppd bcs, and Rg against the switching-time row too |
| final | the chosen arms with the chosen resistors, on both netlists | DC block and attenuator, then the margins |

Ron comes from a DC step from terminal to terminal of the arm and is checked against the low-frequency admittance. Coff comes from the through admittance at 2.45 GHz and is checked against node voltages over two loads. The four-port of a candidate comes from its parts' two-ports, stamped into one nodal matrix by ditlay/fourport.py, with the gate lines, VDD and VSS at AC ground. The choice therefore needs no simulation:

```
python -m ditlay.sizing choose
```

rewrites design/trcal_switch.toml and doc/sizing.rst from the committed tables in about 12 s, and a test compares its output with the committed files. doc/sizing.rst gives the rules of the choice.

`make sizing JOBS=5` took 40 minutes on an 8-core machine, on commit 6a8070c, nearly all of it in the device sweep's 2,496 measurement points. `python -m ditlay.sizing run --keep` keeps the committed tables and measures only the arms and parts that they lack, which you use after a change to the rules of the choice.

### Two-port bench

The study measures each part's two-port with `ditlay.measure.two_port`. The bench holds both ends of the cell at 0 V DC through ideal sources, drives each end in turn with 1 V AC at one frequency, and reads the admittance matrix from the sources' currents. Every other port sits on an ideal source, so it is AC ground, as the switch's gate lines, VDD and VSS are. On an arm it also drives the gate line at 1 MHz, where omega Rg Cg stays under 0.2, to find each cell's Cg and Rg·Cg.

| Figure | Meaning |
| --- | --- |
| y11_real, y11_imag, y21_real, y21_imag | current into each end, first end driven |
| y12_real, y12_imag, y22_real, y22_imag | current into each end, second end driven |
| zgate_real, zgate_imag | impedance into the gate line at 1 MHz, both ends at AC ground (arms only) |

### Four-port of the parts

The switch is linear at small signal, so ditlay/fourport.py stamps the 2.45 GHz two-port of each arm in its mode's state, each bleed, the DC block and the attenuator into one nodal matrix, and folds the inner nodes into the ports:

| Node | Parts on it |
| --- | --- |
| ANT, TX, RX, CAL | the ports, each 50 Ohm, the series arms and the bleeds on ANT, TX and RX |
| cal_block | the DC block and the attenuator's input |
| cal_node | the attenuator's output, the Cal series arm and the Cal shunt arm |

Each arm's two-port runs from its first end to its second as the switch's netlist joins them. A shunt arm's second end is VSS, so only its Y11 counts. The gate lines, VDD and VSS are AC ground, as they are in each part's own two-port run. In the switch the gate lines are the decoder's outputs, and the four-port leaves out their output resistance.

tests/test_sizing_runs.py compares the four-port of the design point with the sp deck on the switch's schematic at the five corners, once with the decoder and once with ideal voltage sources on the gate lines in its place. Largest differences in `python -m pytest -s tests/test_sizing_runs.py` on commit fd63e8d:

| Figures | With the decoder | Its tolerance | With ideal gate-line sources | Its tolerance |
| --- | --- | --- | --- | --- |
| loss Ant to Rx, Tx to Ant and Cal to Rx | 0.018 dB | 0.06 dB | 0.0003 dB | 0.0025 dB |
| return loss | 0.075 dB | 0.25 dB | 0.0008 dB | 0.0025 dB |
| Tx to Rx isolation | 0.020 dB | 0.07 dB | 0.0003 dB | 0.0025 dB |
| Idle isolation but Tx to Cal, 37 to 119 dB | 0.069 dB | 0.25 dB | 0.00003 dB | 0.0025 dB |
| Idle isolation Tx to Cal, 151 to 170 dB | 1.55 to 2.19 dB | not compared | 0.00005 dB | 0.0025 dB |

With the decoder each tolerance is about three times the largest difference of its figures. With ideal sources one tolerance, about three times the largest difference of any figure, holds them all. Every tolerance lies well under the 6.02 dB of a factor of 2 in |S|, and a test plants such a factor in each compared figure and sees the comparison fail it.

One figure is too deep to compare closely with the decoder in place. Idle isolation from Tx to Cal lies behind three off arms, and there the four-port gives 1.55 to 2.19 dB less isolation than the sp bench, a gap in which a factor of 2 could hide. The test compares it with ideal gate-line sources only, where the two agree within 0.00005 dB at every corner. The gap is therefore the decoder's output resistance, and the ideal run shows no numerical floor of the simulator down to 168 dB. Idle isolation from Ant to Cal, 108 to 119 dB down, agrees within 0.069 dB with the decoder in place and is compared with the other Idle rows.

## Sign-off

| Configuration | What it signs off |
| --- | --- |
| signoff/primitives.toml | DRC, LVS and extraction of every size of every primitive and of the decoder, Ron and Coff of the switch cells and arms, the pairs' offset, the ladders' linearity and the Cal attenuator's loss and return loss, extracted with wire resistance, and the truth tables, levels and delays of the logic cells and the decoder |
| signoff/trcal_switch.toml | the switch against the specification's rows at its five corners, with its sp, noise, ac_check, p1db, iip3 and switching benches, a goal on wells_attached of each bench that prints it and four planted faults; while the switch has no layout, on its schematic |

Both include the specification's locked limits, which `make lock` copies into signoff/. You never edit those copies.

The switch's benches run at every corner:

| Bench | Made by | Figures |
| --- | --- | --- |
| sp | benches/sp.sp, generated by `python -m ditlay.measure.sparams deck` | insertion loss, isolation and return loss in each mode, the Cal loss, wells_attached |
| noise | benches/noise.sp, generated by `python -m ditlay.measure.noise deck` | nf_ant_rx_db, nf_tx_ant_db and nf_cal_rx_db against the source's noise at the simulation temperature, the same at 290 K, wells_attached |
| ac_check | benches/ac_check.sp | il_ac_ant_rx_db and il_ac_tx_ant_db from node voltages |
| p1db | `python -m ditlay.measure.p1db`, one deck a step in its run folder | p1db_tx_ant_dbm, p1db_stress_bound and p1db_range_bound, p1db_safe_dbm, il_tran_tx_ant_db, wells_attached |
| iip3 | benches/iip3.sp, generated by `python -m ditlay.measure.iip3 deck` | iip3_tx_ant_dbm, im3_slope, im3_spread_db, the tones and products of each level, wells_attached |
| switching | benches/switching.sp, generated by `python -m ditlay.measure.switching deck` | t_rx_to_tx_ns and t_tx_to_rx_ns, the peak Tx to Rx coupling and the guard time of each change, the held runs' loss, wells_attached |

The p1db bench sweeps the available power at TX in Tx mode in at most 12 transient runs: 0 dBm, then 12 to 30 dBm in coarse steps up to the first that compresses by 1 dB or passes a limit, then halving to 0.25 dB. A step passes a limit where a cell's peak \|Vgs\| or \|Vds\| exceeds 3.6 V or an n-well falls below −0.1 V. A step that has not settled, or whose simulation fails, ends the bench with no figure. doc/trcal_switch.rst, section Benches, gives the rules.

The iip3 bench drives TX with two tones 25 MHz apart at −4 and then 0 dBm a tone, and takes the tones and third-order products at ANT by FFT through a Hann window over two periods of their beat. It ends with an error and no figure where the products rise outside 3 ± 0.3 dB per dB, or where the lower and upper product lie more than 1 dB apart. The switching bench steps the control bits from Rx to Tx mode and back, and from Tx to Rx mode, with a 2.45 GHz carrier. It measures each time against a run held in the destination mode, and fails with no figure where the envelope ends its 50 ns window more than 0.1 dB under the held level.

`make mc RUNS=N` runs N fixed-seed mismatch samples of the sp bench at tt with `signoff sim`, outside CI, and prints the Cal to Rx loss's mean, sigma, least, greatest and yield against the specification's 18 to 22 dB. Sign-off itself runs 20 of them, the row loss_cal_rx_mc.

signoff/pending lists every item that is not met or not built yet, one row each. CI prints it after sign-off. A row whose reason starts with 'tool:' marks a place where `signoff` itself cannot serve the design.

## CI

.ci/run checks the tools, installs Debian's make where it is missing, builds the venv, runs `make test`, builds every cell, runs `signoff run` on both configurations, runs `make acceptance` and prints signoff/pending. It fails when either sign-off or the acceptance fails. `make acceptance` runs three own checks on build/signoff/trcal_switch/spec/values.csv, which holds every corner of every row:

| Check | Compares | Fails |
| --- | --- | --- |
| `python -m ditlay.measure.s21_agreement` | the sp bench's insertion loss with the ac_check bench's on both binding paths, and with the p1db bench's small-signal step from Tx to Ant | beyond 0.05 dB |
| `python -m ditlay.measure.nf_against_loss` | each on path's noise figure with its insertion loss, and with its available-gain loss IL + 10·log10(1 − \|S22\|²) | beyond 0.3 dB, the specification's window, or 0.05 dB |
| `python -m ditlay.measure.corner_summary` | the worst insertion loss of each binding path and the least P1dB over the specification's corners | past the row's limit |

Each fails too when a value, row or corner is missing or garbled. It then runs the kit's KLayout LVS on every cell of the library, as `make klayout-lvs` does without building, and fails when a cell does not match.

Step times of the last green run of .ci/run, on a clean clone of commit 2250bf3 with an empty HOME on an 8-core machine (1141 s in all, within the specification's 60 minutes):

| Step | Time |
| --- | --- |
| venv | 49 s |
| make test | 397 s (1562 tests passed, 3 listed misses) |
| build | 9 s |
| signoff run signoff/primitives.toml | 246 s |
| signoff run signoff/trcal_switch.toml | 387 s |
| make acceptance | 53 s, nearly all of it the kit's KLayout LVS on 42 cells, 8 at once |

Each bench of the switch, run alone on its schematic at the five corners with `signoff sim signoff/trcal_switch.toml BENCH` on the same machine, on commit 4de9b30 for the first four and 99b249f for the last two:

| Bench | Time |
| --- | --- |
| sp | 9.4 s |
| noise | 3.4 s |
| ac_check | 2.4 s |
| p1db | 202 s, 9 or 10 transient runs a corner |
| iip3 | 207 s, two transients of 120 ns a corner at reltol 1e-7 |
| switching | 26 s, four transients of 20 to 113 ns a corner |

## Documents

| Document | Contents |
| --- | --- |
| doc/primitives.rst | the switch cell's layout, its Ron and Coff after extraction at every corner, the layout variants that were tried, and the pairs' offset and the ladders' linearity |
| doc/decoder.rst | the mode decoder: truth table, ports, loads and measured figures |
| doc/trcal_switch.rst | the switch: ports, modes, design point, the Cal attenuator's extracted figures, benches, results on the schematic at every corner and known limits |
| doc/sizing.rst | the sizing study: the design point with the margin of every binding row and any target it misses, then its sweeps and the choice of every size, generated by `python -m ditlay.sizing` |
| doc/design_review.rst | each finding of the plan's design review, with the test or run that covers it |
