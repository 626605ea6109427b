* Ten output drivers on one pair of package supply pins
.include ../circuits/io_driver.spice
.include package.spice

.subckt testchip a_mon a_agg pad vddi gndi vddb gndb params: lb=0.2n cpad=5p
* SUPPLY PINS
xpin_vdd vddb vddi gndb package lb={lb}
xpin_gnd gndb gndi gndb package lb={lb}

* MONITORED DRIVER
xmon a_mon pad vddi gndi io_driver
cmon pad gndb {cpad}

* AGGRESSORS
xagg1 a_agg pad1 vddi gndi io_driver
xagg2 a_agg pad2 vddi gndi io_driver
xagg3 a_agg pad3 vddi gndi io_driver
xagg4 a_agg pad4 vddi gndi io_driver
xagg5 a_agg pad5 vddi gndi io_driver
xagg6 a_agg pad6 vddi gndi io_driver
xagg7 a_agg pad7 vddi gndi io_driver
xagg8 a_agg pad8 vddi gndi io_driver
xagg9 a_agg pad9 vddi gndi io_driver
cagg1 pad1 gndb 5p
cagg2 pad2 gndb 5p
cagg3 pad3 gndb 5p
cagg4 pad4 gndb 5p
cagg5 pad5 gndb 5p
cagg6 pad6 gndb 5p
cagg7 pad7 gndb 5p
cagg8 pad8 gndb 5p
cagg9 pad9 gndb 5p
.ends testchip
