.subckt counter_switch stop sel selb gate tc count_vdd vdd vss
* The model counter never loses its supply, because its standby current is
* not modelled and its input bridges divide by the supply.
Rheader vdd count_vdd 1
Cstop stop vss 4f
.ends
