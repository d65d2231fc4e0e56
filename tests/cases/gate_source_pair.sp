* one NMOS and one PMOS, each gate behind a series source as udalshift.shift.gate_source writes it
.include @models@
.temp 25
.option klu

* NMOS
vdn dn 0 0.7
vgn gn 0 @vgs_n@
vshn gn gn_sh DC @vsh_n@
Nn1 dn gn_sh 0 0 nmos_lvt L=20n nfin=1

* PMOS
vsp sp 0 0.7
vdp dp 0 0
vgp gp 0 '0.7 - @vsg_p@'
vshp gp gp_sh DC @vsh_p@
Np1 dp gp_sh sp sp pmos_lvt L=20n nfin=1

.control
op
* drain current magnitudes, out of vdn's + terminal into the NMOS and out of the PMOS into vdp's +
let id_n = -i(vdn)
let id_p = i(vdp)
print id_n
print id_p
quit
.endc
.end
