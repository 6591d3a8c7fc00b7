* Insertion loss of the T/R/Calibration switch by node voltages
* Ant to Rx in Rx mode and Tx to Ant in Tx mode, each as 2 V(load) / V(source)
* from .ac with a 50 Ohm source and every other port loaded by 50 Ohm
vvdd vdd 0 dc {vdd}
vb1 b1 0 dc 0
vb0 b0 0 dc {vdd}
vsourceant sourceant 0 dc 0 ac 1
rsourceant sourceant ant 50
vsourcetx sourcetx 0 dc 0 ac 0
rsourcetx sourcetx tx 50
rloadrx rx 0 50
rloadcal cal 0 50
xdut ant tx rx cal b1 b0 vdd 0 trcal_switch
.include $ROOT/build/wells/trcal_switch.hier.spice
.control
set numdgt=10

* The control language cannot read {vdd}, so it keeps the supply of .op in a variable
op
let supply = v(vdd)
set supply = $&supply

* Rx mode, source at ANT
ac lin 1 2.45e9 2.45e9
let il_ac_ant_rx_db = -db(2 * v(rx) / v(sourceant))
print il_ac_ant_rx_db

* Tx mode, source at TX
alter vb1 dc = $supply
alter vb0 dc = 0
alter @vsourceant[acmag] = 0
alter @vsourcetx[acmag] = 1
ac lin 1 2.45e9 2.45e9
let il_ac_tx_ant_db = -db(2 * v(ant) / v(sourcetx))
print il_ac_tx_ant_db
.endc
.end
