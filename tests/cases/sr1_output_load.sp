SR-1 output load on an ideal 5.1 GHz amplifier
* first-order 5.1 GHz source behind 200 Ohm, OUT open and OUT with 100 fF to VSS

.param rout=200 cload=100f fpole=5.1g
.param rpole=1k cpole={1/(2*3.14159265*fpole*rpole)}

vin in 0 dc 0 ac 1

* first-order core
gcore 0 core in 0 {1/rpole}
rcore core 0 {rpole}
ccore core 0 {cpole}
ebuf drive 0 core 0 1

* OUT open
rout_open drive out_open {rout}

* OUT loaded
rout_load drive out_load {rout}
cload out_load 0 {cload}

.control
set num_threads=1
ac dec 200 1meg 50g

meas ac ref_open find vdb(out_open) at=10meg
meas ac ref_load find vdb(out_load) at=10meg
let target_open = ref_open - 3
let target_load = ref_load - 3
meas ac f3db_open when vdb(out_open)=target_open fall=1
meas ac f3db_load when vdb(out_load)=target_load fall=1
meas ac gain_open_5g1 find vdb(out_open) at=5.1g
meas ac gain_load_5g1 find vdb(out_load) at=5.1g

let bw_open_ghz = f3db_open / 1e9
let bw_load_ghz = f3db_load / 1e9
let load_loss_5g1_db = gain_open_5g1 - gain_load_5g1
print bw_open_ghz bw_load_ghz load_loss_5g1_db
.endc

.end
