* one bias point of @model@ and its neighbours 1 mV away on the gate and on the drain
.include @models@
.temp @temp@
.option klu

* SUPPLIES
vd d 0 @drain@
vg g 0 @gate@

* DEVICE
N1 d g 0 0 @model@ L=20n nfin=@nfin@

* ANALYSIS
.control
set num_threads=1
set numdgt=12

* the bias point
op
let ivd_centre = i(vd)
print ivd_centre

* gate 1 mV either side, drain at the bias point
alter vg dc = @gate_up@
op
let ivd_gate_up = i(vd)
print ivd_gate_up
alter vg dc = @gate_down@
op
let ivd_gate_down = i(vd)
print ivd_gate_down

* drain 1 mV either side, gate at the bias point
alter vg dc = @gate@
alter vd dc = @drain_up@
op
let ivd_drain_up = i(vd)
print ivd_drain_up
alter vd dc = @drain_down@
op
let ivd_drain_down = i(vd)
print ivd_drain_down
quit
.endc
.end
