* One NMOS and one PMOS (nmos_lvt, pmos_lvt, nfin = 1, L = 20 nm), 0.7 V from drain to source, each
* gate behind a series source written as udalshift.shift.gate_source writes it:
* Vsh <gate> <gate>_sh DC <value>. The test fills in @models@, the gate drives @vgs_n@ (Vgs) and
* @vsg_p@ (Vsg), and the series sources @vsh_n@ and @vsh_p@; ngspice loads the OSDI BSIM-CMG from
* .spiceinit.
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
* drain current magnitudes: out of vdn's + terminal into the NMOS, out of the PMOS into vdp's +
let id_n = -i(vdn)
let id_p = i(vdp)
print id_n
print id_p
quit
.endc
.end
