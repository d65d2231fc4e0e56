* One NMOS and one PMOS (nfin = 1, L = 20 nm) at 0.7 V across the channel, each gate behind a
* series source as udalshift.shift.gate_source writes it: Vsh <gate> <gate>_sh DC <value>.
* Filled in by the test: @models@, the gate drives @vgs_n@ and @vsg_p@ (V, magnitude), and the
* series sources @vsh_n@ and @vsh_p@ (V).
.include @models@
.temp 25

* NMOS: source and bulk at 0, drain at 0.7 V, gate at vgs_n
vdn dn 0 0.7
vgn gn 0 @vgs_n@
vshn gn gn_sh DC @vsh_n@
Nn1 dn gn_sh 0 0 nmos_lvt L=20n nfin=1

* PMOS: source and bulk at 0.7 V, drain at 0, gate at 0.7 V - vsg_p
vsp sp 0 0.7
vdp dp 0 0
vgp gp 0 '0.7 - @vsg_p@'
vshp gp gp_sh DC @vsh_p@
Np1 dp gp_sh sp sp pmos_lvt L=20n nfin=1

.control
op
* drain currents as magnitudes: out of vdn's + terminal into the NMOS, into vdp's + terminal
let id_n = -i(vdn)
let id_p = i(vdp)
print id_n
print id_p
quit
.endc
.end
